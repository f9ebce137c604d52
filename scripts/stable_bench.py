"""Bench 'stable': ring-down of cantrim_core after a kick, at Q codes 0 and 63 and f codes 0 and 63.

The kick is a 200 ns, 50 mV differential pulse at the input pins from t = 1 us (gm_in turns it
into a current kick into A1; it compresses a little in gm_in's tanh, which the ring-down after it
does not see). decay_db = envelope of the output at 10 us over that at 30 us, in dB: positive is
a decaying (stable) filter. Where the envelope at 30 us lies under the deck's accuracy floor (see
TOLERANCES), the floor stands in for it, and decay_db is a lower bound on the decay (a comment
line says so). kick_uv = the envelope 2 to 4 us after the kick (peak to peak, uV, t = 3 ... 5 us):
a filter sitting in a dead DC state decays "well" from almost nothing, so the ring must also be
there; read early, where it lies far above the floor in every case (design review NR-5).

The decay's windows are t = 10 and 30 us of the run (the kick from 1.0 to 1.2 us), as the locked
row has been read since the first cut; a window 1 us later would put the f code 63, Q code 63
case at ff_hot (about 10 dB per us) under the deck's floor at 10 us too.

Each case is its own deck with its own operating point (the codes set the bias), so the four run
side by side, one ngspice process (one thread) each, in folders case_FQ of the run's folder; the
bench prints each case's figures under the same names, and exits non-zero when a case fails.
"""

import concurrent.futures as cf
import re

from spice_run import Corner, SimError, bench_exit, run_deck
from trim_bench import CODES

# (f code with fh, Q code): the four corners of the code plane
CASES = [(0, 0), (0, 63), (63, 63), (63, 0)]
CASE_TIMEOUT_S = 5400
# The operating point: straight to an 80 us transient from zero (no Newton, gmin or source
# stepping first). In every case of this deck those fail at each corner and the transient gives
# the operating point anyway; with gQ wired as a negative conductance (the planted fault
# gq_negative) the gmin and source stepping at ff_hot and Q code 63 took about 10 CPU minutes
# before failing. Skipping them moved the ff_hot figures by at most 0.03 dB and 0.6 % of kick_uv
# (the four cases against the sign-off run of .ci/run on commit 5f69c85).
OPTRAN = "optran 0 0 0 50n 80u 0"

# The transients' tolerances (design review NR-5): with the header's reltol 1e-4 and the default
# vntol 1 uV and abstol 1 pA, a pin (0.55 V) is held to 55 uV, far above the ring at 30 us. Here
# each node is held to rtol x its voltage + vtol (0.29 uV at 0.58 V, ff_hot's pins) and each
# current to rtol x itself + ATOL. The deck's accuracy floor on the differential envelope (peak
# to peak of v(outp) - v(outn)) is four times a pin's tolerance: each pin's error may lie anywhere
# within plus or minus its tolerance, so the difference's error spans four tolerances peak to
# peak. rtol 5e-7: the smallest envelope at 10 us (3.8 uV, f code 63 and Q code 63 at ff_hot; 4.0
# uV at the old tolerances) must lie well above the floor (1.1 to 1.2 uV) for the decay's lower
# bound to reach 6 dB (10.1 dB there); at 1e-6 the floor was 2.2 uV (5.1 dB there), and 1e-7
# took 7.2 min a case at tt against 1.6 min at 1e-6 (stable bench, schematic).
RTOL = 5e-7
VTOL = 1e-9
# ATOL 10 fA, and KLU as the solver: at 1 fA a case (tt, f code 63, Q code 63, beside three other
# runs) took 86,342 Newton iterations for 4,206 time points (its operating point's transient
# included) and 724 s; at 10 fA, 18,310 iterations and 163 s. There the
# figures at 10 fA against 1 fA: kick_uv 5368.4 against 5388.1 uV, decay_db 32.20 against 32.10 dB
# (both decays lower bounds on the floor); Sparse in place of KLU at 1 fA read 5448.1 uV and
# 32.10 dB (the sign-off run of .ci/run on commit 21210d5). At ff_hot, Q code 63, f codes 0 and
# 63, the figures at 10 fA with KLU equal that run's within 0.001 dB and 0.1 uV.
ATOL = 1e-14

FIGURE = re.compile(r"^(decay_db|kick_uv) = ([-+0-9.eE]+)\s*$")


