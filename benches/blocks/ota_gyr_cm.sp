* ota_gyr_cm: how far the input common mode moves the output common-mode current of ota_gyr.
* In a resonator each gyrator's inputs sit on the other's outputs: if a high input common mode
* pulls the outputs down by more than the other cells' CMFB can return, A high / B low is a second
* stable state (the filter latched there at ss_cold). Outputs held at vcm (CMFB at its balance
* point), inputs swept together; di_hi_pct = change of the current the cell pulls out of its
* outputs from input CM = vcm to vdd - 0.05 V, in % of the tail current (CMFB share: 12.5 % a side).
* Plain deck: models, temperature and {vdd} come from the sign-off header.
.include netlist/ota_gyr.spice
.param vcmv=0.55 itail=2.4u
.option rshunt=1e9
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcmv}
* PTAT tail current (2.40 uA at 27 C), written in the deck's temperature
Bib vdd ibx I = {itail}*(273.15+temper)/300.15
* ammeter: the ib pin current (the tail is 1:1 with it)
Vib ibx ib 0
Vic ic 0 {vcmv}
* outputs held at vcm: the source currents are the cell's output common-mode current
Vop op vcm 0
Von on vcm 0
X1 ic ic op on ib vcm cm cm vdd 0 ota_gyr
.control
let vh = @vdd[dc]
* first point: inputs at vcm
op
* kept in plot op1 for the difference below
let i0 = i(vop) + i(von)
alter vic dc = vh - 0.05
op
let i1 = i(vop) + i(von)
let itail = i(vib)
let di_hi_ua = (op1.i0 - i1)*1e6
let di_hi_pct = 100*(op1.i0 - i1)/itail
echo "di_hi_ua = $&di_hi_ua"
echo "di_hi_pct = $&di_hi_pct"
.endc
.end
