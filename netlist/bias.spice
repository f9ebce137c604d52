* bias: PTAT input, DAC references, f and q current paths, fixed and trim-only biases, vcm. First cut.
* All currents derive from the bench's PTAT current at ibias (no self-biased loop: no start-up circuit).
* Every mirror is a self-cascode pair (lower device long, upper device with about 16x its W/L, same
* gate): in the kit's PSP lv models a single long device at these densities moves about 20 % from
* VDS 0.26 V to 0.83 V; the pair keeps every lower device at the same VDS (about 0.1 V) and is the
* output cascode. Ratios are finger counts of one finger per family, fractions by finger length.
.subckt bias ibias ten gin_off gin_q if_ref if_in iq_ref iq_in ig1 ig2 ig3 ig4 it1 it2 iin iq1 iq2
+ ibo1 ibo2 ibo3 ibo4 ibo5 ibuf icp1 icp2 ica1 ica2 ipd1 ipd2 vcm vdd vss
* --- PTAT input: 1.00 uA (27 C) into an NMOS self-cascode diode, copied 1:1 into the PMOS master
XMNIBB m_IB ibias vss vss sg13_lv_nmos w=4u l=8u ng=4 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 ; ibias diode, 4 fingers 1u/8u (0.25 uA each); NMOS upper fingers 8u/4u: a short upper device lets the copy drift 8 %
XMNIBT ibias ibias m_IB vss sg13_lv_nmos w=32u l=4u ng=4 as=10.88e-12 ad=10.88e-12 ps=64.68e-6 pd=64.68e-6 ; upper device of the pair
XMNICB m_IC ibias vss vss sg13_lv_nmos w=4u l=8u ng=4 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 ; 1:1 copy, pulls the PTAT current out of the PMOS master
XMNICT vbp ibias m_IC vss sg13_lv_nmos w=32u l=4u ng=4 as=10.88e-12 ad=10.88e-12 ps=64.68e-6 pd=64.68e-6 ; upper device of the pair
* PMOS PTAT family, finger A = 2u/4u (1/7 uA), finger B = 2u/5.9u (0.1 uA; length set by simulation, 1/L alone gives +3 %)
XMPMB m_M vbp vdd vdd sg13_lv_pmos w=14u l=4u ng=7 as=4.76e-12 ad=4.76e-12 ps=28.68e-6 pd=28.68e-6 ; PMOS master diode: 7 fingers A carry 1.00 uA
XMPMT vbp vbp m_M vdd sg13_lv_pmos w=56u l=1u ng=7 as=19.04e-12 ad=19.04e-12 ps=112.7e-6 pd=112.7e-6 ; upper device of the pair
* --- DAC references (2 fingers A = 0.2857 uA, target 0.287) and the f base (13 fingers A = 1.857 uA = 104 LSB of 16 LSB/2 fingers)
XMPRFB m_RF vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=2 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 ; f DAC reference, 2 fingers A
XMPRFT if_ref vbp m_RF vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44e-12 ad=5.44e-12 ps=32.68e-6 pd=32.68e-6 ; upper device of the pair
XMPRQB m_RQ vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=2 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 ; q DAC reference, 2 fingers A
XMPRQT iq_ref vbp m_RQ vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44e-12 ad=5.44e-12 ps=32.68e-6 pd=32.68e-6 ; upper device of the pair
XMPBASEB m_BASE vbp vdd vdd sg13_lv_pmos w=26u l=4u ng=13 as=8.84e-12 ad=8.84e-12 ps=52.68e-6 pd=52.68e-6 ; base of I_F: 13 fingers A = 6.5 x iref = 104 LSB
XMPBASET if_in vbp m_BASE vdd sg13_lv_pmos w=104u l=1u ng=13 as=35.36e-12 ad=35.36e-12 ps=208.7e-6 pd=208.7e-6 ; upper device of the pair
* --- fixed PTAT outputs (fingers B): ibo1..5 0.30 uA (3 fingers), ibuf, icp1 1.00 uA (10 fingers)
XMPBO1B m_BO1 vbp vdd vdd sg13_lv_pmos w=6u l=5.9u ng=3 as=2.04e-12 ad=2.04e-12 ps=12.68e-6 pd=12.68e-6 ; output branch bias 0.30 uA, 3 fingers B
XMPBO1T ibo1 vbp m_BO1 vdd sg13_lv_pmos w=24u l=1.47u ng=3 as=8.16e-12 ad=8.16e-12 ps=48.68e-6 pd=48.68e-6 ; upper device of the pair
XMPBO2B m_BO2 vbp vdd vdd sg13_lv_pmos w=6u l=5.9u ng=3 as=2.04e-12 ad=2.04e-12 ps=12.68e-6 pd=12.68e-6
XMPBO2T ibo2 vbp m_BO2 vdd sg13_lv_pmos w=24u l=1.47u ng=3 as=8.16e-12 ad=8.16e-12 ps=48.68e-6 pd=48.68e-6
XMPBO3B m_BO3 vbp vdd vdd sg13_lv_pmos w=6u l=5.9u ng=3 as=2.04e-12 ad=2.04e-12 ps=12.68e-6 pd=12.68e-6
XMPBO3T ibo3 vbp m_BO3 vdd sg13_lv_pmos w=24u l=1.47u ng=3 as=8.16e-12 ad=8.16e-12 ps=48.68e-6 pd=48.68e-6
XMPBO4B m_BO4 vbp vdd vdd sg13_lv_pmos w=6u l=5.9u ng=3 as=2.04e-12 ad=2.04e-12 ps=12.68e-6 pd=12.68e-6
XMPBO4T ibo4 vbp m_BO4 vdd sg13_lv_pmos w=24u l=1.47u ng=3 as=8.16e-12 ad=8.16e-12 ps=48.68e-6 pd=48.68e-6
XMPBO5B m_BO5 vbp vdd vdd sg13_lv_pmos w=6u l=5.9u ng=3 as=2.04e-12 ad=2.04e-12 ps=12.68e-6 pd=12.68e-6
XMPBO5T ibo5 vbp m_BO5 vdd sg13_lv_pmos w=24u l=1.47u ng=3 as=8.16e-12 ad=8.16e-12 ps=48.68e-6 pd=48.68e-6
XMPBUFB m_BUF vbp vdd vdd sg13_lv_pmos w=20u l=5.9u ng=10 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6 ; obuf bias 1.00 uA, 10 fingers B
XMPBUFT ibuf vbp m_BUF vdd sg13_lv_pmos w=80u l=1.47u ng=10 as=27.2e-12 ad=27.2e-12 ps=160.7e-6 pd=160.7e-6 ; upper device of the pair
XMPCP1B m_CP1 vbp vdd vdd sg13_lv_pmos w=20u l=5.9u ng=10 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6 ; comparator bias 1.00 uA
XMPCP1T icp1 vbp m_CP1 vdd sg13_lv_pmos w=80u l=1.47u ng=10 as=27.2e-12 ad=27.2e-12 ps=160.7e-6 pd=160.7e-6 ; upper device of the pair
* --- trim-only outputs: a PMOS switch (gate tenb: on while ten = 1) between the pair and the pin
Xinv_ten tenb ten vdd vss sg13g2_inv_1 ; tenb = NOT ten
XMPICP2B m_ICP2 vbp vdd vdd sg13_lv_pmos w=20u l=5.9u ng=10 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6 ; trim-only bias 1.00 uA, 10 fingers B
XMPICP2T sw_icp2 vbp m_ICP2 vdd sg13_lv_pmos w=80u l=1.47u ng=10 as=27.2e-12 ad=27.2e-12 ps=160.7e-6 pd=160.7e-6 ; upper device of the pair
XMSICP2 icp2 tenb sw_icp2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; series switch, off (VSG about 0) while ten = 0; 2u/0.5u drops < 5 mV at 1 uA
XMPICA1B m_ICA1 vbp vdd vdd sg13_lv_pmos w=20u l=5.9u ng=10 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6
XMPICA1T sw_ica1 vbp m_ICA1 vdd sg13_lv_pmos w=80u l=1.47u ng=10 as=27.2e-12 ad=27.2e-12 ps=160.7e-6 pd=160.7e-6
XMSICA1 ica1 tenb sw_ica1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XMPICA2B m_ICA2 vbp vdd vdd sg13_lv_pmos w=20u l=5.9u ng=10 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6
XMPICA2T sw_ica2 vbp m_ICA2 vdd sg13_lv_pmos w=80u l=1.47u ng=10 as=27.2e-12 ad=27.2e-12 ps=160.7e-6 pd=160.7e-6
XMSICA2 ica2 tenb sw_ica2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XMPIPD1B m_IPD1 vbp vdd vdd sg13_lv_pmos w=20u l=5.9u ng=10 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6
XMPIPD1T sw_ipd1 vbp m_IPD1 vdd sg13_lv_pmos w=80u l=1.47u ng=10 as=27.2e-12 ad=27.2e-12 ps=160.7e-6 pd=160.7e-6
XMSIPD1 ipd1 tenb sw_ipd1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XMPIPD2B m_IPD2 vbp vdd vdd sg13_lv_pmos w=20u l=5.9u ng=10 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6
XMPIPD2T sw_ipd2 vbp m_IPD2 vdd sg13_lv_pmos w=80u l=1.47u ng=10 as=27.2e-12 ad=27.2e-12 ps=160.7e-6 pd=160.7e-6
XMSIPD2 ipd2 tenb sw_ipd2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
* --- vcm: 1.50 uA PTAT into a long NMOS diode (5 fingers 0.5u/40u, strong inversion): the rise of
*     VT at cold/slow is met by the PTAT current falling; no resistor; feeds gates, and through the
*     1 kOhm sources the input pins and their AC-coupling MIMs. 600 fF MIM.
*     Second cut: 0.30 uA into one finger left vcm a 0.7 MOhm source; at ff_hot the pins' coupling
*     MIMs drew 7 nA from it while the off detectors' inputs drifted after power-up, so vcm sat
*     5 mV low until 64 us (startup row 65 us). Five times the current at the same density keeps
*     the same VGS and cuts the source resistance five times.
XMPVCMB m_VCM vbp vdd vdd sg13_lv_pmos w=30u l=5.9u ng=15 as=10.2e-12 ad=10.2e-12 ps=60.68e-6 pd=60.68e-6 ; vcm current 1.50 uA, 15 fingers B
XMPVCMT vcm vbp m_VCM vdd sg13_lv_pmos w=120u l=1.47u ng=15 as=40.8e-12 ad=40.8e-12 ps=240.7e-6 pd=240.7e-6 ; upper device of the pair
XMNVCM vcm vcm vss vss sg13_lv_nmos w=2.5u l=40u ng=5 as=0.85e-12 ad=0.85e-12 ps=5.68e-6 pd=5.68e-6 ; vcm diode, 5 fingers 0.5u/40u at 0.30 uA each: VGS about 0.556 V tt, +/- 25 mV over corners
XCVCM vcm vss cap_cmim w=20u l=20u ; about 600 fF: with about 0.8 pF of diode and sense gates, vcm source 1/gm about 0.15 MOhm -> 0.2 us
* --- f path: I_F = base + f DAC into an NMOS diode at if_in (8 fingers 2u/8u), 2 fingers copy I_F/4 to the PMOS I_F master
XMNIFB m_IF if_in vss vss sg13_lv_nmos w=16u l=8u ng=8 as=5.44e-12 ad=5.44e-12 ps=32.68e-6 pd=32.68e-6 ; I_F diode 1.86 ... 3.0 uA, 8 fingers 2u/8u, upper 16u/4u
XMNIFT if_in if_in m_IF vss sg13_lv_nmos w=128u l=4u ng=8 as=43.52e-12 ad=43.52e-12 ps=256.7e-6 pd=256.7e-6 ; upper device of the pair
XMNIFCB m_IFC if_in vss vss sg13_lv_nmos w=4u l=8u ng=2 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 ; I_F/4 copy, 2 fingers
XMNIFCT vbf if_in m_IFC vss sg13_lv_nmos w=32u l=4u ng=2 as=10.88e-12 ad=10.88e-12 ps=64.68e-6 pd=64.68e-6 ; upper device of the pair
* PMOS I_F family: finger 2.5u/8u at I_F/16 (upper 5u/1u); master 4 fingers = I_F/4
XMPFB m_F vbf vdd vdd sg13_lv_pmos w=10u l=8u ng=4 as=3.4e-12 ad=3.4e-12 ps=20.68e-6 pd=20.68e-6 ; PMOS I_F master, 4 fingers
XMPFT vbf vbf m_F vdd sg13_lv_pmos w=20u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6 ; upper device of the pair
* gyrator tails ig1..4 = I_F, 16 fingers: lower 40u x 8u = 320 um2, sigma(VT) = 2.2 mV.um/17.9 um =
* 0.12 mV, gm/I about 15/V -> 0.19 % per tail, 0.27 % between two tails (target 0.5 %)
XMPG1B m_G1 vbf vdd vdd sg13_lv_pmos w=40u l=8u ng=16 as=13.6e-12 ad=13.6e-12 ps=80.68e-6 pd=80.68e-6 ; gyrator tail I_F, 16 fingers
XMPG1T ig1 vbf m_G1 vdd sg13_lv_pmos w=80u l=1u ng=16 as=27.2e-12 ad=27.2e-12 ps=160.7e-6 pd=160.7e-6 ; upper device of the pair
XMPG2B m_G2 vbf vdd vdd sg13_lv_pmos w=40u l=8u ng=16 as=13.6e-12 ad=13.6e-12 ps=80.68e-6 pd=80.68e-6
XMPG2T ig2 vbf m_G2 vdd sg13_lv_pmos w=80u l=1u ng=16 as=27.2e-12 ad=27.2e-12 ps=160.7e-6 pd=160.7e-6
XMPG3B m_G3 vbf vdd vdd sg13_lv_pmos w=40u l=8u ng=16 as=13.6e-12 ad=13.6e-12 ps=80.68e-6 pd=80.68e-6
XMPG3T ig3 vbf m_G3 vdd sg13_lv_pmos w=80u l=1u ng=16 as=27.2e-12 ad=27.2e-12 ps=160.7e-6 pd=160.7e-6
XMPG4B m_G4 vbf vdd vdd sg13_lv_pmos w=40u l=8u ng=16 as=13.6e-12 ad=13.6e-12 ps=80.68e-6 pd=80.68e-6
XMPG4T ig4 vbf m_G4 vdd sg13_lv_pmos w=80u l=1u ng=16 as=27.2e-12 ad=27.2e-12 ps=160.7e-6 pd=160.7e-6
* terminations it1, it2 = I_F/16: one finger each
XMPT1B m_T1 vbf vdd vdd sg13_lv_pmos w=2.5u l=8u ng=1 as=0.85e-12 ad=0.85e-12 ps=5.68e-6 pd=5.68e-6 ; termination tail I_F/16, 1 finger
XMPT1T it1 vbf m_T1 vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.68e-6 pd=10.68e-6 ; upper device of the pair
XMPT2B m_T2 vbf vdd vdd sg13_lv_pmos w=2.5u l=8u ng=1 as=0.85e-12 ad=0.85e-12 ps=5.68e-6 pd=5.68e-6
XMPT2T it2 vbf m_T2 vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.68e-6 pd=10.68e-6
* gm_in tail iin = 9/64 I_F = 2.25 fingers, two legs: A = 1/4 of iin (1 finger, L = 8u/0.5625),
* B = 3/4 of iin (2 fingers, L = 8u x 2/1.6875). A on unless gin_off; B on unless gin_off or gin_q.
Xnor_g gq_n gin_off gin_q vdd vss sg13g2_nor2_1 ; NOR(gin_off, gin_q)
Xinv_g gq gq_n vdd vss sg13g2_inv_1 ; leg B switch gate = gin_off OR gin_q
XMPINAB m_INA vbf vdd vdd sg13_lv_pmos w=2.5u l=14.22u ng=1 as=0.85e-12 ad=0.85e-12 ps=5.68e-6 pd=5.68e-6 ; iin leg A: 9/256 I_F, finger length 14.22u
XMPINAT sw_ina vbf m_INA vdd sg13_lv_pmos w=5u l=1.78u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.68e-6 pd=10.68e-6 ; upper device of the pair
XMSINA iin gin_off sw_ina vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; leg A switch: off while gin_off = 1
XMPINBB m_INB vbf vdd vdd sg13_lv_pmos w=5u l=9.48u ng=2 as=1.7e-12 ad=1.7e-12 ps=10.68e-6 pd=10.68e-6 ; iin leg B: 27/256 I_F, 2 fingers of length 9.48u
XMPINBT sw_inb vbf m_INB vdd sg13_lv_pmos w=10u l=1.19u ng=2 as=3.4e-12 ad=3.4e-12 ps=20.68e-6 pd=20.68e-6 ; upper device of the pair
XMSINB iin gq sw_inb vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; leg B switch: off while gin_off or gin_q
* --- q path: q DAC (0 ... 1.136 uA) into an NMOS diode of 7 fingers 1u/8u; one finger
*     copies 1/7 = 0.143x (2.56 nA per 17.9 nA LSB) into the PMOS q master; iq1, iq2 1:1 with the master
XMNIQB m_IQ iq_in vss vss sg13_lv_nmos w=7u l=8u ng=7 as=2.38e-12 ad=2.38e-12 ps=14.68e-6 pd=14.68e-6 ; q DAC diode, 7 fingers 1u/8u, upper 8u/4u
XMNIQT iq_in iq_in m_IQ vss sg13_lv_nmos w=56u l=4u ng=7 as=19.04e-12 ad=19.04e-12 ps=112.7e-6 pd=112.7e-6 ; upper device of the pair
XMNIQCB m_IQC iq_in vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; 1/7 copy (0.143x): 1 finger: I_Q = 0 ... 0.162 uA
XMNIQCT vbq iq_in m_IQC vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6 ; upper device of the pair
XMPQB m_Q vbq vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; PMOS q master, 1u/8u (weak inversion at 0.17 uA)
XMPQT vbq vbq m_Q vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; upper device of the pair
XMPQO1B m_QO1 vbq vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 ; gQ tail I_Q, same finger as the q master
XMPQO1T iq1 vbq m_QO1 vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 ; upper device of the pair
XMPQO2B m_QO2 vbq vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMPQO2T iq2 vbq m_QO2 vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
* --- estimated wire loads (schematic only)
Cw_vbp vbp vss 20f ; estimate: route length of vbp
Cw_vbf vbf vss 15f ; estimate: route length of vbf
Cw_vbq vbq vss 5f ; estimate: route length of vbq
Cw_if_in if_in vss 5f ; estimate: route length of if_in
Cw_iq_in iq_in vss 5f ; estimate: route length of iq_in
Cw_ibias ibias vss 3f ; estimate: route length of ibias
Cw_tenb tenb vss 2f ; estimate: route length of tenb
Cw_gq gq vss 2f ; estimate: route length of gq
Cw_gq_n gq_n vss 1f ; estimate: route length of gq_n
Cw_vcm vcm vss 10f ; estimate: route length of vcm
.ends bias
