* pdet_gain: one pdet driven as in pdet_step (2.000 MHz differential tone around vcm = 0.55 V,
* 1 kOhm per side), its small-signal gain around the working amplitude and the offsets that can
* stop the rectifier from following the amplitude (design review NR-8). Run it under mismatch.
* rst = 1 for the first 5 us (released 10 ns after a rising zero crossing, as in pdet_step);
* the tone's peak differential amplitude is 7 mV to 30 us, then 8 mV to 55 us.
* Prints:
*   gain_mv_per_mv   output moved per mV of input peak amplitude, from 7 to 8 mV (nominal ~9.6 at tt)
*   out_7mv_mv, out_8mv_mv   the output level at 7 and 8 mV
*   aoff_mv, boff_mv  preamp A's (ap - an) and preamp B's (bp - bn) output DC difference at the
*                     reset operating point (A's gates on vb, B's on vab, no tone): each preamp's
*                     own offset (B is AC-coupled to A: A's offset is stored at rst's release)
*   gain_a, gain_b    each preamp's differential gain at the 8 mV tone (peak to peak over four
*                     periods, rst = 0), B's from its own gates (B's includes its tanh compression)
*   gain_c            the coupling's transfer A -> B's gates at the tone
*   vos_in_mv         boff over gain_a x gain_c x gain_b: B's offset referred to pdet's input (what
*                     the rectifier sees besides the signal)
*   bpk_8mv_mv        preamp B's differential output peak at 8 mV (half its peak to peak)
*   bdc_8mv_mv        preamp B's differential output average at 8 mV (offset plus what the
*                     reset release left on ga - gb, amplified)
*   boff_ratio        |bdc_8mv| over bpk_8mv: near or above 1, max(bp, bn) is the same side
*                     through most of the period and the rectified level stops following
*   rel_mv            ga - gb averaged at 8 mV less its value at the reset point: the release step
*   relb_mv           gbp - gbn averaged at 8 mV less its value at the reset point: the step left on
*                     B's input at release (review AC-5)
*   ripple_2m_uv      the output's 2 MHz ripple: the mean of the even less that of the odd samples
*                     250 ns apart (an offset at the rectifier makes the two half-waves differ)
*   idd_en1_ua        supply current at 8 mV
* Models, temperature and {vdd} come from the sign-off header.
.include netlist/pdet.spice
.param vcm=0.55
* op_cold_paths (signoff/pending): at -40 C the pseudo-resistors conduct next to nothing and
* Newton fails; a 10 TOhm shunt on every node (10 s with the 1 pF input MIM, 2.8 s with 280 fF
* of the filter) lets the operating point converge and changes nothing within 55 us
.option rshunt=1e13
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vbias 0 {vdd}
Bib vbias ib I=1u*(273.15+temper)/300.15
* the operating point is the reset state (rst = 1: ga and gb on vb through the reset switches)
Vrst rst 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 5.01u 0)
Ven en 0 dc {vdd}
Vamp amp 0 pwl(0 7m 30u 7m 30.01u 8m)
Bsp sp 0 V={vcm}+0.5*v(amp)*sin(2*pi*2meg*time)
Bsn sn 0 V={vcm}-0.5*v(amp)*sin(2*pi*2meg*time)
Rsp sp inp 1k
Rsn sn inn 1k
Xdut inp inn out en rst ib vdd vss pdet
.control
set num_threads=1
op
let aoff = (v(xdut.ap) - v(xdut.an))*1000
let boff = (v(xdut.bp) - v(xdut.bn))*1000
let gdiff0 = v(xdut.ga) - v(xdut.gb)
echo "aoff_mv = $&aoff"
echo "boff_mv = $&boff"
let gbdiff0 = v(xdut.gbp) - v(xdut.gbn)
tran 5n 55u 0 5n
* levels: the mean over four tone periods at the end of each amplitude's 25 us
meas tran v7 avg v(out) from=28u to=30u
meas tran v8 avg v(out) from=53u to=55u
let gain = (v8 - v7)/1m
let v7mv = v7*1000
let v8mv = v8*1000
echo "gain_mv_per_mv = $&gain"
echo "out_7mv_mv = $&v7mv"
echo "out_8mv_mv = $&v8mv"
let bd = v(xdut.bp) - v(xdut.bn)
let gd = v(xdut.ga) - v(xdut.gb)
meas tran bdc avg bd from=53u to=55u
meas tran bmax max bd from=53u to=55u
meas tran bmin min bd from=53u to=55u
meas tran gdc avg gd from=53u to=55u
let bdcmv = bdc*1000
let bpk = (bmax - bmin)*500
let ratio = abs(bdcmv)/bpk
let rel = (gdc - op1.gdiff0)*1000
let gbd = v(xdut.gbp) - v(xdut.gbn)
meas tran gbdc avg gbd from=53u to=55u
let relb = (gbdc - op1.gbdiff0)*1000
* each stage's gain at 8 mV, from the transient's peak-to-peak over four periods (rst = 0; an .op with
* rst = 0 fails at -40 C, where B's gates are held by the pseudo-resistors alone)
let ad = v(xdut.ap) - v(xdut.an)
meas tran gpp pp gd from=53u to=55u
meas tran app pp ad from=53u to=55u
meas tran gbpp pp gbd from=53u to=55u
meas tran bpp pp bd from=53u to=55u
let gain_a = app/gpp
let gain_c = gbpp/app
let gain_b = bpp/gbpp
let vos = op1.boff/(gain_a*gain_c*gain_b)
echo "gain_a = $&gain_a"
echo "gain_c = $&gain_c"
echo "gain_b = $&gain_b"
echo "vos_in_mv = $&vos"
echo "bdc_8mv_mv = $&bdcmv"
echo "bpk_8mv_mv = $&bpk"
echo "boff_ratio = $&ratio"
echo "rel_mv = $&rel"
echo "relb_mv = $&relb"
* the 2 MHz part of the ripple: samples 250 ns apart alternate between its two phases
let k = 0
let r2 = 0
while k < 8
  let ta = 53u + k*0.25u
  meas tran va find v(out) at=$&ta
  let r2 = r2 + va*(1 - 2*(k - 2*floor(k/2)))
  let k = k + 1
end
let r2uv = abs(r2)/4*1e6
echo "ripple_2m_uv = $&r2uv"
meas tran ion avg i(vdd) from=53u to=55u
let ion_ua = -ion*1e6
echo "idd_en1_ua = $&ion_ua"
.endc
.end
