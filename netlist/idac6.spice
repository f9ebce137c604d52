* idac6: 6-bit current DAC plus half LSB, PMOS unit sources, first cut.
* iout = (code + half/2) * iref/16, code = b5..b0 (b5 MSB). iref (0.287 uA, PTAT) flows into
* iref (NMOS diode); iout is sourced into an NMOS diode in bias (compliance 0.15 ... vdd-0.35 V).
* 3 MSBs: thermometer of 7 segments x 8 units, decoded with sg13g2 standard cells;
* b2..b0: binary 4-2-1 units; half: two units in series (same gate) = 1/2 unit.
* Each segment is one device of unit fingers (1.5u/12u each) with its own series PMOS switch of
* as many fingers (gate low = on), so every conducting finger sees the same current density in
* its switch and the same drain voltage (no code-dependent VDS error). A segment is one device
* of 8 (4, 2, 1) fingers, not repeated units: its mismatch draw then scales with its area, as
* that of 8 matched units does, and the simulation carries 11 sources instead of 81.
* Unit W/L = 1.5u/12u at 17.9 nA: Pelgrom sigma(VT) = 2.2 mV.um/sqrt(18 um2) = 0.52 mV, gm/I about 15/V
* -> 0.8 %; dW 4 nm/1.5 um = 0.27 %; beta 0.08 %: about 0.85 % per unit (target about 1 %).
.subckt idac6 b5 b4 b3 b2 b1 b0 half iref iout vdd vss
* --- reference: iref into an NMOS diode, mirrored 1:1 into a 16-unit PMOS diode (unit = iref/16)
* NMOS reference is a self-cascode pair in both branches: the 1:1 copy would otherwise be 19 % high
* from the drain-voltage difference (0.26 V vs 0.83 V) on a plain L = 8u pair (PSP weak-inversion output conductance).
XMNRB xr iref vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; iref diode, lower device; long L for 1:1 accuracy
XMNRT iref iref xr vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44e-12 ad=5.44e-12 ps=32.68e-6 pd=32.68e-6 ; upper device, W/L 16x the lower one and long: lower device saturated (xr about 0.13 V), copy within 1 % from 0.2 to 1.2 V
XMNMB xm iref vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; 1:1 copy of iref, lower device
XMNMT vgp iref xm vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44e-12 ad=5.44e-12 ps=32.68e-6 pd=32.68e-6 ; cascode of the copy (self-cascode), pulls iref out of the PMOS master
XMPM vgp vgp vdd vdd sg13_lv_pmos w=24u l=12.0u ng=16 as=5.01p ad=4.56p ps=33.68u pd=30.08u ; master diode: 16 unit fingers of 1.5u/12u carry iref
* --- decode (active-low switch drives): sK = NOT(b5b4b3 >= K); binary and half inverted
Xd1 s1 b5 b4 b3 vdd vss sg13g2_nor3_1 ; >=1: b5|b4|b3
Xd2 s2 b5 b4 vdd vss sg13g2_nor2_1 ; >=2: b5|b4
Xd3 s3 b4 b3 b5 vdd vss sg13g2_a21oi_1 ; >=3: b5|(b4&b3)
Xd4 s4 b5 vdd vss sg13g2_inv_1 ; >=4: b5
Xd5 s5 b4 b3 b5 vdd vss sg13g2_o21ai_1 ; >=5: b5&(b4|b3)
Xd6 s6 b5 b4 vdd vss sg13g2_nand2_1 ; >=6: b5&b4
Xd7 s7 b5 b4 b3 vdd vss sg13g2_nand3_1 ; >=7: b5&b4&b3
Xd8 sb2 b2 vdd vss sg13g2_inv_1
Xd9 sb1 b1 vdd vss sg13g2_inv_1
Xd10 sb0 b0 vdd vss sg13g2_inv_1
Xd11 sh half vdd vss sg13g2_inv_1
* --- thermometer segment t1: 8 unit fingers
XMU_t1 d_t1 vgp vdd vdd sg13_lv_pmos w=12u l=12.0u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u ; 8 unit fingers, as the master's
XMS_t1 iout s1 d_t1 vdd sg13_lv_pmos w=4u l=2.0u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u ; switch, one 0.5u/2u finger a unit: on at gate 0; L = 2u keeps off-leakage at pA
* --- thermometer segment t2: 8 unit fingers
XMU_t2 d_t2 vgp vdd vdd sg13_lv_pmos w=12u l=12.0u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u ; 8 unit fingers, as the master's
XMS_t2 iout s2 d_t2 vdd sg13_lv_pmos w=4u l=2.0u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u ; switch, one 0.5u/2u finger a unit: on at gate 0; L = 2u keeps off-leakage at pA
* --- thermometer segment t3: 8 unit fingers
XMU_t3 d_t3 vgp vdd vdd sg13_lv_pmos w=12u l=12.0u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u ; 8 unit fingers, as the master's
XMS_t3 iout s3 d_t3 vdd sg13_lv_pmos w=4u l=2.0u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u ; switch, one 0.5u/2u finger a unit: on at gate 0; L = 2u keeps off-leakage at pA
* --- thermometer segment t4: 8 unit fingers
XMU_t4 d_t4 vgp vdd vdd sg13_lv_pmos w=12u l=12.0u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u ; 8 unit fingers, as the master's
XMS_t4 iout s4 d_t4 vdd sg13_lv_pmos w=4u l=2.0u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u ; switch, one 0.5u/2u finger a unit: on at gate 0; L = 2u keeps off-leakage at pA
* --- thermometer segment t5: 8 unit fingers
XMU_t5 d_t5 vgp vdd vdd sg13_lv_pmos w=12u l=12.0u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u ; 8 unit fingers, as the master's
XMS_t5 iout s5 d_t5 vdd sg13_lv_pmos w=4u l=2.0u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u ; switch, one 0.5u/2u finger a unit: on at gate 0; L = 2u keeps off-leakage at pA
* --- thermometer segment t6: 8 unit fingers
XMU_t6 d_t6 vgp vdd vdd sg13_lv_pmos w=12u l=12.0u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u ; 8 unit fingers, as the master's
XMS_t6 iout s6 d_t6 vdd sg13_lv_pmos w=4u l=2.0u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u ; switch, one 0.5u/2u finger a unit: on at gate 0; L = 2u keeps off-leakage at pA
* --- thermometer segment t7: 8 unit fingers
XMU_t7 d_t7 vgp vdd vdd sg13_lv_pmos w=12u l=12.0u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u ; 8 unit fingers, as the master's
XMS_t7 iout s7 d_t7 vdd sg13_lv_pmos w=4u l=2.0u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u ; switch, one 0.5u/2u finger a unit: on at gate 0; L = 2u keeps off-leakage at pA
* --- binary b2: 4 unit finger(s)
XMU_b2 d_b2 vgp vdd vdd sg13_lv_pmos w=6u l=12.0u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u ; 4 unit finger(s)
XMS_b2 iout sb2 d_b2 vdd sg13_lv_pmos w=2u l=2.0u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u ; switch, as the unit's
* --- binary b1: 2 unit finger(s)
XMU_b1 d_b1 vgp vdd vdd sg13_lv_pmos w=3u l=12.0u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; 2 unit finger(s)
XMS_b1 iout sb1 d_b1 vdd sg13_lv_pmos w=1u l=2.0u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u ; switch, as the unit's
* --- binary b0: 1 unit finger(s)
XMU_b0 d_b0 vgp vdd vdd sg13_lv_pmos w=1.5u l=12.0u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1 unit finger(s)
XMS_b0 iout sb0 d_b0 vdd sg13_lv_pmos w=0.5u l=2.0u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch, as the unit's
* --- half: two units in series behave as one unit of twice the length (1/2 LSB)
XMUH0 dh0 vgp vdd vdd sg13_lv_pmos w=1.5u l=12.0u ng=1 as=0.51e-12 ad=0.51e-12 ps=3.68e-6 pd=3.68e-6 ; upper half of the half unit
XMUH1 dh1 vgp dh0 vdd sg13_lv_pmos w=1.5u l=12.0u ng=1 as=0.51e-12 ad=0.51e-12 ps=3.68e-6 pd=3.68e-6 ; lower half of the half unit
XMSH iout sh dh1 vdd sg13_lv_pmos w=0.5u l=2.0u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 ; half-unit switch
* --- estimated wire loads (schematic only)
Cw_vgp vgp vss 20f ; estimate: gate bus over the array of 81 unit fingers
Cw_iout iout vss 15f ; estimate: output bus over the array
Cw_iref iref vss 3f ; estimate
Cw_xr xr vss 1f ; estimate
Cw_xm xm vss 1f ; estimate
.ends idac6
