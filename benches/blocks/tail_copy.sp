* tail_copy: every transconductor tail inside cantrim_core against the current that sets it.
* cantrim_core in use (iso off, gm_in full, trim blocks off) at Q code 32 and f codes 0, 32 and
* 63 (I_F from 0.78 to 1.25 x nominal), then in the frequency search (gm_in at 1/4) at f code 32.
* Each tail is read as the drain current of its self-cascode unit's upper device; I_F is the
* current of the f path's diode in the bias block (base plus f DAC) and I_Q that of the q master.
* Design ratios (netlist/bias.spice): gyrator tails = I_F, gT tails = I_F/16, gm_in = 9/64 I_F
* in use and 9/256 I_F in the search, gQ tails = I_Q. Prints, for each code, each tail over its
* design share of I_F (or I_Q): 1.000 is an exact copy. The bias block's own copies are
* benches/blocks/bias_currents.sp's; this bench shows what the transconductors make of them.
* Operating point from an 80 us transient (optran), as the trim bench's: at -40 C the storage
* nodes' pseudo-resistors carry next to nothing and Newton alone fails there.
* Run with the schematic's device names: make tails (signoff sim ... --schematic).
* Models, temperature and {vdd} come from the sign-off header.
.include netlist/filter.spice
.include netlist/cantrim_core.spice
Vdd vdd 0 {vdd}
* PTAT bias current from the bench's own supply: 1.00 uA at 27 C. Scaled by a 1 V source, which
* the transient op ramps with the supplies (a behavioural source alone is not ramped, and at -40 C
* the op then failed at ibias)
Vbench vb 0 {vdd}
Vramp ramp 0 1
Bptat vb ibias I = v(ramp)*1u*(273.15+temper)/300.15
* inputs at vcm through the bench's 1 kOhm per side; outputs loaded with 200 fF per side
Rsp inp vcm 1k
Rsn inn vcm 1k
XCl1 outp 0 cap_cmim w=11.5u l=11.5u
XCl2 outn 0 cap_cmim w=11.5u l=11.5u
* codes: fc5..fc0, fh, qc5..qc0 (Q code 32); the f code is set by alter in the run
Vfc5 fc5 0 0
Vfc4 fc4 0 0
Vfc3 fc3 0 0
Vfc2 fc2 0 0
Vfc1 fc1 0 0
Vfc0 fc0 0 0
Vfh fh 0 0
Vqc5 qc5 0 {vdd}
Vlo lo 0 0
* mode: iso gin_off gin_q az phen swa swb pdrst ten (gin_q set by alter for the search)
Vginq ginq 0 0
Viso iso 0 0
Vten ten 0 0
Xdut vdd 0 ibias inp inn outp outn vcm fc5 fc4 fc3 fc2 fc1 fc0 fh qc5 lo lo lo lo lo
+ iso lo ginq lo lo lo lo lo ten cph cam cantrim_core
.control
optran 1 1 1 50n 80u 0
* one figure line per tail: its current over its design share of I_F (or I_Q)
foreach code 0 32 63
  if $code = 0
    alter vfc5 dc = 0
    alter vfc0 dc = 0
  end
  if $code = 32
    alter vfc5 dc = $&vdd
    alter vfc0 dc = 0
  end
  if $code = 63
    alter vfc5 dc = $&vdd
    alter vfc4 dc = $&vdd
    alter vfc3 dc = $&vdd
    alter vfc2 dc = $&vdd
    alter vfc1 dc = $&vdd
    alter vfc0 dc = $&vdd
  end
  op
  let i_f = @n.xdut.xbias.xmnift.nsg13_lv_nmos[ids]
  let i_q = abs(@n.xdut.xbias.xmpqt.nsg13_lv_pmos[ids])
  let i_f_ua = i_f*1e6
  echo "# f code $code, Q code 32, in use"
  echo "i_f_ua_c$code = $&i_f_ua"
  foreach t xres1.xgyr1 xres1.xgyr2 xres2.xgyr1 xres2.xgyr2
    let r = @n.xdut.xflt.{$t}.xmn_t.nsg13_lv_nmos[ids]/i_f
    echo "# gyrator $t"
    echo "gyr_over_if_c$code = $&r"
  end
  foreach t xgt1 xgt2
    let r = @n.xdut.xflt.{$t}.xmn_t.nsg13_lv_nmos[ids]/(i_f/16)
    echo "# termination $t"
    echo "gt_over_if16_c$code = $&r"
  end
  let r = @n.xdut.xflt.xgin.xmn_t.nsg13_lv_nmos[ids]/(i_f*9/64)
  echo "gin_over_9if64_c$code = $&r"
  foreach t xres1.xgq xres2.xgq
    let r = @n.xdut.xflt.{$t}.xmn_t.nsg13_lv_nmos[ids]/i_q
    echo "# Q compensation $t"
    echo "gq_over_iq_c$code = $&r"
  end
end
* the frequency search at f code 32: gm_in at 1/4, iso on, trim biases on
alter vfc5 dc = $&vdd
alter vfc4 dc = 0
alter vfc3 dc = 0
alter vfc2 dc = 0
alter vfc1 dc = 0
alter vfc0 dc = 0
alter vginq dc = $&vdd
alter viso dc = $&vdd
alter vten dc = $&vdd
op
let i_f = @n.xdut.xbias.xmnift.nsg13_lv_nmos[ids]
echo "# f code 32, frequency search"
let r = @n.xdut.xflt.xgin.xmn_t.nsg13_lv_nmos[ids]/(i_f*9/256)
echo "gin_over_9if256_search = $&r"
foreach t xres1.xgyr1 xres1.xgyr2
  let r = @n.xdut.xflt.{$t}.xmn_t.nsg13_lv_nmos[ids]/i_f
  echo "gyr_over_if_search = $&r"
end
.endc
.end
