"""Running ngspice for the command benches (trim, tempco): corner, folder, decks, errors.

The sign-off hands a command bench its corner in SIGNOFF_* variables, the kit's models in
$SIGNOFF_HEADER and the listed cells in $SIGNOFF_NETLIST; the levels above the leaf cells
are included from netlist/. A simulation that fails raises SimError.
"""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

from cantrim_meas import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["filter", "cantrim_core", "cantrim"]

SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
"""


class SimError(Exception):
    """A simulation did not run to its end."""


class Corner:
    """The corner and folder of one run, from the sign-off's environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.dir = Path(env["SIGNOFF_DIR"])
        except KeyError as exc:
            raise SimError(f"not run by the sign-off: {exc.args[0]} is not set") from exc
        except ValueError as exc:
            raise SimError(f"a corner value is not a number: {exc}") from exc

    def ptat(self, temp=None):
        """The bench's PTAT bias current (A) at temp (C): 1.00 uA at 27 C."""
        t = self.temp if temp is None else temp
        return 1.0e-6 * (273.15 + t) / 300.15

    def includes(self, levels=LEVELS):
        """The sign-off's header (models, corner, seed, options), its cells, and the levels above."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'netlist' / (lv + '.spice')}" for lv in levels]
        return "\n".join(lines)


def prepare(folder):
    """The run folder and its .spiceinit. Benches run decks side by side in one folder, so the
    file is replaced in one step (a rename), never truncated under an ngspice that is reading it
    (an ngspice that read it empty lacked the kit's OSDI models: 'Unknown model type psp103va')."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = SPICEINIT.format(pdk=pdk)
    init = folder / ".spiceinit"
    if init.is_file() and init.read_text() == text:
        return
    tmp = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    tmp.write_text(text)
    os.replace(tmp, init)


# The controller's co-simulation (d_cosim with Icarus) is advanced when ngspice has solved a
# step, before the step's truncation-error test. A step rejected after that leaves the Verilog
# side ahead of the analog time by the rejected part, and the Icarus shim prints 'Error: time
# reversal (a->b)' when that lead passes one Verilog tick (1 ps); it then holds the Verilog side
# until the analog time passes it again, and inputs queued in that span reach the Verilog side
# late by at most the lead. A lead under the co-simulation's own output delay (0.5 ns,
# netlist/cantrim.spice) is below the timing the bridges resolve, so a deck run with
# cosim_lead_max_s accepts it, counts it, and fails on a longer one. The d_cosim warnings of an
# input event in the past or an output with an impossible delay (an event dropped or moved) fail
# always. The trim bench also checks that the codes the controller drove at done are the codes
# on the analog side.
COSIM_LEAD_MAX_S = 0.5e-9
REVERSAL = re.compile(r"error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in icarus shim vpi", re.I)
COSIM_BAD = ("simulated event is in the past", "impossible delay", "requested output in the past")


def cosim_leads(out):
    """Leads (s) of the Verilog side over the analog time in a log's time-reversal lines."""
    return [float(a) - float(b) for a, b in REVERSAL.findall(out)]


def log_errors(out, cosim_lead_max_s=None):
    """The lines of an ngspice log that make the run a failure."""
    lines = out.splitlines()
    if cosim_lead_max_s is not None:
        # a time-reversal line within the bound is not an error; the rest of the line still counts
        lines = [REVERSAL.sub("", ln) if all(a <= cosim_lead_max_s for a in cosim_leads(ln)) else ln
                 for ln in lines]
    return [ln for ln in lines
            if ln.lower().lstrip().startswith("error") or "timestep too small" in ln.lower()
            or "simulation(s) aborted" in ln.lower() or "no such vector" in ln.lower()
            or "error: time reversal" in ln.lower()
            or any(w in ln.lower() for w in COSIM_BAD)]


def run_deck(folder, name, text, timeout_s=3600, cosim_lead_max_s=None):
    """Write deck NAME.sp in folder and run it in batch; returns the log text. With
    cosim_lead_max_s, time-reversal lines of the co-simulation with a lead up to that are
    accepted (see COSIM_LEAD_MAX_S)."""
    prepare(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as fh:
        try:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=fh,
                                  stderr=subprocess.STDOUT, env=env, timeout=timeout_s)
        except subprocess.TimeoutExpired as exc:
            raise SimError(f"{deck}: ngspice ran past {timeout_s} s") from exc
    out = log.read_text(errors="replace")
    bad = log_errors(out, cosim_lead_max_s)
    if proc.returncode != 0 or bad:
        tail = "\n".join((bad or out.splitlines())[-8:])
        raise SimError(f"{deck}: ngspice failed (exit {proc.returncode}):\n{tail}")
    return out


def bench_exit(main, what):
    """Run a bench's main(); a failed simulation or measurement exits 1 with its reason."""
    try:
        sys.exit(main())
    except (SimError, MeasureError) as exc:
        print(f"{what} failed: {exc}", file=sys.stderr)
        sys.exit(1)
