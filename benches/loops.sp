* loops: phase margin of the common-mode loops of ota_gyr, ota_term (0.15 uA tail and zero tail)
* and obuf, of obuf's differential feedback loop, and of one filter node shared by one ota_gyr and
* two ota_term (0.34 and 0.15 uA tails) whose three CMFB loops are broken together.
* Each loop is broken between the port pair (cmo -> cmi, or out -> fb) with 1 MH (DC closed) and
* an injection through 1 F; loop gain T = -(return)/(injected); pm_deg = 180 + phase(T) at |T| = 1.
* Loads as in the filter: 1.2 pF floating cap_cmim plus the gates of the next ota_gyr; obuf: 200 fF
* cap_cmim per side plus 20 fF estimated pin wiring. Bias currents are PTAT in the deck's temperature.
* No .lib/.temp: models, temperature and {vdd} come from the sign-off header.
.include netlist/ota_gyr.spice
.include netlist/ota_term.spice
.include netlist/obuf.spice
Vdd vdd 0 {vdd}
Vcm vcm 0 0.55
Vinj inj 0 dc 0 ac 1
Vinjp injp 0 dc 0 ac 0.5
Vinjn injn 0 dc 0 ac 0.5 180
* 1: ota_gyr CMFB
Bg1 vdd ig1 I = {2.4u*(273.15+temper)/300.15}
XG1 vcm vcm g1p g1n ig1 vcm cmo1 cmi1 vdd 0 ota_gyr
XCG1 g1p g1n cap_cmim w=28.2u l=28.2u
Lb1 cmo1 cmi1 1e6
Cb1 cmi1 inj 1
Bl1 vdd il1 I = {2.4u*(273.15+temper)/300.15}
XL1 g1p g1n ol1p ol1n il1 vcm cl1 cl1 vdd 0 ota_gyr
XCL1 ol1p ol1n cap_cmim w=28.2u l=28.2u
* 2: ota_term CMFB, tail 0.15u
Bt2 vdd it2 I = {0.15u*(273.15+temper)/300.15}
Bo2 vdd io2 I = {0.3u*(273.15+temper)/300.15}
XT2 vcm vcm t2p t2n it2 io2 vcm cmo2 cmi2 vdd 0 ota_term
XCT2 t2p t2n cap_cmim w=28.2u l=28.2u
Lb2 cmo2 cmi2 1e6
Cb2 cmi2 inj 1
Bl2 vdd il2 I = {2.4u*(273.15+temper)/300.15}
XL2 t2p t2n ol2p ol2n il2 vcm cl2 cl2 vdd 0 ota_gyr
XCL2 ol2p ol2n cap_cmim w=28.2u l=28.2u
* 3: ota_term CMFB, tail 0
Bt3 vdd it3 I = {0*(273.15+temper)/300.15}
Bo3 vdd io3 I = {0.3u*(273.15+temper)/300.15}
XT3 vcm vcm t3p t3n it3 io3 vcm cmo3 cmi3 vdd 0 ota_term
XCT3 t3p t3n cap_cmim w=28.2u l=28.2u
Lb3 cmo3 cmi3 1e6
Cb3 cmi3 inj 1
Bl3 vdd il3 I = {2.4u*(273.15+temper)/300.15}
XL3 t3p t3n ol3p ol3n il3 vcm cl3 cl3 vdd 0 ota_gyr
XCL3 ol3p ol3n cap_cmim w=28.2u l=28.2u
* 4: obuf CMFB, feedback inputs tied to the outputs
Bb4 vdd ib4 I = {1u*(273.15+temper)/300.15}
XB4 vcm vcm b4p b4n b4p b4n ib4 vcm cmo4 cmi4 vdd 0 obuf
XCB4p b4p 0 cap_cmim w=11.5u l=11.5u
XCB4n b4n 0 cap_cmim w=11.5u l=11.5u
Cpin4p b4p 0 20f
Cpin4n b4n 0 20f
Lb4 cmo4 cmi4 1e6
Cb4 cmi4 inj 1
* 5: obuf differential loop, CMFB closed
Bb5 vdd ib5 I = {1u*(273.15+temper)/300.15}
XB5 vcm vcm b5p b5n f5p f5n ib5 vcm cm5 cm5 vdd 0 obuf
XCB5p b5p 0 cap_cmim w=11.5u l=11.5u
XCB5n b5n 0 cap_cmim w=11.5u l=11.5u
Cpin5p b5p 0 20f
Cpin5n b5n 0 20f
Lb5p b5p f5p 1e6
Lb5n b5n f5n 1e6
Cb5p f5p injp 1
Cb5n f5n injn 1
* 6: one node pair (n6p, n6n) shared by ota_gyr and two ota_term (0.34 and 0.15 uA tails);
*    one injection drives all three cmi through their own breaks; T = -sum(cmo)/inj
Bg6 vdd ig6 I = {2.4u*(273.15+temper)/300.15}
Bt6a vdd it6a I = {0.34u*(273.15+temper)/300.15}
Bo6a vdd io6a I = {0.3u*(273.15+temper)/300.15}
Bt6b vdd it6b I = {0.15u*(273.15+temper)/300.15}
Bo6b vdd io6b I = {0.3u*(273.15+temper)/300.15}
XG6 vcm vcm n6p n6n ig6 vcm cmo6g cmi6g vdd 0 ota_gyr
XT6a vcm vcm n6p n6n it6a io6a vcm cmo6a cmi6a vdd 0 ota_term
XT6b vcm vcm n6p n6n it6b io6b vcm cmo6b cmi6b vdd 0 ota_term
XC6 n6p n6n cap_cmim w=28.2u l=28.2u
Lb6g cmo6g cmi6g 1e6
Cb6g cmi6g inj 1
Lb6a cmo6a cmi6a 1e6
Cb6a cmi6a inj 1
Lb6b cmo6b cmi6b 1e6
Cb6b cmi6b inj 1
Bl6 vdd il6 I = {2.4u*(273.15+temper)/300.15}
XL6 n6p n6n ol6p ol6n il6 vcm cl6 cl6 vdd 0 ota_gyr
XCL6 ol6p ol6n cap_cmim w=28.2u l=28.2u
.control
op
ac dec 20 1e3 1e10
let t_g = -v(cmo1)/v(cmi1)
let tdb_g = db(t_g)
let tph_g = 180/pi*cph(t_g)
meas ac fu_g when tdb_g=0 fall=1
meas ac ph_g find tph_g at=fu_g
let ph0_g = tph_g[0]
let pm_g = 180 + ph_g - 360*floor(ph0_g/360 + 0.5)
echo "# loop ota_gyr CMFB: unity-gain frequency $&fu_g Hz"
echo "pm_deg = $&pm_g"
let t_t = -v(cmo2)/v(cmi2)
let tdb_t = db(t_t)
let tph_t = 180/pi*cph(t_t)
meas ac fu_t when tdb_t=0 fall=1
meas ac ph_t find tph_t at=fu_t
let ph0_t = tph_t[0]
let pm_t = 180 + ph_t - 360*floor(ph0_t/360 + 0.5)
echo "# loop ota_term CMFB, 0.15 uA tail: unity-gain frequency $&fu_t Hz"
echo "pm_deg = $&pm_t"
let t_z = -v(cmo3)/v(cmi3)
let tdb_z = db(t_z)
let tph_z = 180/pi*cph(t_z)
meas ac fu_z when tdb_z=0 fall=1
meas ac ph_z find tph_z at=fu_z
let ph0_z = tph_z[0]
let pm_z = 180 + ph_z - 360*floor(ph0_z/360 + 0.5)
echo "# loop ota_term CMFB, zero tail: unity-gain frequency $&fu_z Hz"
echo "pm_deg = $&pm_z"
let t_b = -v(cmo4)/v(cmi4)
let tdb_b = db(t_b)
let tph_b = 180/pi*cph(t_b)
meas ac fu_b when tdb_b=0 fall=1
meas ac ph_b find tph_b at=fu_b
let ph0_b = tph_b[0]
let pm_b = 180 + ph_b - 360*floor(ph0_b/360 + 0.5)
echo "# loop obuf CMFB: unity-gain frequency $&fu_b Hz"
echo "pm_deg = $&pm_b"
let t_d = -(v(b5p)-v(b5n))/(v(f5p)-v(f5n))
let tdb_d = db(t_d)
let tph_d = 180/pi*cph(t_d)
meas ac fu_d when tdb_d=0 fall=1
meas ac ph_d find tph_d at=fu_d
let ph0_d = tph_d[0]
let pm_d = 180 + ph_d - 360*floor(ph0_d/360 + 0.5)
echo "# loop obuf differential: unity-gain frequency $&fu_d Hz"
echo "pm_deg = $&pm_d"
let t_n = -(v(cmo6g)+v(cmo6a)+v(cmo6b))/v(inj)
let tdb_n = db(t_n)
let tph_n = 180/pi*cph(t_n)
meas ac fu_n when tdb_n=0 fall=1
meas ac ph_n find tph_n at=fu_n
let ph0_n = tph_n[0]
let pm_n = 180 + ph_n - 360*floor(ph0_n/360 + 0.5)
echo "# loop shared node, ota_gyr + 2 ota_term CMFB: unity-gain frequency $&fu_n Hz"
echo "pm_deg = $&pm_n"
.endc
.end
