"""Bench 'tempco': centre-frequency drift with the codes trimmed at 27 C held over -40 ... 85 C.

At 27 C an .ac search makes the trim's own decisions on cantrim_core: the frequency code bit
by bit (MSB first, then fh) with iso on and gm_in at 1/4, keeping a bit when A1 lags the tone
at 2.000 MHz; then the Q code, keeping a bit when the output exceeds the input at 2.000 MHz.
With those codes, .ac at -40, 27 and 85 C, the PTAT current following the temperature, gives
f0 at each; drift_pct is the largest departure from f0 at 27 C, in percent. Exits non-zero
when a simulation or a measurement fails.
"""

import cmath

from cantrim_meas import bandpass, read_wrdata
from spice_run import Corner, bench_exit, run_deck
from trim_bench import OPTRAN, core_body

TEMPS = [-40.0, 27.0, 85.0]


def deck(c, temp, fcode, fh, qcode, mode, analysis, out):
    """cantrim_core at the codes; mode 'f' = iso on, gm_in 1/4; 'q' or 'use' = iso off, full."""
    return core_body(c, fcode, fh, qcode, f"tempco: cantrim_core, {mode}, {temp} C", temp, mode == "f") + f"""\
.control
{OPTRAN}
{analysis}
{out}
.endc
.end
"""


def point(c, name, fcode, fh, qcode, mode):
    """Phasors at 2.000 MHz: (A1 over input pins, output over input pins)."""
    analysis = "ac lin 1 2meg 2meg"
    out = ("let ha = v(xdut.a1p,xdut.a1n)/v(inp,inn)\nlet ho = v(outp,outn)/v(inp,inn)\n"
           "let har = real(ha)\nlet hai = imag(ha)\nlet hor = real(ho)\nlet hoi = imag(ho)\n"
           "wrdata pt.txt har hai hor hoi")
    run_deck(c.dir, name, deck(c, 27.0, fcode, fh, qcode, mode, analysis, out))
    _, (har, hai, hor, hoi) = read_wrdata(c.dir / "pt.txt", 4)
    return complex(har[0], hai[0]), complex(hor[0], hoi[0])


def sar_search(a1_at, out_at):
    """The trim's decisions, bit by bit: the frequency code (MSB first, then fh), keeping a bit
    when A1 lags the tone, a1_at(k, fcode, fh) giving A1's phasor at decision k; then the Q code,
    keeping a bit when the output exceeds the input, out_at(k, fcode, fh, qcode) giving the
    output's phasor over the input's. Returns (fcode, fh, qcode)."""
    code7 = 0
    for k in range(7):
        trial = code7 | (1 << (6 - k))
        if cmath.phase(a1_at(k, trial >> 1, trial & 1)) < 0:   # A1 lags the tone: f0 low, keep
            code7 = trial
    fcode, fh = code7 >> 1, code7 & 1
    qcode = 0
    for k in range(6):
        trial = qcode | (1 << (5 - k))
        if abs(out_at(k, fcode, fh, trial)) > 1.0:              # too little damping, keep
            qcode = trial
    return fcode, fh, qcode


def search(c):
    return sar_search(lambda k, f, h: point(c, f"tempco_f{k}", f, h, 32, "f")[0],
                      lambda k, f, h, q: point(c, f"tempco_q{k}", f, h, q, "q")[1])


def main():
    c = Corner()
    fcode, fh, qcode = search(c)
    f0 = {}
    for temp in TEMPS:
        analysis = "ac lin 2201 1.0meg 3.2meg"
        out = "let hm = mag(v(outp,outn)/v(inp,inn))\nwrdata ac_mag.txt hm"
        run_deck(c.dir, f"tempco_ac_{int(temp)}", deck(c, temp, fcode, fh, qcode, "use", analysis, out))
        f, (hm,) = read_wrdata(c.dir / "ac_mag.txt", 1)
        f0[temp] = bandpass(f, hm)["f0_hz"]
    drift = max(abs(f0[t] / f0[27.0] - 1.0) for t in TEMPS) * 100.0
    print(f"fcode = {fcode}")
    print(f"fh = {fh}")
    print(f"qcode = {qcode}")
    for t in TEMPS:
        print(f"# f0 at {t:g} C: {f0[t] / 1e6:.5f} MHz")
    print(f"drift_pct = {drift:.3f}")
    return 0


if __name__ == "__main__":
    bench_exit(main, "tempco bench")
