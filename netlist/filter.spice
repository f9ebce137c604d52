* filter: the Cantrim ladder. gm_in drives A1; two gyrator resonators coupled by Cc at their
* B nodes; gT terminates A1 and A2; tsw shorts B2 while iso = 1 (resonator 1 alone for the
* frequency search); obuf copies A2 to the output pins.
* Ladder (Butterworth n = 2, w = 0.1): Qe = 14.14, k = 0.0707; Gm = 17.0 uS, C = 1.35 pF,
* G = 1.20 uS; gm_in = 2 G, gT = 0.9 G (plus gQ on B, less parasitics); Cc = 2 k C = 191 fF.
* A1 carries comp_ph's input (outside, on a1p/a1n) and A2 carries obuf's: equal loads.
* Common mode: each node's only CMFB is in the ota_gyr that drives it (inside the resonators);
* gm_in, gT1 and gT2 have fixed output sources.
* Ports cmo*/cmi*: the CMFB of each node (A1, B1, A2, B2), amplifier output and the gates it
* drives, tied by cantrim_core; the loops bench breaks them one at a time.
.subckt filter inp inn outp outn a1p a1n iso isob ig1 ig2 ig3 ig4 it1 it2 iin iq1 iq2
+ ibo1 ibo2 ibo3 ibo4 ibo5 ibuf cmoa1 cmia1 cmob1 cmib1 cmoa2 cmia2 cmob2 cmib2 vcm vdd vss
* input transconductor, non-inverting into A1; tail from iin (off, 1/4, full)
Xgin inp inn a1p a1n iin ibo1 vcm vdd vss ota_term
* termination of A1: outputs crossed onto its own inputs
XgT1 a1p a1n a1n a1p it1 ibo2 vcm vdd vss ota_term
Xres1 a1p a1n b1p b1n ig1 ig2 iq1 ibo4 cmoa1 cmia1 cmob1 cmib1 vcm vdd vss resonator
* coupling at the B nodes, p to p and n to n: 2 k C = 191 fF each
XCc1 b1p b2p cap_cmim w=11.2u l=11.2u
XCc2 b1n b2n cap_cmim w=11.2u l=11.2u
Xres2 a2p a2n b2p b2n ig3 ig4 iq2 ibo5 cmoa2 cmia2 cmob2 cmib2 vcm vdd vss resonator
* termination of A2
XgT2 a2p a2n a2n a2p it2 ibo3 vcm vdd vss ota_term
* isolation switch across B2 (iso = 1 in warm-up and the frequency search)
Xiso b2p b2n iso isob vdd vss tsw
* output buffer, feedback inputs tied to its outputs
Xbuf a2p a2n outp outn outp outn ibuf vcm cmb cmb vdd vss obuf
* estimated wire loads: A1 and A2 run to comp_ph and obuf (about 100 um), B1-B2 through Cc
Cw_a1p a1p vss 5f
Cw_a1n a1n vss 5f
Cw_a2p a2p vss 5f
Cw_a2n a2n vss 5f
Cw_b1p b1p vss 4f
Cw_b1n b1n vss 4f
Cw_b2p b2p vss 4f
Cw_b2n b2n vss 4f
* gm_in, gT1 and gT2 (ota_term, not drawn): their own nets' estimated loads, which ota_term
* carries no longer (it is drawn inside the resonator as gQ): 2 fF more on each of their output
* nodes (a1, a2), 1 fF on their bias lines. Their inner nodes (fold, tail, reference: 1 fF
* each before) are left unloaded.
Cw_g_a1p a1p vss 4f
Cw_g_a1n a1n vss 4f
Cw_g_a2p a2p vss 2f
Cw_g_a2n a2n vss 2f
Cw_iin iin vss 1f
Cw_it1 it1 vss 1f
Cw_it2 it2 vss 1f
.ends filter
