* bias block bench: every output current at f code fcode (+fhalf), q code qcode, trim on;
* trim-only outputs with ten = 0; iin with gin_q and gin_off; compliance of every output at 0.15 V
* and at vdd - 0.35 V (ratio to the value at 0.35 V); vcm; supply current of bias plus both DACs less
* the output currents. Outputs held at 0.35 V. PTAT input 1.00 uA x (273.15+T)/300.15.
* Models, temperature and vdd come from the caller.
.include netlist/idac6.spice
.include netlist/bias.spice
.param fcode=29 fhalf=1 qcode=32
Vdd vdd 0 {vdd}
Bib 0 ibias I = 1u*(temper+273.15)/300.15
Vten ten 0 {vdd}
Vgo gin_off 0 0
Vgq gin_q 0 0
Vfh fh 0 {vdd*fhalf}
Vfb0 fb0 0 {vdd*(floor(fcode/1)-2*floor(fcode/2))}
Vfb1 fb1 0 {vdd*(floor(fcode/2)-2*floor(fcode/4))}
Vfb2 fb2 0 {vdd*(floor(fcode/4)-2*floor(fcode/8))}
Vfb3 fb3 0 {vdd*(floor(fcode/8)-2*floor(fcode/16))}
Vfb4 fb4 0 {vdd*(floor(fcode/16)-2*floor(fcode/32))}
Vfb5 fb5 0 {vdd*(floor(fcode/32)-2*floor(fcode/64))}
Vqb0 qb0 0 {vdd*(floor(qcode/1)-2*floor(qcode/2))}
Vqb1 qb1 0 {vdd*(floor(qcode/2)-2*floor(qcode/4))}
Vqb2 qb2 0 {vdd*(floor(qcode/4)-2*floor(qcode/8))}
Vqb3 qb3 0 {vdd*(floor(qcode/8)-2*floor(qcode/16))}
Vqb4 qb4 0 {vdd*(floor(qcode/16)-2*floor(qcode/32))}
Vqb5 qb5 0 {vdd*(floor(qcode/32)-2*floor(qcode/64))}
XDF fb5 fb4 fb3 fb2 fb1 fb0 fh d_ifref d_ifout vdd 0 idac6
XDQ qb5 qb4 qb3 qb2 qb1 qb0 0 d_iqref d_iqout vdd 0 idac6
* ammeters between the DACs and bias
Vm_ifref if_ref d_ifref 0
Vm_iqref iq_ref d_iqref 0
Vm_fdac d_ifout if_in 0
Vm_qdac d_iqout iq_in 0
XB ibias ten gin_off gin_q if_ref if_in iq_ref iq_in o_ig1 o_ig2 o_ig3 o_ig4 o_it1 o_it2 o_iin o_iq1 o_iq2 o_ibo1 o_ibo2 o_ibo3 o_ibo4 o_ibo5 o_ibuf o_icp1 o_icp2 o_ica1 o_ica2 o_ipd1 o_ipd2 vcm vdd 0 bias
Vm_ig1 o_ig1 vout 0
Vm_ig2 o_ig2 vout 0
Vm_ig3 o_ig3 vout 0
Vm_ig4 o_ig4 vout 0
Vm_it1 o_it1 vout 0
Vm_it2 o_it2 vout 0
Vm_iin o_iin vout 0
Vm_iq1 o_iq1 vout 0
Vm_iq2 o_iq2 vout 0
Vm_ibo1 o_ibo1 vout 0
Vm_ibo2 o_ibo2 vout 0
Vm_ibo3 o_ibo3 vout 0
Vm_ibo4 o_ibo4 vout 0
Vm_ibo5 o_ibo5 vout 0
Vm_ibuf o_ibuf vout 0
Vm_icp1 o_icp1 vout 0
Vm_icp2 o_icp2 vout 0
Vm_ica1 o_ica1 vout 0
Vm_ica2 o_ica2 vout 0
Vm_ipd1 o_ipd1 vout 0
Vm_ipd2 o_ipd2 vout 0
Vout vout 0 0.35
.control
op
let vd = v(vdd)
set vdv = $&vd
let isum = i(vm_ig1) + i(vm_ig2) + i(vm_ig3) + i(vm_ig4) + i(vm_it1) + i(vm_it2) + i(vm_iin) + i(vm_iq1) + i(vm_iq2) + i(vm_ibo1) + i(vm_ibo2) + i(vm_ibo3) + i(vm_ibo4) + i(vm_ibo5) + i(vm_ibuf) + i(vm_icp1) + i(vm_icp2) + i(vm_ica1) + i(vm_ica2) + i(vm_ipd1) + i(vm_ipd2)
let ig1 = i(vm_ig1)
echo "ig1 = $&ig1"
let ig2 = i(vm_ig2)
echo "ig2 = $&ig2"
let ig3 = i(vm_ig3)
echo "ig3 = $&ig3"
let ig4 = i(vm_ig4)
echo "ig4 = $&ig4"
let it1 = i(vm_it1)
echo "it1 = $&it1"
let it2 = i(vm_it2)
echo "it2 = $&it2"
let iin = i(vm_iin)
echo "iin = $&iin"
let iq1 = i(vm_iq1)
echo "iq1 = $&iq1"
let iq2 = i(vm_iq2)
echo "iq2 = $&iq2"
let ibo1 = i(vm_ibo1)
echo "ibo1 = $&ibo1"
let ibo2 = i(vm_ibo2)
echo "ibo2 = $&ibo2"
let ibo3 = i(vm_ibo3)
echo "ibo3 = $&ibo3"
let ibo4 = i(vm_ibo4)
echo "ibo4 = $&ibo4"
let ibo5 = i(vm_ibo5)
echo "ibo5 = $&ibo5"
let ibuf = i(vm_ibuf)
echo "ibuf = $&ibuf"
let icp1 = i(vm_icp1)
echo "icp1 = $&icp1"
let icp2 = i(vm_icp2)
echo "icp2 = $&icp2"
let ica1 = i(vm_ica1)
echo "ica1 = $&ica1"
let ica2 = i(vm_ica2)
echo "ica2 = $&ica2"
let ipd1 = i(vm_ipd1)
echo "ipd1 = $&ipd1"
let ipd2 = i(vm_ipd2)
echo "ipd2 = $&ipd2"
let ifref = i(vm_ifref)
echo "ifref = $&ifref"
let iqref = i(vm_iqref)
echo "iqref = $&iqref"
let fdac = i(vm_fdac)
echo "fdac = $&fdac"
let qdac = i(vm_qdac)
echo "qdac = $&qdac"
let vcm0 = v(vcm)
echo "vcm = $&vcm0"
let idd = -i(vdd)
echo "idd_total = $&idd"
let iown = -i(vdd) - isum
echo "idd_bias_dacs = $&iown"
let v_ifin = v(if_in)
echo "v_if_in = $&v_ifin"
let v_iqin = v(iq_in)
echo "v_iq_in = $&v_iqin"
let gmis = (vecmax(ig1)-vecmin(ig1))
let ig_spread = (vecmax(i(vm_ig1)) - vecmin(i(vm_ig1)))
let ig_avg = (ig1 + ig2 + ig3 + ig4)/4
let ig_sys = (abs(ig1 - ig_avg) + abs(ig2 - ig_avg) + abs(ig3 - ig_avg) + abs(ig4 - ig_avg))/ig_avg
echo "ig_systematic_spread_rel = $&ig_sys"
let r_it = it1/ig1*16
echo "ratio_it_x16_over_ig = $&r_it"
let r_iin = iin/ig1*64/9
echo "ratio_iin_x64_9_over_ig = $&r_iin"
let ifull = iin
alter vten dc = 0
alter vgq dc = $vdv
op
let icp2_off = i(vm_icp2)
echo "icp2_ten0 = $&icp2_off"
let ica1_off = i(vm_ica1)
echo "ica1_ten0 = $&ica1_off"
let ica2_off = i(vm_ica2)
echo "ica2_ten0 = $&ica2_off"
let ipd1_off = i(vm_ipd1)
echo "ipd1_ten0 = $&ipd1_off"
let ipd2_off = i(vm_ipd2)
echo "ipd2_ten0 = $&ipd2_off"
let iinq = i(vm_iin)
echo "iin_ginq = $&iinq"
let rq = iinq/op1.ifull
echo "iin_ginq_ratio = $&rq"
alter vgo dc = $vdv
op
let iino = i(vm_iin)
echo "iin_ginoff = $&iino"
alter vgo dc = 0
alter vgq dc = 0
alter vten dc = $vdv
dc vout 0.15 1.0 0.01
let vhi = $vdv - 0.35
meas dc ig1_a find i(vm_ig1) at=0.15
meas dc ig1_m find i(vm_ig1) at=0.35
meas dc ig1_b find i(vm_ig1) at=$&vhi
let ig1_lo = ig1_a/ig1_m
let ig1_hi = ig1_b/ig1_m
echo "ig1_ratio_0v15 = $&ig1_lo"
echo "ig1_ratio_vdd_m0v35 = $&ig1_hi"
meas dc ig2_a find i(vm_ig2) at=0.15
meas dc ig2_m find i(vm_ig2) at=0.35
meas dc ig2_b find i(vm_ig2) at=$&vhi
let ig2_lo = ig2_a/ig2_m
let ig2_hi = ig2_b/ig2_m
echo "ig2_ratio_0v15 = $&ig2_lo"
echo "ig2_ratio_vdd_m0v35 = $&ig2_hi"
meas dc ig3_a find i(vm_ig3) at=0.15
meas dc ig3_m find i(vm_ig3) at=0.35
meas dc ig3_b find i(vm_ig3) at=$&vhi
let ig3_lo = ig3_a/ig3_m
let ig3_hi = ig3_b/ig3_m
echo "ig3_ratio_0v15 = $&ig3_lo"
echo "ig3_ratio_vdd_m0v35 = $&ig3_hi"
meas dc ig4_a find i(vm_ig4) at=0.15
meas dc ig4_m find i(vm_ig4) at=0.35
meas dc ig4_b find i(vm_ig4) at=$&vhi
let ig4_lo = ig4_a/ig4_m
let ig4_hi = ig4_b/ig4_m
echo "ig4_ratio_0v15 = $&ig4_lo"
echo "ig4_ratio_vdd_m0v35 = $&ig4_hi"
meas dc it1_a find i(vm_it1) at=0.15
meas dc it1_m find i(vm_it1) at=0.35
meas dc it1_b find i(vm_it1) at=$&vhi
let it1_lo = it1_a/it1_m
let it1_hi = it1_b/it1_m
echo "it1_ratio_0v15 = $&it1_lo"
echo "it1_ratio_vdd_m0v35 = $&it1_hi"
meas dc it2_a find i(vm_it2) at=0.15
meas dc it2_m find i(vm_it2) at=0.35
meas dc it2_b find i(vm_it2) at=$&vhi
let it2_lo = it2_a/it2_m
let it2_hi = it2_b/it2_m
echo "it2_ratio_0v15 = $&it2_lo"
echo "it2_ratio_vdd_m0v35 = $&it2_hi"
meas dc iin_a find i(vm_iin) at=0.15
meas dc iin_m find i(vm_iin) at=0.35
meas dc iin_b find i(vm_iin) at=$&vhi
let iin_lo = iin_a/iin_m
let iin_hi = iin_b/iin_m
echo "iin_ratio_0v15 = $&iin_lo"
echo "iin_ratio_vdd_m0v35 = $&iin_hi"
meas dc iq1_a find i(vm_iq1) at=0.15
meas dc iq1_m find i(vm_iq1) at=0.35
meas dc iq1_b find i(vm_iq1) at=$&vhi
let iq1_lo = iq1_a/iq1_m
let iq1_hi = iq1_b/iq1_m
echo "iq1_ratio_0v15 = $&iq1_lo"
echo "iq1_ratio_vdd_m0v35 = $&iq1_hi"
meas dc iq2_a find i(vm_iq2) at=0.15
meas dc iq2_m find i(vm_iq2) at=0.35
meas dc iq2_b find i(vm_iq2) at=$&vhi
let iq2_lo = iq2_a/iq2_m
let iq2_hi = iq2_b/iq2_m
echo "iq2_ratio_0v15 = $&iq2_lo"
echo "iq2_ratio_vdd_m0v35 = $&iq2_hi"
meas dc ibo1_a find i(vm_ibo1) at=0.15
meas dc ibo1_m find i(vm_ibo1) at=0.35
meas dc ibo1_b find i(vm_ibo1) at=$&vhi
let ibo1_lo = ibo1_a/ibo1_m
let ibo1_hi = ibo1_b/ibo1_m
echo "ibo1_ratio_0v15 = $&ibo1_lo"
echo "ibo1_ratio_vdd_m0v35 = $&ibo1_hi"
meas dc ibo2_a find i(vm_ibo2) at=0.15
meas dc ibo2_m find i(vm_ibo2) at=0.35
meas dc ibo2_b find i(vm_ibo2) at=$&vhi
let ibo2_lo = ibo2_a/ibo2_m
let ibo2_hi = ibo2_b/ibo2_m
echo "ibo2_ratio_0v15 = $&ibo2_lo"
echo "ibo2_ratio_vdd_m0v35 = $&ibo2_hi"
meas dc ibo3_a find i(vm_ibo3) at=0.15
meas dc ibo3_m find i(vm_ibo3) at=0.35
meas dc ibo3_b find i(vm_ibo3) at=$&vhi
let ibo3_lo = ibo3_a/ibo3_m
let ibo3_hi = ibo3_b/ibo3_m
echo "ibo3_ratio_0v15 = $&ibo3_lo"
echo "ibo3_ratio_vdd_m0v35 = $&ibo3_hi"
meas dc ibo4_a find i(vm_ibo4) at=0.15
meas dc ibo4_m find i(vm_ibo4) at=0.35
meas dc ibo4_b find i(vm_ibo4) at=$&vhi
let ibo4_lo = ibo4_a/ibo4_m
let ibo4_hi = ibo4_b/ibo4_m
echo "ibo4_ratio_0v15 = $&ibo4_lo"
echo "ibo4_ratio_vdd_m0v35 = $&ibo4_hi"
meas dc ibo5_a find i(vm_ibo5) at=0.15
meas dc ibo5_m find i(vm_ibo5) at=0.35
meas dc ibo5_b find i(vm_ibo5) at=$&vhi
let ibo5_lo = ibo5_a/ibo5_m
let ibo5_hi = ibo5_b/ibo5_m
echo "ibo5_ratio_0v15 = $&ibo5_lo"
echo "ibo5_ratio_vdd_m0v35 = $&ibo5_hi"
meas dc ibuf_a find i(vm_ibuf) at=0.15
meas dc ibuf_m find i(vm_ibuf) at=0.35
meas dc ibuf_b find i(vm_ibuf) at=$&vhi
let ibuf_lo = ibuf_a/ibuf_m
let ibuf_hi = ibuf_b/ibuf_m
echo "ibuf_ratio_0v15 = $&ibuf_lo"
echo "ibuf_ratio_vdd_m0v35 = $&ibuf_hi"
meas dc icp1_a find i(vm_icp1) at=0.15
meas dc icp1_m find i(vm_icp1) at=0.35
meas dc icp1_b find i(vm_icp1) at=$&vhi
let icp1_lo = icp1_a/icp1_m
let icp1_hi = icp1_b/icp1_m
echo "icp1_ratio_0v15 = $&icp1_lo"
echo "icp1_ratio_vdd_m0v35 = $&icp1_hi"
meas dc icp2_a find i(vm_icp2) at=0.15
meas dc icp2_m find i(vm_icp2) at=0.35
meas dc icp2_b find i(vm_icp2) at=$&vhi
let icp2_lo = icp2_a/icp2_m
let icp2_hi = icp2_b/icp2_m
echo "icp2_ratio_0v15 = $&icp2_lo"
echo "icp2_ratio_vdd_m0v35 = $&icp2_hi"
meas dc ica1_a find i(vm_ica1) at=0.15
meas dc ica1_m find i(vm_ica1) at=0.35
meas dc ica1_b find i(vm_ica1) at=$&vhi
let ica1_lo = ica1_a/ica1_m
let ica1_hi = ica1_b/ica1_m
echo "ica1_ratio_0v15 = $&ica1_lo"
echo "ica1_ratio_vdd_m0v35 = $&ica1_hi"
meas dc ica2_a find i(vm_ica2) at=0.15
meas dc ica2_m find i(vm_ica2) at=0.35
meas dc ica2_b find i(vm_ica2) at=$&vhi
let ica2_lo = ica2_a/ica2_m
let ica2_hi = ica2_b/ica2_m
echo "ica2_ratio_0v15 = $&ica2_lo"
echo "ica2_ratio_vdd_m0v35 = $&ica2_hi"
meas dc ipd1_a find i(vm_ipd1) at=0.15
meas dc ipd1_m find i(vm_ipd1) at=0.35
meas dc ipd1_b find i(vm_ipd1) at=$&vhi
let ipd1_lo = ipd1_a/ipd1_m
let ipd1_hi = ipd1_b/ipd1_m
echo "ipd1_ratio_0v15 = $&ipd1_lo"
echo "ipd1_ratio_vdd_m0v35 = $&ipd1_hi"
meas dc ipd2_a find i(vm_ipd2) at=0.15
meas dc ipd2_m find i(vm_ipd2) at=0.35
meas dc ipd2_b find i(vm_ipd2) at=$&vhi
let ipd2_lo = ipd2_a/ipd2_m
let ipd2_hi = ipd2_b/ipd2_m
echo "ipd2_ratio_0v15 = $&ipd2_lo"
echo "ipd2_ratio_vdd_m0v35 = $&ipd2_hi"
.endc
.end
