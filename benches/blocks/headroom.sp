* headroom: saturation margin of every device of ota_gyr, ota_term and obuf (doc/headroom.md).
* margin = VDS - max(VDSsat, 4 UT): VDS and VDSsat are the PSP model's operating-point values
* vds and vdss (the model instance inside the kit's subcircuit, @n.X.xmn_d.nsg13_lv_nmos[vds]);
* 4 UT is the weak-inversion limit at the corner's temperature. Limit: 60 mV (shared plan,
* section 2). One .op, outputs at vcm + 25 mV (outp) and vcm - 25 mV (outn), vcm = 0.55 V:
* - ota_gyr (tail 2.40 uA PTAT, and 1.25 x for f code 63), inputs at vcm: a floating 50 mV
*   source across the outputs; the cell's own CMFB holds their common mode (cmo tied to cmi).
* - ota_term (tails 0.15 and 0.45 uA, ibo 0.30 uA, PTAT), inputs at vcm: a floating 50 mV source
*   across the outputs; the common mode is held as in the filter, by an ota_gyr driving the same
*   node (tail 2.40 uA, inputs at vcm), since ota_term has no CMFB of its own.
* - obuf (ib 1.00 uA PTAT), feedback inputs tied to its outputs and cmo to cmi as in
*   netlist/filter.spice, inputs at vcm +/- 25 mV: the closed loop puts the outputs there.
* Output, per device: a line `# CELL DEVICE [diode|capacitor]`, then vds_mv, vdss_mv and
* margin_mv; per cell `# CELL worst DEVICE` and worst_margin_mv over the judged devices
* (diode-connected devices, the source-on-drain neutralisers and the lower devices of the
* self-cascode units, whose VDS the unit sets by design, are printed, not judged).
* Run it with the schematic's device names (else signoff renumbers the devices and the @ names
* fail): signoff sim benches/blocks/blocks.toml headroom --corner ss_cold --schematic
* (make headroom runs ss_cold and ff_hot and writes doc/headroom.md).
* Models, temperature and {vdd} come from the sign-off header.
.include netlist/ota_gyr.spice
.include netlist/ota_term.spice
.include netlist/obuf.spice
.param vcmv=0.55 dv=0.025 ig=2.4u ibo=0.30u ibuf=1.0u
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcmv}
Vbp bp 0 {vcmv+dv}
Vbn bn 0 {vcmv-dv}
* absolute temperature, for 4 UT
Btk tk 0 V = 273.15 + temper
* ota_gyr, nominal tail
Bg0 vdd ig0 I = {ig}*(273.15+temper)/300.15
Xota_gyr vcm vcm g0p g0n ig0 vcm cg0 cg0 vdd 0 ota_gyr
Vd0 g0p g0n {2*dv}
* ota_gyr, f code 63 tail
Bg6 vdd ig6 I = {1.25*ig}*(273.15+temper)/300.15
Xota_gyr_f63 vcm vcm g6p g6n ig6 vcm cg6 cg6 vdd 0 ota_gyr
Vd6 g6p g6n {2*dv}
* ota_term, 0.15 uA tail, with the ota_gyr that holds its node's common mode
Bt1 vdd it1 I = {0.15u}*(273.15+temper)/300.15
Bo1 vdd io1 I = {ibo}*(273.15+temper)/300.15
Xota_term_t015 vcm vcm t1p t1n it1 io1 vcm vdd 0 ota_term
Bh1 vdd ih1 I = {ig}*(273.15+temper)/300.15
Xh1 vcm vcm t1p t1n ih1 vcm ch1 ch1 vdd 0 ota_gyr
Vd1 t1p t1n {2*dv}
* ota_term, 0.45 uA tail, the same
Bt4 vdd it4 I = {0.45u}*(273.15+temper)/300.15
Bo4 vdd io4 I = {ibo}*(273.15+temper)/300.15
Xota_term_t045 vcm vcm t4p t4n it4 io4 vcm vdd 0 ota_term
Bh4 vdd ih4 I = {ig}*(273.15+temper)/300.15
Xh4 vcm vcm t4p t4n ih4 vcm ch4 ch4 vdd 0 ota_gyr
Vd4 t4p t4n {2*dv}
* obuf, loop closed as in the filter
Bb vdd ibb I = {ibuf}*(273.15+temper)/300.15
Xobuf bp bn bop bon bop bon ibb vcm cb cb vdd 0 obuf
.control
op
let ut4 = 4*8.617333e-5*v(tk)
echo "# 4 UT = $&ut4 V"
let vo = v(g0p)
let vo2 = v(g0n)
echo "# ota_gyr outputs $&vo $&vo2 V"
let vo = v(g6p)
let vo2 = v(g6n)
echo "# ota_gyr_f63 outputs $&vo $&vo2 V"
let vo = v(t1p)
let vo2 = v(t1n)
echo "# ota_term_t015 outputs $&vo $&vo2 V"
let vo = v(t4p)
let vo2 = v(t4n)
echo "# ota_term_t045 outputs $&vo $&vo2 V"
let vo = v(bop)
let vo2 = v(bon)
echo "# obuf outputs $&vo $&vo2 V"
* per cell: the judged devices (worst_margin_mv is over these), then the diode-connected ones
* and the neutralisers (printed, not judged). The third letter of a name picks the kit device
* (n: sg13_lv_nmos, p: sg13_lv_pmos) and with it the PSP instance inside it.
foreach c ota_gyr ota_gyr_f63
  let worst = 1e6
  set wdev = none
  foreach d xmn_t xmn_pp xmn_pn xmn_bp xmn_bn xmn_kp xmn_kn xmp_kp xmp_kn xmp_tp xmp_tn xmn_pb xmp_nb xmn_ctp xmn_ctn xmn_s1 xmn_s2 xmn_s3 xmn_s4 xmn_cf xmp_cm xmp_cmk
    strslice k $d 2 1
    let vds = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vds]*1000
    let vdss = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vdss]*1000
    let m = vds - max(vdss, ut4*1000)
    echo "# $c $d"
    echo "vds_mv = $&vds"
    echo "vdss_mv = $&vdss"
    echo "margin_mv = $&m"
    if m < worst
      let worst = m
      set wdev = $d
    end
  end
  foreach d xmn_d xmp_pb xmn_na xmn_nb xmp_cx
    strslice k $d 2 1
    let vds = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vds]*1000
    let vdss = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vdss]*1000
    let m = vds - max(vdss, ut4*1000)
    echo "# $c $d diode"
    echo "vds_mv = $&vds"
    echo "vdss_mv = $&vdss"
    echo "margin_mv = $&m"
  end
  foreach d xmn_dl xmn_tl xmn_bpl xmn_bnl xmn_pbl xmn_ctpl xmn_ctnl xmn_cfl
    strslice k $d 2 1
    let vds = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vds]*1000
    let vdss = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vdss]*1000
    let m = vds - max(vdss, ut4*1000)
    echo "# $c $d lower"
    echo "vds_mv = $&vds"
    echo "vdss_mv = $&vdss"
    echo "margin_mv = $&m"
  end
  echo "# $c worst $wdev"
  echo "worst_margin_mv = $&worst"
