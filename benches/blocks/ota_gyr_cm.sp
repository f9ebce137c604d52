* ota_gyr_cm: authority of ota_gyr's common-mode feedback, the one CMFB of a filter node.
* 1. DC: the pair's input common mode swept from vss to vdd (its tail from zero to its largest
*    value) at the tails of f codes 0 and 63 (0.776 and 1.25 x 2.40 uA, PTAT); an extra common-mode
*    current of +/-0.25 uA a side stands for the fixed cells on the node (gT, gm_in, gQ) at their
*    worst. Prints the largest distance of the output common mode from vcm over the sweep.
* 2. The output common mode at the nominal tail with the inputs at vcm (cm_err_nominal_mv).
* The loop's phase margin is measured inside the macro, with each node's real common-mode
* capacitance and cmo's full gate load, by benches/loops.sp.
* Models, temperature and {vdd} come from the sign-off header.
.include netlist/ota_gyr.spice
.param vcmv=0.55
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcmv}
Vic ic 0 {vcmv}
* 1: DC authority, code 0 and code 63 tails, extra CM current on the outputs
Bi0 vdd ib0 I={0.776*2.4u*(273.15+temper)/300.15}
X0 ic ic o0p o0n ib0 vcm c0 c0 vdd 0 ota_gyr
Ie0p o0p 0 {iex}
Ie0n o0n 0 {iex}
Bi6 vdd ib6 I={1.25*2.4u*(273.15+temper)/300.15}
X6 ic ic o6p o6n ib6 vcm c6 c6 vdd 0 ota_gyr
Ie6p o6p 0 {iex}
Ie6n o6n 0 {iex}
.param iex=0
* 2: nominal tail, inputs at vcm, loaded by a 1.2 pF floating cap_cmim and the next ota_gyr
Bi2 vdd ib2 I={2.4u*(273.15+temper)/300.15}
X2 vcm vcm o2p o2n ib2 vcm cm2 cm2 vdd 0 ota_gyr
XC2 o2p o2n cap_cmim w=28.2u l=28.2u
Bl2 vdd il2 I={2.4u*(273.15+temper)/300.15}
XL2 o2p o2n l2p l2n il2 vcm cl2 cl2 vdd 0 ota_gyr
XCL2 l2p l2n cap_cmim w=28.2u l=28.2u
.control
let vh = @vdd[dc]
let worst = 0
foreach ie -0.25e-6 0 0.25e-6
  alterparam iex = $ie
  reset
  dc vic 0 $&vh 0.02
  let e0 = abs((v(o0p)+v(o0n))/2 - v(vcm))
  let e6 = abs((v(o6p)+v(o6n))/2 - v(vcm))
  let m0 = vecmax(e0)
  let m6 = vecmax(e6)
  let s0 = (v(o0p)+v(o0n))/2 - v(vcm)
  let s6 = (v(o6p)+v(o6n))/2 - v(vcm)
  let lo0 = vecmin(s0)
  let hi0 = vecmax(s0)
  let lo6 = vecmin(s6)
  let hi6 = vecmax(s6)
  echo "# iex $ie: output CM - vcm over the sweep: code 0 $&lo0 ... $&hi0 V, code 63 $&lo6 ... $&hi6 V"
  if m0 > worst
    let worst = m0
  end
  if m6 > worst
    let worst = m6
  end
end
let worst_mv = worst*1000
echo "cm_err_worst_mv = $&worst_mv"
alterparam iex = 0
reset
op
let e2 = ((v(o2p)+v(o2n))/2 - v(vcm))*1000
echo "cm_err_nominal_mv = $&e2"
.endc
.end
