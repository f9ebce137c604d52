* cantrim_core: the whole analog macro of Cantrim. The filter, its bias and the two trim DACs,
* the phase comparator on A1, and the amplitude path of the Q search: AC coupling of the input
* and output pins, the swap switches (asw), two peak detectors and their comparator.
* Logic inputs (codes and modes) are CMOS levels from the controller; complements are made here
* with the kit's inverters.
.subckt cantrim_core vdd vss ibias inp inn outp outn vcm
+ fc5 fc4 fc3 fc2 fc1 fc0 fh qc5 qc4 qc3 qc2 qc1 qc0
+ iso gin_off gin_q az phen swa swb pdrst ten cmp_ph cmp_am
* ---- bias and trim DACs
Xbias ibias ten gin_off gin_q if_ref if_in iq_ref iq_in ig1 ig2 ig3 ig4 it1 it2 iin iq1 iq2
+ ibo1 ibo2 ibo3 ibo4 ibo5 ibuf icp1 icp2 ica1 ica2 ipd1 ipd2 vcm vdd vss bias
Xdacf fc5 fc4 fc3 fc2 fc1 fc0 fh if_ref if_in vdd vss idac6
* the Q DAC has no half bit: tied low
Xdacq qc5 qc4 qc3 qc2 qc1 qc0 vss iq_ref iq_in vdd vss idac6
* ---- filter
* each filter node's CMFB tied: amplifier output to the gates it drives (one net a node)
Xflt inp inn outp outn a1p a1n iso isob ig1 ig2 ig3 ig4 it1 it2 iin iq1 iq2
+ ibo1 ibo2 ibo3 ibo4 ibo5 ibuf cma1 cma1 cmb1 cmb1 cma2 cma2 cmb2 cmb2 vcm vdd vss filter
* ---- phase comparator, DC-coupled to A1; input stage always biased (icp1), gain stages on
* icp2 and enabled by phen: from shortly before its auto-zero to the end of the frequency
* search
Xcph a1p a1n cmp_ph phen az icp1 icp2 vdd vss comp
* ---- amplitude path: AC coupling of the input and output pins, each coupled node reset to
* vcm by pdrst (fast, at warm-up) and held at vcm in every mode by a pseudo-resistor (two
* back-to-back diode-connected PMOS, over 10 GOhm near zero volts: with 1 pF the high-pass
* corner lies far below 2 MHz, so it loads nothing there and the pins see the same load in the
* trim and in use)
XCxi1 inp xip cap_cmim w=25.8u l=25.8u
XCxi2 inn xin cap_cmim w=25.8u l=25.8u
XCxo1 outp xop cap_cmim w=25.8u l=25.8u
XCxo2 outn xon cap_cmim w=25.8u l=25.8u
Xrxi1 xip vcm pdrst pdrstb vdd vss tsw
Xrxi2 xin vcm pdrst pdrstb vdd vss tsw
Xrxo1 xop vcm pdrst pdrstb vdd vss tsw
Xrxo2 xon vcm pdrst pdrstb vdd vss tsw
* pseudo-resistors vcm -> xip, xin, xop, xon: L = 4 um, the bulk on each device's own source
XMhia hia hia vcm vcm sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhib hia hia xip xip sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhna hna hna vcm vcm sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhnb hna hna xin xin sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhoa hoa hoa vcm vcm sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhob hoa hoa xop xop sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhma hma hma vcm vcm sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhmb hma hma xon xon sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* asw: swa selects detector a's input (0: input pins, 1: output pins), swb detector b's
* (0: output pins, 1: input pins). In the searches swb = swa (swa = 1 swaps them); during comp_am's
* auto-zero at the end of the ring-down both read the input pins (swa = 0, swb = 1), so comp_am
* stores its own offset with the two detectors' difference at equal, working amplitude
Xsa1 xip dap swab swa vdd vss tsw
Xsa2 xin dan swab swa vdd vss tsw
Xsa3 xop dbp swbb swb vdd vss tsw
Xsa4 xon dbn swbb swb vdd vss tsw
Xsb1 xop dap swa swab vdd vss tsw
Xsb2 xon dan swa swab vdd vss tsw
Xsb3 xip dbp swb swbb vdd vss tsw
Xsb4 xin dbn swb swbb vdd vss tsw
Xpda dap dan pda ten pdrst ipd1 vdd vss pdet
Xpdb dbp dbn pdb ten pdrst ipd2 vdd vss pdet
* comp_am: out = 1 when detector b (the output, swa = 0) reads more than detector a; auto-zeroed
* (az) at the end of the ring-down with both detectors on the input tone (rtl/ctrl.sv)
Xcam pdb pda cmp_am ten az ica1 ica2 vdd vss comp
* ---- complements for the switches (kit inverters)
Xinv1 isob iso vdd vss sg13g2_inv_1
Xinv2 swab swa vdd vss sg13g2_inv_1
Xinv4 swbb swb vdd vss sg13g2_inv_1
Xinv3 pdrstb pdrst vdd vss sg13g2_inv_1
* ---- estimated wire loads: the amplitude path runs about 200 um from the pins to the detectors
Cw_xip xip vss 6f
Cw_xin xin vss 6f
Cw_xop xop vss 6f
Cw_xon xon vss 6f
Cw_dap dap vss 4f
Cw_dan dan vss 4f
Cw_dbp dbp vss 4f
Cw_dbn dbn vss 4f
Cw_vcm vcm vss 20f
* the detector selects run about 50 um to their four switches each
Cw_swa swa vss 3f
Cw_swab swab vss 3f
Cw_swb swb vss 3f
Cw_swbb swbb vss 3f
* the comparators' bias currents run about 100 um from the bias block to each comparator
Cw_icp1 icp1 vss 5f
Cw_icp2 icp2 vss 5f
Cw_ica1 ica1 vss 5f
Cw_ica2 ica2 vss 5f
.ends cantrim_core
