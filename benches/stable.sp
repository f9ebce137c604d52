* stable: ring-down of cantrim_core after a kick, at Q codes 0 and 63 and f codes 0 and 63.
* The kick is a 200 ns, 50 mV differential pulse at the input pins from t = 1 us (gm_in turns it
* into a current kick into A1; it compresses a little in gm_in's tanh, which the ring-down after
* it does not see). decay_db = envelope of the output at 10 us over that at 30 us, in dB:
* positive is a decaying (stable) filter. Where the envelope at 30 us lies under the deck's
* accuracy floor (see the tolerances below), the floor stands in for it, and decay_db is a lower
* bound on the decay (a comment line says so). kick_uv = the envelope 2 to 4 us after the kick
* (peak to peak, uV, t = 3 ... 5 us): a filter sitting in a dead DC state decays "well" from
* almost nothing, so the ring must also be there; read early, where it lies far above the floor
* in every case (design review NR-5).
* The decay's windows are t = 10 and 30 us of the run (the kick from 1.0 to 1.2 us), as the locked
* row has been read since the first cut; a window 1 us later would put the f code 63, Q code 63
* case at ff_hot (about 10 dB per us) under the deck's floor at 10 us too.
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
.save v(vd) v(outp) v(outn)
.control
set num_threads=1
* operating point: a transient of 80 us settles it where Newton fails at -40 C (scripts/trim_bench.py, OPTRAN)
optran 1 1 1 50n 80u 0
* the transients' tolerances (design review NR-5): with the header's reltol 1e-4 and the default
* vntol 1 uV and abstol 1 pA, a pin (0.55 V) is held to 55 uV, far above the ring at 30 us. Here
* each node is held to rtol x its voltage + vtol (0.29 uV at 0.58 V, ff_hot's pins) and each
* current to rtol x itself + 1 fA. The deck's accuracy floor on the differential envelope (peak
* to peak of v(outp) - v(outn)) is four times a pin's tolerance: each pin's error may lie anywhere
* within plus or minus its tolerance, so the difference's error spans four tolerances peak to
* peak. rtol 5e-7: the smallest envelope at 10 us (3.8 uV, f code 63 and Q code 63 at ff_hot; 4.0
* uV at the old tolerances) must lie well above the floor (1.1 to 1.2 uV) for the decay's lower
* bound to reach 6 dB (10.1 dB there); at 1e-6 the floor was 2.2 uV (5.1 dB there), and 1e-7
* took 7.2 min a case at tt against 1.6 min at 1e-6 (stable bench, schematic).
set rtol = 5e-7
set vtol = 1e-9
option reltol=$rtol vntol=$vtol abstol=1e-15
let vh = @vdd[dc]
* f code 0, Q code 0
tran 5n 31u 0 10n
meas tran ak_00 pp v(vd) from=3u to=5u
meas tran a10_00 pp v(vd) from=10u to=10.5u
meas tran a30_00 pp v(vd) from=29.5u to=30u
meas tran vop_00 max v(outp) from=29.5u to=30u
meas tran von_00 max v(outn) from=29.5u to=30u
let floor_00 = 4*($rtol*max(vop_00, von_00) + $vtol)
let a30f_00 = a30_00
if a30_00 < floor_00
  let a30f_00 = floor_00
  let a30_uv = a30_00*1e6
  let floor_uv = floor_00*1e6
  echo "# f code 0, Q code 0: the envelope at 30 us, $&a30_uv uV, lies under the deck's accuracy floor, $&floor_uv uV; decay_db is taken against the floor, a lower bound on the decay"
end
let decay_db = 20*log10(a10_00/a30f_00)
echo "decay_db = $&decay_db"
let kick_uv = ak_00*1e6
echo "kick_uv = $&kick_uv"
* f code 0, Q code 63
alter vqc5 dc = vh
alter vqc4 dc = vh
alter vqc3 dc = vh
alter vqc2 dc = vh
alter vqc1 dc = vh
alter vqc0 dc = vh
tran 5n 31u 0 10n
meas tran ak_06 pp v(vd) from=3u to=5u
meas tran a10_06 pp v(vd) from=10u to=10.5u
meas tran a30_06 pp v(vd) from=29.5u to=30u
meas tran vop_06 max v(outp) from=29.5u to=30u
meas tran von_06 max v(outn) from=29.5u to=30u
let floor_06 = 4*($rtol*max(vop_06, von_06) + $vtol)
let a30f_06 = a30_06
if a30_06 < floor_06
  let a30f_06 = floor_06
  let a30_uv = a30_06*1e6
  let floor_uv = floor_06*1e6
  echo "# f code 0, Q code 63: the envelope at 30 us, $&a30_uv uV, lies under the deck's accuracy floor, $&floor_uv uV; decay_db is taken against the floor, a lower bound on the decay"
end
let decay_db = 20*log10(a10_06/a30f_06)
echo "decay_db = $&decay_db"
let kick_uv = ak_06*1e6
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
meas tran ak_66 pp v(vd) from=3u to=5u
meas tran a10_66 pp v(vd) from=10u to=10.5u
meas tran a30_66 pp v(vd) from=29.5u to=30u
meas tran vop_66 max v(outp) from=29.5u to=30u
meas tran von_66 max v(outn) from=29.5u to=30u
let floor_66 = 4*($rtol*max(vop_66, von_66) + $vtol)
let a30f_66 = a30_66
if a30_66 < floor_66
  let a30f_66 = floor_66
  let a30_uv = a30_66*1e6
  let floor_uv = floor_66*1e6
  echo "# f code 63, Q code 63: the envelope at 30 us, $&a30_uv uV, lies under the deck's accuracy floor, $&floor_uv uV; decay_db is taken against the floor, a lower bound on the decay"
end
let decay_db = 20*log10(a10_66/a30f_66)
echo "decay_db = $&decay_db"
let kick_uv = ak_66*1e6
echo "kick_uv = $&kick_uv"
* f code 63, Q code 0
alter vqc5 dc = 0
alter vqc4 dc = 0
alter vqc3 dc = 0
alter vqc2 dc = 0
alter vqc1 dc = 0
alter vqc0 dc = 0
tran 5n 31u 0 10n
meas tran ak_60 pp v(vd) from=3u to=5u
meas tran a10_60 pp v(vd) from=10u to=10.5u
meas tran a30_60 pp v(vd) from=29.5u to=30u
meas tran vop_60 max v(outp) from=29.5u to=30u
meas tran von_60 max v(outn) from=29.5u to=30u
let floor_60 = 4*($rtol*max(vop_60, von_60) + $vtol)
let a30f_60 = a30_60
if a30_60 < floor_60
  let a30f_60 = floor_60
  let a30_uv = a30_60*1e6
  let floor_uv = floor_60*1e6
  echo "# f code 63, Q code 0: the envelope at 30 us, $&a30_uv uV, lies under the deck's accuracy floor, $&floor_uv uV; decay_db is taken against the floor, a lower bound on the decay"
end
let decay_db = 20*log10(a10_60/a30f_60)
echo "decay_db = $&decay_db"
let kick_uv = ak_60*1e6
echo "kick_uv = $&kick_uv"
.endc
.end
