* obuf_ac: closed-loop gain of obuf at 2 MHz (feedback inputs tied to the outputs, as in the filter),
* DC gain, input capacitance per side, output common mode and supply current.
* Load: 200 fF cap_cmim per side to vss, an estimated 20 fF of pin wiring and pad, and the
* amplitude path of the macro's output pins in use (97 fF per side, design review NR-6; see the
* comment at Cpathp).
.include netlist/obuf.spice
.param vcmv=0.55 ibuf=1.0u
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcmv}
Bib vdd ib I = {ibuf}*(273.15+temper)/300.15
Vip ip 0 dc {vcmv} ac 0.5
Vin in 0 dc {vcmv} ac 0.5 180
* the cell alone on vddc: its supply current
Vddc vddc 0 {vdd}
X1 ip in op on op on ib vcm cm cm vddc 0 obuf
XCLp op 0 cap_cmim w=11.5u l=11.5u
XCLn on 0 cap_cmim w=11.5u l=11.5u
* estimated pin wiring and pad
Cpinp op 0 20f
Cpinn on 0 20f
* the amplitude path on the output pins in use (netlist/cantrim_core.spice: XCxo1/2 of 1 pF into
* the coupling nodes, their reset switch and pseudo-resistor, the switch to detector b and its
* 1 pF input MIM onto the preamp's gates, wire loads). Its capacitance per side at 2 MHz, from
* .ac of those devices (benches/blocks/pins_yin.sp's circuit, output pins driven, schematic):
* differential 97.5 fF at tt, 89.5 at ss_cold, 99.1 at ff_hot; common mode 94.9, 86.7, 96.3;
* within 0.2 % of it up to 11 MHz; its loss 8 nS at 2 MHz (left out: it only damps the loop).
* A plain capacitor of the tt figure: most of the path's capacitance is the detectors' MOS gates
* behind the 1 pF MIM, and it moves against a MIM's corner (a 97 fF cap_cmim would load 107 fF
* at ss_cold and 88 fF at ff_hot)
Cpathp op 0 97f
Cpathn on 0 97f
.control
set num_threads=1
op
let idd_ua = -i(vddc)*1e6
let vocm = (v(op) + v(on))/2
echo "idd_ua = $&idd_ua"
echo "vout_cm = $&vocm"
ac dec 50 1e3 1e9
let av = v(op) - v(on)
let avdb = db(av)
let yin = imag(i(vip))
meas ac g2m find avdb at=2e6
meas ac g1k find avdb at=1e3
meas ac yin_2m find yin at=2e6
meas ac f3db when avdb=-3
let gain_err_db = g2m
let cin_ff = -yin_2m/(2*pi*2e6*0.5)*1e15
echo "gain_2mhz_db = $&gain_err_db"
echo "gain_1khz_db = $&g1k"
echo "cin_per_side_ff = $&cin_ff"
.endc
.end
