// Behavioural model of Cantrim's analog path as the trim controller sees it: the two comparator
// outputs against the codes the controller drives.
//
// comp_ph: resonator 1 alone (iso) driven by the tone; its centre follows the f code by the
// f-DAC law I_F = (104 + fc + fh/2) I_lsb (Gm/C in weak inversion is proportional to I_F), and is
// at the clk frequency when fc + fh/2 = x_t. A1 = a cos(th) sin(w_t t - th), tan(th) =
// qe (f_t/f0 - f0/f_t). The comparator reads A1 at (edge - dly) plus a held offset and noise
// (first-order correlated from reading to reading); its output is set a quarter period before
// each clk edge, so each edge reads one fresh sample.
// comp_am: detectors on the output and input pins, swapped with swb; the filter's gain at the
// tone falls by sq dB per Q code step (gQ damps) and is 0 dB at q_t; comp_am is high when
// pdb - pda + am_off + noise > 0, pdb on the output when unswapped. The swap and the
// controller's XOR cancel am_off in the mean of the two passes.
`timescale 1ns/1ps

module ctrl_model #(
    parameter real TCLK = 500.0          // ns
) (
    input  logic       clk,
    input  logic [5:0] fc,
    input  logic       fh,
    input  logic [5:0] qc,
    input  logic       swb,
    input  logic       flip,             // invert comp_ph's readings (the bench's vote tests)
    output logic       cmp_ph,
    output logic       cmp_am
);
    localparam real PI = 3.14159265358979;

    // set by the bench before each trim
    real    x_t      = 30.0;   // f code (fc + fh/2) at which f0 is the clk frequency
    real    q_t      = 24.0;   // Q code of 0 dB gain at the tone
    real    ratio    = 1.0;    // tone frequency over clk frequency
    real    a_ph     = 3.5;    // A1 at tune in the f search, mV peak (0: no tone)
    real    a_in     = 8.0;    // tone at the input pins, mV peak
    real    qe       = 10.5;   // isolated resonator's Q
    real    dly      = 1.0;    // comp_ph's delay, ns
    real    ph_off   = 0.0;    // comp_ph's held offset referred to A1, mV
    real    ph_noise = 0.0;    // noise a reading, mV rms
    real    ph_corr  = 0.0;    // correlation of one reading's noise with the last
    real    sq       = 0.14;   // dB per Q code step
    real    am_off   = 0.0;    // comp_am's offset, detector pair and comparator, mV at the pins
    real    am_noise = 0.0;    // mV rms a reading
    integer stuck_ph = -1;     // -1: live; 0 or 1: the output held there
    integer stuck_am = -1;
    integer seed     = 1;
    real    t0       = 0.0;    // time of a clk rising edge (the tone's rising zero crossing)

    real n_prev = 0.0;

    function automatic real gauss();
        return $dist_normal(seed, 0, 100000) / 100000.0;
    endfunction

    // the centre over the clk frequency at f code x
    function automatic real f0_rel(input real x);
        return (104.0 + x) / (104.0 + x_t);
    endfunction

    // A1 (mV) at time t (ns) with f code x, noiseless
    function automatic real a1(input real x, input real t);
        real f0, y, th;
        f0 = f0_rel(x);
        y  = qe * (ratio / f0 - f0 / ratio);
        th = $atan(y);
        return a_ph * $cos(th) * $sin(2.0 * PI * ratio * (t - t0) / TCLK - th);
    endfunction

    // the noiseless reading at a rising edge (t0) at f code x, with the held offset: keep(x) of a
    // noiseless vote is 'both edges say lags', i.e. this below -|ph_off| (the bench's expectation)
    function automatic real rising_sample(input real x);
        return a1(x, t0 - dly);
    endfunction

    // the filter's output over input amplitude at Q code q
    function automatic real gain(input real q);
        return $pow(10.0, sq * (q_t - q) / 20.0);
    endfunction

    // comparator inputs, set a quarter period before each edge
    always @(clk) begin
        real t, v, n, d;
        if (clk === 1'b0 || clk === 1'b1) begin
            #(TCLK / 4.0);
            t = $realtime + TCLK / 4.0;          // the next edge
            n = ph_noise * gauss();
            n_prev = ph_corr * n_prev + $sqrt(1.0 - ph_corr * ph_corr) * n;
            v = a1(fc + (fh ? 0.5 : 0.0), t - dly) + ph_off + n_prev;
            if (stuck_ph >= 0) cmp_ph = stuck_ph[0];
            else               cmp_ph = (v > 0.0) ^ flip;
            // comp_am: pdb - pda (b on the output pins unswapped)
            d = a_in * (gain(qc) - 1.0);
            if (swb) d = -d;
            v = d + am_off + am_noise * gauss();
            if (stuck_am >= 0) cmp_am = stuck_am[0];
            else               cmp_am = (v > 0.0);
        end
    end
endmodule
