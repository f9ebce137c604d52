* ota_gyr_ac: Gm, excess phase at 2 MHz, DC gain, input capacitance, supply current of ota_gyr
* Plain deck: models, temperature and {vdd} come from the sign-off header.
* Loads as in the filter: 1.2 pF floating cap_cmim plus the gates of the next ota_gyr.
.include netlist/ota_gyr.spice
.param vcmv=0.55 itail=2.4u
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcmv}
* PTAT tail current (2.40 uA at 27 C), written in the deck's temperature
Bib1 vdd ib1 I = {itail}*(273.15+temper)/300.15
Bib2 vdd ib2 I = {itail}*(273.15+temper)/300.15
Bib3 vdd ib3 I = {itail}*(273.15+temper)/300.15
Bib4 vdd ib4 I = {itail}*(273.15+temper)/300.15
* X1: outputs held at zero differential voltage (common mode free): short-circuit Gm
Vip1 ip1 0 dc {vcmv} ac 0.5
Vin1 in1 0 dc {vcmv} ac 0.5 180
X1 ip1 in1 o1p o1n ib1 vcm cm1 cm1 vdd 0 ota_gyr
Vmp o1p x1 0
Vmn o1n x1 0
Cx1 x1 0 40f
* X2: loaded as in the filter: DC gain, input capacitance
Vip2 ip2 0 dc {vcmv} ac 0.5
Vin2 in2 0 dc {vcmv} ac 0.5 180
X2 ip2 in2 o2p o2n ib2 vcm cm2 cm2 vdd 0 ota_gyr
XC2 o2p o2n cap_cmim w=28.2u l=28.2u
X3 o2p o2n o3p o3n ib3 vcm cm3 cm3 vdd 0 ota_gyr
XC3 o3p o3n cap_cmim w=28.2u l=28.2u
* X4: supply current alone (inputs at vcm, outputs loaded)
X4 vcm vcm o4p o4n ib4 vcm cm4 cm4 vddc 0 ota_gyr
XC4 o4p o4n cap_cmim w=28.2u l=28.2u
* the cell alone on vddc: its supply current
Vddc vddc 0 {vdd}
.control
op
let idd_ua = -i(vddc)*1e6
let vocm = (v(o4p) + v(o4n))/2
echo "idd_ua = $&idd_ua"
echo "vout_cm = $&vocm"
ac dec 40 1 1e9
let gmv = (i(vmp) - i(vmn))/2
let gmm = mag(gmv)
let gmp = 180/pi*cph(gmv)
let avm = mag(v(o2p) - v(o2n))
let yin = imag(i(vip2))
meas ac gm_2m find gmm at=2e6
meas ac ph_2m find gmp at=2e6
meas ac av_dc find avm at=10
meas ac yin_2m find yin at=2e6
let gm_us = gm_2m*1e6
let excess_phase_deg = -ph_2m
let dc_gain_db = 20*log10(av_dc)
let cin_fF = -yin_2m/(2*pi*2e6*0.5)*1e15
echo "gm_us = $&gm_us"
echo "excess_phase_deg = $&excess_phase_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "cin_per_side_ff = $&cin_fF"
.endc
.end