end
foreach c ota_term_t015 ota_term_t045
  let worst = 1e6
  set wdev = none
  foreach d xmn_t xmn_pp xmn_pn xmn_bp xmn_bn xmn_kp xmn_kn xmp_kp xmp_kn xmp_tp xmp_tn xmn_r1 xmn_rp xmn_r2 xmn_rk xmp_rk xmp_r xmn_pb xmp_nb
    strslice k $d 2 1
    let vds = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vds]*1000
    let vdss = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vdss]*1000
    let m = vds - max(vdss, ut4*1000)
    echo "# $c $d"
    echo "vds_mv = $&vds"
    echo "vdss_mv = $&vdss"
    echo "margin_mv = $&m"
    if m < worst
      let worst = m
      set wdev = $d
    end
  end
  foreach d xmn_d xmn_o xmp_pb xmn_na xmn_nb
    strslice k $d 2 1
    let vds = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vds]*1000
    let vdss = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vdss]*1000
    let m = vds - max(vdss, ut4*1000)
    echo "# $c $d diode"
    echo "vds_mv = $&vds"
    echo "vdss_mv = $&vdss"
    echo "margin_mv = $&m"
  end
  foreach d xmn_dl xmn_tl xmn_r1l
    strslice k $d 2 1
    let vds = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vds]*1000
    let vdss = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vdss]*1000
    let m = vds - max(vdss, ut4*1000)
    echo "# $c $d lower"
    echo "vds_mv = $&vds"
    echo "vdss_mv = $&vdss"
    echo "margin_mv = $&m"
  end
  foreach d xmn_np xmn_nn
    strslice k $d 2 1
    let vds = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vds]*1000
    let vdss = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vdss]*1000
    let m = vds - max(vdss, ut4*1000)
    echo "# $c $d capacitor"
    echo "vds_mv = $&vds"
    echo "vdss_mv = $&vdss"
    echo "margin_mv = $&m"
  end
  echo "# $c worst $wdev"
  echo "worst_margin_mv = $&worst"
end
foreach c obuf
  let worst = 1e6
  set wdev = none
  foreach d xmn_ti xmn_tf xmn_ip xmn_in xmn_fp xmn_fn xmn_bp xmn_bn xmn_kp xmn_kn xmp_kp xmp_kn xmp_tp xmp_tn xmp_cp xmp_cn xmn_r xmn_rk xmp_rk xmp_r xmn_pb xmp_nb xmn_ctp xmn_ctn xmn_s1 xmn_s2 xmn_s3 xmn_s4
    strslice k $d 2 1
    let vds = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vds]*1000
    let vdss = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vdss]*1000
    let m = vds - max(vdss, ut4*1000)
    echo "# $c $d"
    echo "vds_mv = $&vds"
    echo "vdss_mv = $&vdss"
    echo "margin_mv = $&m"
    if m < worst
      let worst = m
      set wdev = $d
    end
  end
  foreach d xmn_d xmp_pb xmn_na xmn_nb xmp_cm xmp_cx
    strslice k $d 2 1
    let vds = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vds]*1000
    let vdss = @n.x{$c}.{$d}.nsg13_lv_{$k}mos[vdss]*1000
    let m = vds - max(vdss, ut4*1000)
    echo "# $c $d diode"
    echo "vds_mv = $&vds"
    echo "vdss_mv = $&vdss"
    echo "margin_mv = $&m"
  end
  echo "# $c worst $wdev"
  echo "worst_margin_mv = $&worst"
end
.endc
.end
