* resonator: one gyrator resonator of the Cantrim ladder (the drawn core).
* A node: floating C_A; B node: floating C_B; gyr1 drives B from A (non-inverting),
* gyr2 drives A from B (inverting, outputs crossed): w0 = Gm / C. gQ is a positive
* conductance on B (outputs crossed onto its own inputs) set by the Q code; it cancels the
* negative conductance that the gyrators' excess phase puts on the node.
* Node capacitances (differential, totals with parasitics): C_A = C_B = 1.342 pF, C_B
* including Cc/2 of the coupling capacitors outside, so C_B's MIM is the smaller.
* Common mode: gyr2's CMFB is the only one on A, gyr1's the only one on B (gQ has fixed sources).
* Ports cmoa/cmia and cmob/cmib: the CMFB of A (in gyr2) and of B (in gyr1), amplifier output and
* the top sources' gates, tied by the level above (a bench breaks them there to measure the loop).
.subckt resonator ap an bp bn ib1 ib2 ibq ibo cmoa cmia cmob cmib vcm vdd vss
* gyrator A -> B
Xgyr1 ap an bp bn ib1 vcm cmob cmib vdd vss ota_gyr
* gyrator B -> A, crossed outputs: inverting
Xgyr2 bp bn an ap ib2 vcm cmoa cmia vdd vss ota_gyr
* Q compensation: inputs on B, outputs crossed onto B: conductance gQ from bp to bn
XgQ bp bn bn bp ibq ibo vcm vdd vss ota_term
* C = Gm/w0 = 1.342 pF total at the nominal code (Gm 16.6 uS at 2.40 uA, tt, scaled to the
* bias block's nominal I_F of 2.438 uA). Differential loads on A besides the MIM: gyr2 output
* 84 fF (its two 152 fF common-mode MIMs in series, 76, and drains), gyr1 input 12.5, gT out
* and in 6.6, gm_in out 3.2, comp_ph or obuf input 9.2: 115.5 fF; the drawn wiring (extracted,
* layout/resonator.py, C-only): 52.7 fF from ap to an and 58.1 / 58.9 fF to vss, 81.9 fF
* differential (the schematic's estimate was 6.5 fF): 197 fF besides the MIM.
* C_A MIM: 1.143 pF (1.5 fF/um2 plus 40 aF/um of edge), drawn as two equal halves in antiparallel
* (top plate on ap, then on an) so that ap and an see the same plate-to-substrate capacitance
XCa1 ap an cap_cmim w=19.47u l=19.47u
* C_A's second half, plates reversed
XCa2 an ap cap_cmim w=19.47u l=19.47u
* on B: gyr1 output 84 fF, gyr2 input 12.5, gQ out and in 6.6, Cc/2 95: 199 fF; drawn wiring
* 55.2 fF from bp to bn and 67.7 / 56.9 fF to vss, 86.1 fF differential (estimate 6): 285 fF.
* C_B MIM: 1.056 pF, two halves in antiparallel as C_A
XCb1 bp bn cap_cmim w=18.71u l=18.71u
* C_B's second half, plates reversed
XCb2 bn bp cap_cmim w=18.71u l=18.71u
* drawn: layout/resonator.py; its wiring is in the extracted netlist, so no estimated wire loads here
.ends resonator