def case_deck(c, fcode, qcode):
    """One kicked case: cantrim_core in use at f code fcode (fh = fcode's LSB when 63) and qcode."""
    fh = 1 if fcode == 63 else 0
    bits = [(fcode >> (5 - k)) & 1 for k in range(6)] + [fh] + [(qcode >> (5 - k)) & 1 for k in range(6)]
    codes = "\n".join(f"V{n} {n} 0 {c.vdd if b else 0}" for n, b in zip(CODES, bits))
    label = f"f code {fcode}, Q code {qcode}"
    return f"""* stable: {label}, kicked, {c.name}
{c.includes(["filter", "cantrim_core"])}
* trapezoidal integration with a 10 ns maximum step: gear's numerical damping would add decay
* and could show an unstable filter as stable; KLU solves the matrix (see scripts/stable_bench.py)
.option method=trap klu
.param vdd={c.vdd}
Vdd vdd 0 {c.vdd}
Vbench vb 0 {c.vdd}
* PTAT bias: 1.00 uA at 27 C
Iptat vb ibias {c.ptat():.6e}
Vtp tp vcm pwl(0 0 1u 0 1.005u 25m 1.2u 25m 1.205u 0)
Vtn tn vcm pwl(0 0 1u 0 1.005u -25m 1.2u -25m 1.205u 0)
Rsp tp inp 1k
Rsn tn inn 1k
* output pins loaded with 200 fF cap_cmim per side
XCl1 outp 0 cap_cmim w=11.5u l=11.5u
XCl2 outn 0 cap_cmim w=11.5u l=11.5u
{codes}
Vlo lo 0 0
* iso gin_off gin_q az phen swa swb pdrst ten: all off (in use)
Xdut vdd 0 ibias inp inn outp outn vcm {' '.join(CODES)}
+ lo lo lo lo lo lo lo lo lo cph cam cantrim_core
* differential output, for the measures (a bench element)
Bvd vd 0 V=v(outp)-v(outn)
.save v(vd) v(outp) v(outn)
.control
* operating point: a transient of 80 us from zero (Newton, gmin and source stepping skipped: see OPTRAN)
{OPTRAN}
set rtol = {RTOL}
set vtol = {VTOL}
option reltol=$rtol vntol=$vtol abstol={ATOL:g}
tran 5n 31u 0 10n
meas tran ak pp v(vd) from=3u to=5u
meas tran a10 pp v(vd) from=10u to=10.5u
meas tran a30 pp v(vd) from=29.5u to=30u
meas tran vop max v(outp) from=29.5u to=30u
meas tran von max v(outn) from=29.5u to=30u
let floor = 4*($rtol*max(vop, von) + $vtol)
let a30f = a30
if a30 < floor
  let a30f = floor
  let a30_uv = a30*1e6
  let floor_uv = floor*1e6
  echo "# {label}: the envelope at 30 us, $&a30_uv uV, lies under the deck's accuracy floor, $&floor_uv uV; decay_db is taken against the floor, a lower bound on the decay"
end
let decay_db = 20*log10(a10/a30f)
echo "decay_db = $&decay_db"
let kick_uv = ak*1e6
echo "kick_uv = $&kick_uv"
.endc
.end
"""


def figures(log, label):
    """The case's comment lines and its two figures from its log; a missing figure fails."""
    notes = [ln.strip() for ln in log.splitlines() if ln.startswith(f"# {label}:")]
    found = {}
    for ln in log.splitlines():
        m = FIGURE.match(ln.strip())
        if m:
            if m.group(1) in found:
                raise SimError(f"{label}: {m.group(1)} printed twice")
            found[m.group(1)] = float(m.group(2))
    missing = [k for k in ("decay_db", "kick_uv") if k not in found]
    if missing:
        raise SimError(f"{label}: no {' or '.join(missing)} in the log")
    return notes, found


def run_case(c, fcode, qcode):
    label = f"f code {fcode}, Q code {qcode}"
    log = run_deck(c.dir / f"case_{fcode}_{qcode}", "stable", case_deck(c, fcode, qcode),
                   timeout_s=CASE_TIMEOUT_S)
    return label, figures(log, label)


def main():
    c = Corner()
    with cf.ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        futures = [pool.submit(run_case, c, f, q) for f, q in CASES]
        results = [fut.result() for fut in futures]
    for label, (notes, found) in results:
        for note in notes:
            print(note)
        print(f"# {label}: decay {found['decay_db']:.2f} dB, kick {found['kick_uv']:.1f} uV")
        print(f"decay_db = {found['decay_db']:.4f}")
        print(f"kick_uv = {found['kick_uv']:.2f}")
    return 0


if __name__ == "__main__":
    bench_exit(main, "stable bench")
