* pdet_step: pdet driven by a 2.000 MHz differential tone (vcm = 0.55 V, 1 kOhm per side) whose
* peak amplitude steps 8 -> 8.08 mV (+1%) -> 6 -> 7 -> 9 -> 10 mV. rst = 1 for the first 5 us.
* Prints: the output at each amplitude, slope_mv_per_pct (from the +1% step), settle_us (8.08 -> 6 mV,
* to within 1% of the step, sampled once per tone period), the 4 MHz ripple (peak to peak) and its equivalent in dB, the 2 MHz ripple, the gain
* linearity over 6..10 mV, the input capacitance per side and the supply current with en = 1 / 0.
* Models, temperature and {vdd} come from the sign-off header.
.include netlist/pdet.spice
.param vcm=0.55
* op_cold_paths (signoff/pending): at -40 C the pseudo-resistors conduct next to nothing and the
* operating point fails (ss_cold, x_ss_bcs); a 10 TOhm shunt on every node lets it converge and,
* at the six other corners, gives the same figures as without it (pdet_step, schematic)
.option rshunt=1e13
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vbias 0 {vdd}
Bib vbias ib I=1u*(273.15+temper)/300.15
Vrst rst 0 dc 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
Ven en 0 dc {vdd} pwl(0 {vdd} 102u {vdd} 102.01u 0)
* peak differential amplitude (V) against time
Vamp amp 0 pwl(0 8m 25u 8m 25.01u 8.08m 42u 8.08m 42.01u 6m 57u 6m 57.01u 7m 72u 7m 72.01u 9m 87u 9m 87.01u 10m)
Bsp sp 0 V={vcm}+0.5*v(amp)*sin(2*pi*2meg*time)
Bsn sn 0 V={vcm}-0.5*v(amp)*sin(2*pi*2meg*time)
Vacp sp2 sp dc 0 ac 1
Rsp sp2 inp 1k
Rsn sn inn 1k
Xdut inp inn out en rst ib vdd vss pdet
.control
op
ac lin 1 2meg 2meg
let cin = abs(imag(i(vacp))/(2*pi*2meg))*1e15
echo "cin_ff = $&cin"
tran 5n 112u 0 5n
meas tran v8 avg v(out) from=23u to=25u
meas tran v808 avg v(out) from=40u to=42u
meas tran v6 avg v(out) from=55u to=57u
meas tran v7 avg v(out) from=70u to=72u
meas tran v9 avg v(out) from=85u to=87u
meas tran v10 avg v(out) from=100u to=102u
meas tran vmax max v(out) from=23u to=25u
meas tran vmin min v(out) from=23u to=25u
let slope = (v808 - v8)*1000
echo "slope_mv_per_pct = $&slope"
let rip = (vmax - vmin)*1e6
echo "ripple_pp_uv = $&rip"
* two detectors sampled at opposite ripple phases differ by at most the peak-to-peak ripple
let ripdb = 20*log10(1 + (vmax - vmin)/(slope*1m*100))
echo "ripple_db = $&ripdb"
* settling, 8.08 -> 6 mV at 42.01 us: the output is sampled every 500 ns (one period of the tone,
* so both the 4 MHz ripple and a 2 MHz ripple, from an offset left at the rectifier, are the same in
* every sample; sampled every 250 ns a 2 MHz ripple of 1 % of the step read as unsettled: review
* AC-3); settle_us is the last sample still more than 1 % of the step away from the final sample
* (56.51 us), measured from the step. ripple_2m_uv: the 2 MHz part, the mean of the even less that of
* the odd samples 250 ns apart over 2 us at 8 mV
meas tran vfin find v(out) at=56.51u
let tol = 0.01*abs(v808 - vfin)
let tlast = 42.01u
let k = 1
while k < 30
  let tk = 42.01u + k*0.5u
  meas tran vk find v(out) at=$&tk
  if abs(vk - vfin) > tol
    let tlast = tk
  end
  let k = k + 1
end
let settle = (tlast + 0.5u - 42.01u)*1e6
echo "settle_us = $&settle"
let k = 0
let r2 = 0
while k < 8
  let ta = 23u + k*0.25u
  meas tran va find v(out) at=$&ta
  let r2 = r2 + va*(1 - 2*(k - 2*floor(k/2)))
  let k = k + 1
end
let r2uv = abs(r2)/4*1e6
echo "ripple_2m_uv = $&r2uv"
* gain linearity: output per mV from 6 to 10 mV, and the 7/8/9 mV points against the 6-10 line
let g610 = (v10 - v6)/4m
let e7 = (v7 - (v6 + g610*1m))*1000
let e8 = (v8 - (v6 + g610*2m))*1000
let e9 = (v9 - (v6 + g610*3m))*1000

let v6mv = v6*1000
let v8mv = v8*1000
let v10mv = v10*1000
echo "out_6mv_mv = $&v6mv"
echo "out_8mv_mv = $&v8mv"
echo "out_10mv_mv = $&v10mv"
echo "gain_6_10_mv_per_mv = $&g610"
echo "lin_err_7_mv = $&e7"
echo "lin_err_8_mv = $&e8"
echo "lin_err_9_mv = $&e9"
meas tran ion avg i(vdd) from=90u to=100u
meas tran ioff avg i(vdd) from=110u to=112u
let ion_ua = -ion*1e6
let ioff_ua = -ioff*1e6
echo "idd_en1_ua = $&ion_ua"
echo "idd_en0_ua = $&ioff_ua"
.endc
.end
