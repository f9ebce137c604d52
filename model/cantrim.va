// cantrim_filter: behavioural model of Cantrim's filter path (pins inp/inn to outp/outn), the
// doubly terminated coupled-resonator ladder of netlist/filter.spice written as its equations.
//
// Why the filter path alone and not cantrim_core's ports: the model serves the frequency
// response, the trim's .ac decisions and the two-tone transient, all of which run from the input
// pins to the output pins at given codes. The codes are parameters (fcode, fh, qcode) and the
// trim's two states are parameters too (iso: the iso switch's on conductance across B2; gin:
// gm_in's tail share, 1 in use, 0.25 in the frequency search). The comparators, detectors and
// controller are not in the filter path, so no logic pins are needed; a1 is a port so that a
// bench can read the node that the frequency search reads.
//
// Every node is differential. Each internal node (a1, b1, a2, b2) carries the differential
// voltage of its pair (p minus n) against ground; a differential current I into a node with a
// floating capacitance C obeys C dV/dt = I, so the ladder keeps its form. Currents below are
// differential currents ((into p - into n) / 2).
//
// Transconductors: the pair's limiting I = Gm Vl tanh(V / Vl), its output conductance go on the
// node it drives, and one excess-phase pole tau after the pair (the fold node): the pair's
// current is carried through a first-order lag on its own internal node (x_*), whose voltage is
// Vl tanh(V / Vl) / (1 + s tau), and the output current is Gm times it.
// Gm follows each cell's tail current by the law that the model bench measures, Gm = gm0 (I / i0)^ex.
// The input pins draw no current (gm_in's input capacitance is outside the filter's nodes).
//
// DAC laws, as built (netlist/idac6.spice, netlist/bias.spice):
//   frequency code:  I_F = (104 + fcode + fh/2) I_lsb      gyrator tails I_F (four of them),
//                    terminations I_F/16, gm_in 9/64 I_F (gin = 1) or 9/256 I_F (gin = 0.25)
//   Q code:          I_Q = qcode I_lsbq                    (q-DAC: base 0, half tied low)
// Node capacitances (ca1, cb1, ca2, cb2) are totals per node, the coupling capacitance between
// B1 and B2 is ccd (Cc/2 of the per-side capacitors, differential). Every value below other than
// the codes and the trim state is a placeholder: the model bench (scripts/model_bench.py) sets each one on the instance from its
// block simulations at the corner.
`include "constants.vams"
`include "disciplines.vams"

