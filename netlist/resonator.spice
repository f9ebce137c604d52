* resonator: one gyrator resonator of the Cantrim ladder (the drawn core).
* A node: floating C_A; B node: floating C_B; gyr1 drives B from A (non-inverting),
* gyr2 drives A from B (inverting, outputs crossed): w0 = Gm / C. gQ is a positive
* conductance on B (outputs crossed onto its own inputs) set by the Q code; it cancels the
* negative conductance that the gyrators' excess phase puts on the node.
* Node capacitances (differential, totals with parasitics): C_A = 1.35 pF, C_B = 1.35 pF
* including Cc/2 of the coupling capacitor outside, so C_B's MIM is smaller by Cc/2.
.subckt resonator ap an bp bn ib1 ib2 ibq ibo vcm vdd vss
* gyrator A -> B
Xgyr1 ap an bp bn ib1 vcm cm1 cm1 vdd vss ota_gyr
* gyrator B -> A, crossed outputs: inverting
Xgyr2 bp bn an ap ib2 vcm cm2 cm2 vdd vss ota_gyr
* Q compensation: inputs on B, outputs crossed onto B: conductance gQ from bp to bn
XgQ bp bn bn bp ibq ibo vcm cm3 cm3 vdd vss ota_term
* C_A: 1.35 pF total less the transconductors' gates, drains and wiring on A (about 0.12 pF)
XCa ap an cap_cmim w=28.6u l=28.6u
* C_B: as C_A less Cc/2 (0.095 pF) of the coupling capacitors on B
XCb bp bn cap_cmim w=27.6u l=27.6u
* estimated wire loads: each node runs about 150 um across the cell on Metal2/3
Cw_ap ap vss 8f
Cw_an an vss 8f
Cw_bp bp vss 8f
Cw_bn bn vss 8f
.ends resonator
