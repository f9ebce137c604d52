* stable: ring-down of cantrim_core after a kick, at Q codes 0 and 63 and f codes 0 and 63.
* The kick is a 200 ns, 50 mV differential pulse at the input pins (gm_in turns it into a
* current kick into A1; it compresses a little in gm_in's tanh, which the ring-down after it does
* not see). decay_db = envelope of the output at 10 us over that at 30 us, in dB:
* positive is a decaying (stable) filter. kick_uv = the envelope at 10 us (peak to peak, uV): a
* filter sitting in a dead DC state decays "well" from almost nothing, so the ring must also be
* there.
* trapezoidal integration with a 10 ns maximum step: gear's numerical damping would add decay
* and could show an unstable filter as stable
.option method=trap
.include $ROOT/netlist/filter.spice
.include $ROOT/netlist/cantrim_core.spice
Vdd vdd 0 {vdd}
Vbench vb 0 {vdd}
* PTAT bias: 1.00 uA at 27 C
Bptat vb ibias I=1u*(273.15+temper)/300.15
Vtp tp vcm pwl(0 0 1u 0 1.005u 25m 1.2u 25m 1.205u 0)
Vtn tn vcm pwl(0 0 1u 0 1.005u -25m 1.2u -25m 1.205u 0)
Rsp tp inp 1k
Rsn tn inn 1k
XCl1 outp 0 cap_cmim w=11.5u l=11.5u
XCl2 outn 0 cap_cmim w=11.5u l=11.5u
Vfc5 fc5 0 0
Vfc4 fc4 0 0
Vfc3 fc3 0 0
Vfc2 fc2 0 0
Vfc1 fc1 0 0
Vfc0 fc0 0 0
Vfh fh 0 0
Vqc5 qc5 0 0
Vqc4 qc4 0 0
Vqc3 qc3 0 0
Vqc2 qc2 0 0
Vqc1 qc1 0 0
Vqc0 qc0 0 0
Vlo lo 0 0
Xdut vdd 0 ibias inp inn outp outn vcm fc5 fc4 fc3 fc2 fc1 fc0 fh qc5 qc4 qc3 qc2 qc1 qc0
+ lo lo lo lo lo lo lo lo lo cph cam cantrim_core
* differential output, for the measures (a bench element)
Bvd vd 0 V=v(outp)-v(outn)
.save v(vd)
.control
* operating point: a transient of 80 us settles it where Newton fails at -40 C (scripts/trim_bench.py, OPTRAN)
optran 1 1 1 50n 80u 0
let vh = @vdd[dc]
* f code 0, Q code 0
tran 5n 31u 0 10n
meas tran a10_00 pp v(vd) from=10u to=10.5u
meas tran a30_00 pp v(vd) from=29.5u to=30u
let decay_db = 20*log10(a10_00/a30_00)
echo "decay_db = $&decay_db"
let kick_uv = a10_00*1e6
echo "kick_uv = $&kick_uv"
* f code 0, Q code 63
alter vqc5 dc = vh
alter vqc4 dc = vh
alter vqc3 dc = vh
alter vqc2 dc = vh
alter vqc1 dc = vh
alter vqc0 dc = vh
tran 5n 31u 0 10n
meas tran a10_06 pp v(vd) from=10u to=10.5u
meas tran a30_06 pp v(vd) from=29.5u to=30u
let decay_db = 20*log10(a10_06/a30_06)
echo "decay_db = $&decay_db"
let kick_uv = a10_06*1e6
echo "kick_uv = $&kick_uv"
* f code 63, Q code 63
alter vfc5 dc = vh
alter vfc4 dc = vh
alter vfc3 dc = vh
alter vfc2 dc = vh
alter vfc1 dc = vh
alter vfc0 dc = vh
alter vfh dc = vh
tran 5n 31u 0 10n
meas tran a10_66 pp v(vd) from=10u to=10.5u
meas tran a30_66 pp v(vd) from=29.5u to=30u
let decay_db = 20*log10(a10_66/a30_66)
echo "decay_db = $&decay_db"
let kick_uv = a10_66*1e6
echo "kick_uv = $&kick_uv"
* f code 63, Q code 0
alter vqc5 dc = 0
alter vqc4 dc = 0
alter vqc3 dc = 0
alter vqc2 dc = 0
alter vqc1 dc = 0
alter vqc0 dc = 0
tran 5n 31u 0 10n
meas tran a10_60 pp v(vd) from=10u to=10.5u
meas tran a30_60 pp v(vd) from=29.5u to=30u
let decay_db = 20*log10(a10_60/a30_60)
echo "decay_db = $&decay_db"
let kick_uv = a10_60*1e6
echo "kick_uv = $&kick_uv"
.endc
.end
