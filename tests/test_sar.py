"""scripts/tempco_bench.py: sar_search, the trim's decisions used in .ac (tempco and model benches)."""

import cmath
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from tempco_bench import sar_search  # noqa: E402


def plant(f_target7, q_target):
    """A1 lags while the 7-bit code is at or below the target; the output exceeds the input while
    the Q code is at or below its target."""
    def a1(k, fcode, fh):
        return cmath.rect(1.0, -0.1 if (fcode << 1 | fh) <= f_target7 else 0.1)

    def out(k, fcode, fh, qcode):
        return 1.2 if qcode <= q_target else 0.8
    return a1, out


def test_finds_codes_in_the_middle_and_at_both_ends():
    for f7, q in ((53, 34), (0, 0), (127, 63), (1, 62), (64, 32)):
        fcode, fh, qcode = sar_search(*plant(f7, q))
        assert (fcode << 1 | fh, qcode) == (f7, q)


def test_sign_of_the_phase_matters():
    a1, out = plant(53, 34)
    fcode, fh, _ = sar_search(lambda k, f, h: a1(k, f, h).conjugate(), out)
    assert (fcode << 1 | fh) != 53
