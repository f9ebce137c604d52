* bias start-up bench: supply ramps 0 -> vdd in 10 us with the PTAT current present at ibias;
* both DACs at the nominal codes (f 29 + half, q 32), ten = 1 (rises with vdd). Every output goes
* into an NMOS diode (4u/2u) as at its consumer. Prints each output's final value (at 60 us) and the
* time after the start of the ramp when it last is outside a +/- 1 % band (vcm: +/- 5 mV).
* Models, temperature and vdd come from the caller.
.include netlist/idac6.spice
.include netlist/bias.spice
.param fcode=29 fhalf=1 qcode=32
Vdd vdd 0 pwl(0 0 10u {vdd})
Bib 0 ibias I = 1u*(temper+273.15)/300.15
Bten ten 0 V = v(vdd)
Vgo gin_off 0 0
Vgq gin_q 0 0
Bfh fh 0 V = v(vdd)*fhalf
Bfb0 fb0 0 V = v(vdd)*(floor(fcode/1)-2*floor(fcode/2))
Bfb1 fb1 0 V = v(vdd)*(floor(fcode/2)-2*floor(fcode/4))
Bfb2 fb2 0 V = v(vdd)*(floor(fcode/4)-2*floor(fcode/8))
Bfb3 fb3 0 V = v(vdd)*(floor(fcode/8)-2*floor(fcode/16))
Bfb4 fb4 0 V = v(vdd)*(floor(fcode/16)-2*floor(fcode/32))
Bfb5 fb5 0 V = v(vdd)*(floor(fcode/32)-2*floor(fcode/64))
Bqb0 qb0 0 V = v(vdd)*(floor(qcode/1)-2*floor(qcode/2))
Bqb1 qb1 0 V = v(vdd)*(floor(qcode/2)-2*floor(qcode/4))
Bqb2 qb2 0 V = v(vdd)*(floor(qcode/4)-2*floor(qcode/8))
Bqb3 qb3 0 V = v(vdd)*(floor(qcode/8)-2*floor(qcode/16))
Bqb4 qb4 0 V = v(vdd)*(floor(qcode/16)-2*floor(qcode/32))
Bqb5 qb5 0 V = v(vdd)*(floor(qcode/32)-2*floor(qcode/64))
XDF fb5 fb4 fb3 fb2 fb1 fb0 fh if_ref if_in vdd 0 idac6
XDQ qb5 qb4 qb3 qb2 qb1 qb0 0 iq_ref iq_in vdd 0 idac6
XB ibias ten gin_off gin_q if_ref if_in iq_ref iq_in o_ig1 o_ig2 o_ig3 o_ig4 o_it1 o_it2 o_iin o_iq1 o_iq2 o_ibo1 o_ibo2 o_ibo3 o_ibo4 o_ibo5 o_ibuf o_icp1 o_icp2 o_ica1 o_ica2 o_ipd1 o_ipd2 vcm vdd 0 bias
Vm_ig1 o_ig1 l_ig1 0
XL_ig1 l_ig1 l_ig1 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_ig2 o_ig2 l_ig2 0
XL_ig2 l_ig2 l_ig2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_ig3 o_ig3 l_ig3 0
XL_ig3 l_ig3 l_ig3 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_ig4 o_ig4 l_ig4 0
XL_ig4 l_ig4 l_ig4 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_it1 o_it1 l_it1 0
XL_it1 l_it1 l_it1 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_it2 o_it2 l_it2 0
XL_it2 l_it2 l_it2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_iin o_iin l_iin 0
XL_iin l_iin l_iin 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_iq1 o_iq1 l_iq1 0
XL_iq1 l_iq1 l_iq1 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_iq2 o_iq2 l_iq2 0
XL_iq2 l_iq2 l_iq2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_ibo1 o_ibo1 l_ibo1 0
XL_ibo1 l_ibo1 l_ibo1 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_ibo2 o_ibo2 l_ibo2 0
XL_ibo2 l_ibo2 l_ibo2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_ibo3 o_ibo3 l_ibo3 0
XL_ibo3 l_ibo3 l_ibo3 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_ibo4 o_ibo4 l_ibo4 0
XL_ibo4 l_ibo4 l_ibo4 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_ibo5 o_ibo5 l_ibo5 0
XL_ibo5 l_ibo5 l_ibo5 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_ibuf o_ibuf l_ibuf 0
XL_ibuf l_ibuf l_ibuf 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_icp1 o_icp1 l_icp1 0
XL_icp1 l_icp1 l_icp1 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_icp2 o_icp2 l_icp2 0
XL_icp2 l_icp2 l_icp2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_ica1 o_ica1 l_ica1 0
XL_ica1 l_ica1 l_ica1 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_ica2 o_ica2 l_ica2 0
XL_ica2 l_ica2 l_ica2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_ipd1 o_ipd1 l_ipd1 0
XL_ipd1 l_ipd1 l_ipd1 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
Vm_ipd2 o_ipd2 l_ipd2 0
XL_ipd2 l_ipd2 l_ipd2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
.tran 20n 60u
.control
option method=gear reltol=1e-4
run
let tmax = 0
meas tran ig1_f find i(vm_ig1) at=59u
let ig1_ts = vecmax((abs(i(vm_ig1) - ig1_f) gt 0.01*abs(ig1_f)) * time)
echo "ig1_final = $&ig1_f"
echo "ig1_settle_s = $&ig1_ts"
let tmax = max(tmax, ig1_ts)
meas tran ig2_f find i(vm_ig2) at=59u
let ig2_ts = vecmax((abs(i(vm_ig2) - ig2_f) gt 0.01*abs(ig2_f)) * time)
echo "ig2_final = $&ig2_f"
echo "ig2_settle_s = $&ig2_ts"
let tmax = max(tmax, ig2_ts)
meas tran ig3_f find i(vm_ig3) at=59u
let ig3_ts = vecmax((abs(i(vm_ig3) - ig3_f) gt 0.01*abs(ig3_f)) * time)
echo "ig3_final = $&ig3_f"
echo "ig3_settle_s = $&ig3_ts"
let tmax = max(tmax, ig3_ts)
meas tran ig4_f find i(vm_ig4) at=59u
let ig4_ts = vecmax((abs(i(vm_ig4) - ig4_f) gt 0.01*abs(ig4_f)) * time)
echo "ig4_final = $&ig4_f"
echo "ig4_settle_s = $&ig4_ts"
let tmax = max(tmax, ig4_ts)
meas tran it1_f find i(vm_it1) at=59u
let it1_ts = vecmax((abs(i(vm_it1) - it1_f) gt 0.01*abs(it1_f)) * time)
echo "it1_final = $&it1_f"
echo "it1_settle_s = $&it1_ts"
let tmax = max(tmax, it1_ts)
meas tran it2_f find i(vm_it2) at=59u
let it2_ts = vecmax((abs(i(vm_it2) - it2_f) gt 0.01*abs(it2_f)) * time)
echo "it2_final = $&it2_f"
echo "it2_settle_s = $&it2_ts"
let tmax = max(tmax, it2_ts)
meas tran iin_f find i(vm_iin) at=59u
let iin_ts = vecmax((abs(i(vm_iin) - iin_f) gt 0.01*abs(iin_f)) * time)
echo "iin_final = $&iin_f"
echo "iin_settle_s = $&iin_ts"
let tmax = max(tmax, iin_ts)
meas tran iq1_f find i(vm_iq1) at=59u
let iq1_ts = vecmax((abs(i(vm_iq1) - iq1_f) gt 0.01*abs(iq1_f)) * time)
echo "iq1_final = $&iq1_f"
echo "iq1_settle_s = $&iq1_ts"
let tmax = max(tmax, iq1_ts)
meas tran iq2_f find i(vm_iq2) at=59u
let iq2_ts = vecmax((abs(i(vm_iq2) - iq2_f) gt 0.01*abs(iq2_f)) * time)
echo "iq2_final = $&iq2_f"
echo "iq2_settle_s = $&iq2_ts"
let tmax = max(tmax, iq2_ts)
meas tran ibo1_f find i(vm_ibo1) at=59u
let ibo1_ts = vecmax((abs(i(vm_ibo1) - ibo1_f) gt 0.01*abs(ibo1_f)) * time)
echo "ibo1_final = $&ibo1_f"
echo "ibo1_settle_s = $&ibo1_ts"
let tmax = max(tmax, ibo1_ts)
meas tran ibo5_f find i(vm_ibo5) at=59u
let ibo5_ts = vecmax((abs(i(vm_ibo5) - ibo5_f) gt 0.01*abs(ibo5_f)) * time)
echo "ibo5_final = $&ibo5_f"
echo "ibo5_settle_s = $&ibo5_ts"
let tmax = max(tmax, ibo5_ts)
meas tran ibuf_f find i(vm_ibuf) at=59u
let ibuf_ts = vecmax((abs(i(vm_ibuf) - ibuf_f) gt 0.01*abs(ibuf_f)) * time)
echo "ibuf_final = $&ibuf_f"
echo "ibuf_settle_s = $&ibuf_ts"
let tmax = max(tmax, ibuf_ts)
meas tran icp1_f find i(vm_icp1) at=59u
let icp1_ts = vecmax((abs(i(vm_icp1) - icp1_f) gt 0.01*abs(icp1_f)) * time)
echo "icp1_final = $&icp1_f"
echo "icp1_settle_s = $&icp1_ts"
let tmax = max(tmax, icp1_ts)
meas tran icp2_f find i(vm_icp2) at=59u
let icp2_ts = vecmax((abs(i(vm_icp2) - icp2_f) gt 0.01*abs(icp2_f)) * time)
echo "icp2_final = $&icp2_f"
echo "icp2_settle_s = $&icp2_ts"
let tmax = max(tmax, icp2_ts)
meas tran ica1_f find i(vm_ica1) at=59u
let ica1_ts = vecmax((abs(i(vm_ica1) - ica1_f) gt 0.01*abs(ica1_f)) * time)
echo "ica1_final = $&ica1_f"
echo "ica1_settle_s = $&ica1_ts"
let tmax = max(tmax, ica1_ts)
meas tran ica2_f find i(vm_ica2) at=59u
let ica2_ts = vecmax((abs(i(vm_ica2) - ica2_f) gt 0.01*abs(ica2_f)) * time)
echo "ica2_final = $&ica2_f"
echo "ica2_settle_s = $&ica2_ts"
let tmax = max(tmax, ica2_ts)
meas tran ipd1_f find i(vm_ipd1) at=59u
let ipd1_ts = vecmax((abs(i(vm_ipd1) - ipd1_f) gt 0.01*abs(ipd1_f)) * time)
echo "ipd1_final = $&ipd1_f"
echo "ipd1_settle_s = $&ipd1_ts"
let tmax = max(tmax, ipd1_ts)
meas tran ipd2_f find i(vm_ipd2) at=59u
let ipd2_ts = vecmax((abs(i(vm_ipd2) - ipd2_f) gt 0.01*abs(ipd2_f)) * time)
echo "ipd2_final = $&ipd2_f"
echo "ipd2_settle_s = $&ipd2_ts"
let tmax = max(tmax, ipd2_ts)
meas tran vcm_f find v(vcm) at=59u
let vcm_ts = vecmax((abs(v(vcm) - vcm_f) gt 0.005) * time)
echo "vcm_final = $&vcm_f"
echo "vcm_settle_s = $&vcm_ts"
let tmax = max(tmax, vcm_ts)
echo "settle_max_s = $&tmax"
.endc
.end
