* loops: phase margin of every feedback loop of the analog macro.
* 1-4: the common-mode loop of each filter node (A1, B1, A2, B2), inside the macro: bias, both
*   DACs at the nominal codes (f code 29 with fh, Q code 32) and again at f code 63 with fh (the
*   largest tails: the A nodes' loops have the least margin there), the filter with its real
*   common-mode capacitance on every node, comp_ph on A1, in use (iso off, gm_in full). Each
*   node's only CMFB (in the ota_gyr that drives it) is tied at the filter's ports cmo*/cmi*
*   through a probe (a 0 V source and a 0 A current source); the other three stay closed while one
*   is measured. Loop gain by Tian's method: one run with the probe's voltage injection, one with
*   its current injection, T = -1 / (1 - 1 / (2 (Ix Vy - Vx Iy) + Vx + Iy)), exact for any
*   loading at the break (checked on a loop with a known answer: 97.66 deg computed, 97.66 deg).
* 5: obuf's common-mode loop, probed the same way at its cmo/cmi ports; 200 fF cap_cmim per side,
*   20 fF estimated pin wiring and the amplitude path's 97 fF on the outputs (design review NR-6;
*   the path's figures at benches/blocks/obuf_ac.sp's Cpathp).
* 6: obuf's differential loop, broken between out and fb with 1 MH (DC closed) and driven through
*   1 F: the fb inputs are gates, so the break loads nothing the loop would see.
* pm_deg = 180 + phase(T) at |T| = 1. No .lib/.temp: models, temperature and {vdd} come from
* the sign-off header.
.include $ROOT/netlist/filter.spice
Vdd vdd 0 {vdd}
Vbench vb 0 {vdd}
* PTAT bias: 1.00 uA at 27 C
Bptat vb ibias I=1u*(273.15+temper)/300.15
Vlo lo 0 0
Vhi hi 0 {vdd}
* ---- 1-4: the macro's analog core in use (as netlist/cantrim_core.spice: bias, DACs, filter,
*      comp_ph on A1; the amplitude path hangs only on the pins and stands in as its
*      capacitance there, Cpathp and Cpathn)
Xbias ibias lo lo lo if_ref if_in iq_ref iq_in ig1 ig2 ig3 ig4 it1 it2 iin iq1 iq2
+ ibo1 ibo2 ibo3 ibo4 ibo5 ibuf icp1 icp2 ica1 ica2 ipd1 ipd2 vcm vdd 0 bias
* f code 29 = 011101 with fh = 1 (nominal), then 63 with fh = 1 (the largest tails); Q code 32
Vf5 f5 0 0
Vf4 f4 0 {vdd}
Vf3 f3 0 {vdd}
Vf2 f2 0 {vdd}
Vf1 f1 0 0
Vf0 f0 0 {vdd}
Vfh fh 0 {vdd}
Xdacf f5 f4 f3 f2 f1 f0 fh if_ref if_in vdd 0 idac6
Xdacq hi lo lo lo lo lo lo iq_ref iq_in vdd 0 idac6
Xflt inp inn outp outn a1p a1n lo hi ig1 ig2 ig3 ig4 it1 it2 iin iq1 iq2
+ ibo1 ibo2 ibo3 ibo4 ibo5 ibuf cmoa1 cmia1 cmob1 cmib1 cmoa2 cmia2 cmob2 cmib2 vcm vdd 0 filter
Xcph a1p a1n cph lo lo icp1 icp2 vdd 0 comp
Rsp vcm inp 1k
Rsn vcm inn 1k
XCl1 outp 0 cap_cmim w=11.5u l=11.5u
XCl2 outn 0 cap_cmim w=11.5u l=11.5u
* the amplitude path on the output pins in use, 97 fF per side at 2 MHz (schematic, tt; see
* benches/blocks/obuf_ac.sp)
Cpathp outp 0 97f
Cpathn outn 0 97f
* probes, driver side (cmo) first
Vp_a1 cmoa1 cmia1 dc 0 ac 0
Ip_a1 0 cmoa1 dc 0 ac 0
Vp_b1 cmob1 cmib1 dc 0 ac 0
Ip_b1 0 cmob1 dc 0 ac 0
Vp_a2 cmoa2 cmia2 dc 0 ac 0
Ip_a2 0 cmoa2 dc 0 ac 0
Vp_b2 cmob2 cmib2 dc 0 ac 0
Ip_b2 0 cmob2 dc 0 ac 0
* ---- 5: obuf common-mode loop
Bb4 vdd ib4 I = {1u*(273.15+temper)/300.15}
XB4 vcm vcm b4p b4n b4p b4n ib4 vcm cmoo4 cmio4 vdd 0 obuf
XCB4p b4p 0 cap_cmim w=11.5u l=11.5u
XCB4n b4n 0 cap_cmim w=11.5u l=11.5u
Cpin4p b4p 0 20f
Cpin4n b4n 0 20f
Cpath4p b4p 0 97f
Cpath4n b4n 0 97f
Vp_o4 cmoo4 cmio4 dc 0 ac 0
Ip_o4 0 cmoo4 dc 0 ac 0
* ---- 6: obuf differential loop, CMFB closed
Vinjp injp 0 dc 0 ac 0.5
Vinjn injn 0 dc 0 ac 0.5 180
Bb5 vdd ib5 I = {1u*(273.15+temper)/300.15}
XB5 vcm vcm b5p b5n f5p f5n ib5 vcm cm5 cm5 vdd 0 obuf
XCB5p b5p 0 cap_cmim w=11.5u l=11.5u
XCB5n b5n 0 cap_cmim w=11.5u l=11.5u
Cpin5p b5p 0 20f
Cpin5n b5n 0 20f
Cpath5p b5p 0 97f
Cpath5n b5n 0 97f
Lb5p b5p f5p 1e6
Lb5n b5n f5n 1e6
Cb5p f5p injp 1
Cb5n f5n injn 1
.control
set num_threads=1
* 1-5: Tian's method at each probe; 1-4 at the nominal f code (pass 0), then at 63 with fh (pass 1)
let vh = @vdd[dc]
foreach pass 0 1
  if $pass = 1
    alter vf5 dc = vh
    alter vf1 dc = vh
    echo "# f code 63 with fh (loops 1-4)"
    set nodes = ( a1 b1 a2 b2 )
  else
    echo "# f code 29 with fh (loops 1-4) and obuf's common-mode loop"
    set nodes = ( a1 b1 a2 b2 o4 )
  end
  foreach nd $nodes
    alter vp_$nd acmag=1
    ac dec 20 1e3 1e10
    set pv = $curplot
    let ix = i(vp_$nd)
    let vx = v(cmo$nd)
    alter vp_$nd acmag=0
    alter ip_$nd acmag=1
    ac dec 20 1e3 1e10
    alter ip_$nd acmag=0
    let t = -1/(1-1/(2*({$pv}.ix*v(cmo$nd)-{$pv}.vx*i(vp_$nd))+{$pv}.vx+i(vp_$nd)))
    let tm = mag(t)
    let tp = 180/pi*cph(t)
    meas ac fu when tm=1 fall=1
    meas ac phu find tp at=fu
    let pm = 180 + phu - 360*floor(tp[0]/360 + 0.5)
    let fu_mhz = fu/1e6
    let t0 = tm[0]
    echo "# loop $nd: DC loop gain $&t0, unity-gain frequency $&fu_mhz MHz"
    echo "pm_deg = $&pm"
  end
end
* 6: obuf differential loop
ac dec 20 1e3 1e10
let t_d = -(v(b5p)-v(b5n))/(v(f5p)-v(f5n))
let tdb_d = db(t_d)
let tph_d = 180/pi*cph(t_d)
meas ac fu_d when tdb_d=0 fall=1
meas ac ph_d find tph_d at=fu_d
let pm_d = 180 + ph_d - 360*floor(tph_d[0]/360 + 0.5)
echo "# loop obuf differential: unity-gain frequency $&fu_d Hz"
echo "pm_deg = $&pm_d"
.endc
.end