module cantrim_filter(inp, inn, outp, outn, a1);
    inout inp, inn, outp, outn, a1;
    electrical inp, inn, outp, outn, a1;
    electrical b1, a2, b2;
    // excess-phase (fold) nodes, one per transconductor
    electrical x_in, x_t1, x_g11, x_g21, x_q1, x_g12, x_g22, x_q2, x_t2;

    // codes and trim state
    (* type="instance" *) parameter integer fcode = 32 from [0:63];
    (* type="instance" *) parameter integer fh = 0 from [0:1];
    (* type="instance" *) parameter integer qcode = 32 from [0:63];
    (* type="instance" *) parameter integer iso = 0 from [0:1];
    (* type="instance" *) parameter real gin = 1.0 from [0:1];
    // DAC steps (A): I_F per f-code LSB at the gyrator tail, I_Q per q-code LSB at gQ's tail
    (* type="instance" *) parameter real ilsb = 17.9e-9 from (0:inf);
    (* type="instance" *) parameter real ilsbq = 2.56e-9 from (0:inf);
    // ota_gyr: Gm law, limiting voltage, excess-phase pole, differential output conductance
    (* type="instance" *) parameter real gyr_gm0 = 17e-6 from (0:inf);
    (* type="instance" *) parameter real gyr_i0 = 2.4e-6 from (0:inf);
    (* type="instance" *) parameter real gyr_ex = 1.0 from (0:2];
    (* type="instance" *) parameter real gyr_vl = 70e-3 from (0:inf);
    (* type="instance" *) parameter real gyr_tau = 0.0 from [0:inf);
    (* type="instance" *) parameter real gyr_go = 0.0 from [0:inf);
    // ota_term (gm_in, gT, gQ): the same
    (* type="instance" *) parameter real term_gm0 = 2.4e-6 from (0:inf);
    (* type="instance" *) parameter real term_i0 = 0.3e-6 from (0:inf);
    (* type="instance" *) parameter real term_ex = 1.0 from (0:2];
    (* type="instance" *) parameter real term_vl = 70e-3 from (0:inf);
    (* type="instance" *) parameter real term_tau = 0.0 from [0:inf);
    (* type="instance" *) parameter real term_go = 0.0 from [0:inf);
    // node capacitances (F, differential totals) and B1-B2 coupling
    (* type="instance" *) parameter real ca1 = 1.35e-12 from (0:inf);
    (* type="instance" *) parameter real cb1 = 1.25e-12 from (0:inf);
    (* type="instance" *) parameter real ca2 = 1.35e-12 from (0:inf);
    (* type="instance" *) parameter real cb2 = 1.25e-12 from (0:inf);
    (* type="instance" *) parameter real ccd = 95e-15 from [0:inf);
    // conductance of the loads outside the transconductors (comp_ph's input on A1, obuf's on A2,
    // the iso switch off on B2; obuf's may be negative)
    (* type="instance" *) parameter real gl_a1 = 0.0;
    (* type="instance" *) parameter real gl_a2 = 0.0;
    (* type="instance" *) parameter real gl_b2 = 0.0;
    // iso switch: differential conductance across B2 when on
    (* type="instance" *) parameter real giso = 50e-6 from [0:inf);
    // output buffer gain (A2 to the pins) and the pins' common mode
    (* type="instance" *) parameter real abuf = 1.0;
    (* type="instance" *) parameter real vcm = 0.55;

    real i_f, i_q, gm_g, gm_t, gm_i, gm_q, vin;

    analog function real gmlaw;
        input i, gm0, i0, ex;
        real i, gm0, i0, ex;
        begin
            if (i > 0.0)
                gmlaw = gm0 * pow(i / i0, ex);
            else
                gmlaw = 0.0;
        end
    endfunction

    analog function real lim;     // the pair's tanh: Vl tanh(V / Vl)
        input v, vl;
        real v, vl;
        begin
            lim = vl * tanh(v / vl);
        end
    endfunction

    analog begin
        i_f = (104.0 + fcode + 0.5 * fh) * ilsb;
        i_q = qcode * ilsbq;
        gm_g = gmlaw(i_f, gyr_gm0, gyr_i0, gyr_ex);
        gm_t = gmlaw(i_f / 16.0, term_gm0, term_i0, term_ex);
        gm_i = gmlaw(gin * 9.0 / 64.0 * i_f, term_gm0, term_i0, term_ex);
        gm_q = gmlaw(i_q, term_gm0, term_i0, term_ex);
        vin = V(inp, inn);

        // each pair's limited signal through its fold pole: V(x) (1 + s tau) = Vl tanh(V / Vl)
        I(x_in)  <+ V(x_in)  - lim(vin, term_vl)   + term_tau * ddt(V(x_in));
        I(x_t1)  <+ V(x_t1)  - lim(V(a1), term_vl) + term_tau * ddt(V(x_t1));
        I(x_g11) <+ V(x_g11) - lim(V(a1), gyr_vl)  + gyr_tau * ddt(V(x_g11));
        I(x_g21) <+ V(x_g21) - lim(V(b1), gyr_vl)  + gyr_tau * ddt(V(x_g21));
        I(x_q1)  <+ V(x_q1)  - lim(V(b1), term_vl) + term_tau * ddt(V(x_q1));
        I(x_g12) <+ V(x_g12) - lim(V(a2), gyr_vl)  + gyr_tau * ddt(V(x_g12));
        I(x_g22) <+ V(x_g22) - lim(V(b2), gyr_vl)  + gyr_tau * ddt(V(x_g22));
        I(x_q2)  <+ V(x_q2)  - lim(V(b2), term_vl) + term_tau * ddt(V(x_q2));
        I(x_t2)  <+ V(x_t2)  - lim(V(a2), term_vl) + term_tau * ddt(V(x_t2));

        // A1: gm_in in, gT1 (outputs crossed onto its inputs), gyr2 of resonator 1 (inverting)
        I(a1) <+ ca1 * ddt(V(a1)) + (2.0 * term_go + gyr_go + gl_a1) * V(a1)
                 - gm_i * V(x_in) + gm_t * V(x_t1) + gm_g * V(x_g21);
        // B1: gyr1 of resonator 1 (non-inverting), gQ (crossed), coupling to B2
        I(b1) <+ cb1 * ddt(V(b1)) + (term_go + gyr_go) * V(b1)
                 - gm_g * V(x_g11) + gm_q * V(x_q1);
        I(b1, b2) <+ ccd * ddt(V(b1, b2));
        // B2: gyr1 of resonator 2, gQ, and the iso switch while iso = 1
        I(b2) <+ cb2 * ddt(V(b2)) + (term_go + gyr_go + gl_b2 + iso * giso) * V(b2)
                 - gm_g * V(x_g12) + gm_q * V(x_q2);
        // A2: gyr2 of resonator 2 (inverting), gT2
        I(a2) <+ ca2 * ddt(V(a2)) + (term_go + gyr_go + gl_a2) * V(a2)
                 + gm_g * V(x_g22) + gm_t * V(x_t2);

        // obuf: A2 to the pins around their common mode
        V(outp) <+ vcm + 0.5 * abuf * V(a2);
        V(outn) <+ vcm - 0.5 * abuf * V(a2);
    end
endmodule
