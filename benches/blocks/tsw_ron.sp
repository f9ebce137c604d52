* tsw_ron: on-resistance of tsw with both sides at vcm = 0.55 V (1 mV across the switch),
* capacitance per side from the 2 MHz admittance (on: both sides driven together, half the total;
* off: side a driven, side b at AC ground) and supply current.
* Models, temperature and {vdd} come from the sign-off header.
.include netlist/tsw.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
* switch 1: on (en = 1, enb = 0)
Va1 a1 0 0.55 ac 1
Vb1 b1 0 0.551 ac 1
Xon a1 b1 hi vss vdd vss tsw
* switch 2: off (en = 0, enb = 1)
Va2 a2 0 0.55 ac 1
Vb2 b2 0 0.55
Xoff a2 b2 vss hi vdd vss tsw
.control
op
let ron = 1m/(-i(vb1))/1k
echo "ron_kohm = $&ron"
let iq = -i(vdd)*1e9
echo "idd_na = $&iq"
ac lin 1 2meg 2meg
let con = -imag(i(va1)+i(vb1))/(2*pi*2meg)*1e15/2
let coff = -imag(i(va2))/(2*pi*2meg)*1e15
echo "c_side_on_ff = $&con"
echo "c_side_off_ff = $&coff"
.endc
.end
