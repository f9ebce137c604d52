// Self-checking bench of the trim controller (rtl/ctrl.sv) around the model of the analog path
// (ctrl_model.sv). Compiled twice by scripts/logic_bench.py: with the trim bench's short windows
// and with the silicon defaults (SILICON = 1: noise on, fewer cases). Each check prints one line:
//   LOGIC: ok <check>            or   LOGIC: FAIL <check>: <what>
// and the run ends with   LOGIC: end checks=<n> fails=<m>
// Checks: the codes and status of a trim against the model's noiseless expectation (good tones:
// status 11; fail cases: the bit their rule gives), the status against the rules applied to the
// decisions as they happened, the trim's length, the sdo frame decoded bit by bit, the vote's
// window and majority, use mode, trim dropped and reset in every phase.
`timescale 1ns/1ps

module ctrl_tb;
    parameter int WARM    = 128;
    parameter int AZ      = 8;
    parameter int PHLEAD  = 8;
    parameter int FBIT    = 320;
    parameter int RING    = 52;
    parameter int PDRST   = 16;
    parameter int AZQ     = 20;
    parameter int SETTLE  = 16;
    parameter int QBIT    = 32;
    parameter int FVOTE   = 300;
    parameter int QVOTE   = 3;
    parameter int FMARG   = 100;
    parameter int SILICON = 1;

    localparam real TCLK = 500.0;
    localparam int  TRIM_CLK = 1 + WARM + 7 * FBIT + RING + SETTLE + 12 * QBIT;  // trim's rise to done

    logic       clk = 1'b0, rst_n = 1'b0, trim = 1'b0;
    logic [5:0] fc_pin = '0, qc_pin = '0;
    logic       fh_pin = 1'b0;
    logic       cmp_ph, cmp_am;
    logic [5:0] fc, qc;
    logic       fh, iso, gin_off, gin_q, az, phen, swa, swb, pdrst, ten, done, sdo;
    logic       flip = 1'b0;
    logic       sdo_stuck_low = 1'b0;    // the tester's line held low (decoder check)

    ctrl #(
        .WARM(WARM), .AZ(AZ), .PHLEAD(PHLEAD), .FBIT(FBIT), .RING(RING), .PDRST(PDRST), .AZQ(AZQ),
        .SETTLE(SETTLE), .QBIT(QBIT), .FVOTE(FVOTE), .QVOTE(QVOTE), .FMARG(FMARG)
    ) dut (.*);

    ctrl_model #(.TCLK(TCLK)) m (
        .clk(clk), .fc(fc), .fh(fh), .qc(qc), .swb(swb), .flip(flip), .cmp_ph(cmp_ph), .cmp_am(cmp_am)
    );

    always #(TCLK / 2.0) clk = ~clk;

    integer checks = 0, fails = 0;

    task automatic check(input bit ok, input string name, input string what);
        checks = checks + 1;
        if (ok) $display("LOGIC: ok %s", name);
        else begin
            fails = fails + 1;
            $display("LOGIC: FAIL %s: %s", name, what);
        end
    endtask

    // ---- the decisions as they happen (an observer independent of the controller's status)
    integer     fmarg_max;           // largest |votes_f - FVOTE| over the f decisions
    integer     pass_code[2];        // each Q pass's own result
    always @(posedge clk) begin
        if (dut.run && dut.state == dut.S_FSRCH && dut.last_f) begin
            integer mg;
            mg = int'(dut.votes_f) - FVOTE;
            if (mg < 0) mg = -mg;
            if (mg > fmarg_max) fmarg_max = mg;
        end
        if (dut.run && dut.state == dut.S_QSRCH && dut.last_q && dut.bitn == 3'd5)
            pass_code[dut.pass] = dut.qnext;
    end

    // vote tests: invert comp_ph's readings set in periods [flo1, fhi1) and [flo2, fhi2) of f
    // decision fdec (cnt is the period; each period sets its falling edge's and the next rising
    // edge's reading)
    integer fdec_n = -1, flo1 = 0, fhi1 = 0, flo2 = 0, fhi2 = 0;
    always_comb begin
        flip = 1'b0;
        if (dut.run && dut.state == dut.S_FSRCH && int'(dut.bitn) == fdec_n)
            flip = (int'(dut.cnt) >= flo1 && int'(dut.cnt) < fhi1) || (int'(dut.cnt) >= flo2 && int'(dut.cnt) < fhi2);
    end

    // ---- expectations from the model, noiseless
    function automatic bit keep_f(input integer c7);
        real s, o;
        s = m.rising_sample(c7 / 2.0);
        o = (m.ph_off < 0.0) ? -m.ph_off : m.ph_off;
        return (m.a_ph > 0.0) && (s < -o);
    endfunction
    function automatic bit keep_q(input integer c, input integer pass);
        real d;
        d = m.a_in * (m.gain(c) - 1.0);
        return pass ? (d - m.am_off >= 0.0) : (d + m.am_off > 0.0);
    endfunction
    // a successive-approximation search ends on the largest code whose trial is kept (the keep
    // rule falls once along the code), or 0
    function automatic integer exp_f();
        integer c;
        exp_f = 0;
        for (c = 1; c < 128; c++) if (keep_f(c)) exp_f = c;
    endfunction
    function automatic integer exp_pass(input integer pass);
        integer c;
        exp_pass = 0;
        for (c = 1; c < 64; c++) if (keep_q(c, pass)) exp_pass = c;
    endfunction

    // ---- the sdo frame, sampled on clk's falling edges from done's first period
    function automatic bit frame_accept(input logic [14:0] fr);
        // status 11, and a frame that the rail rule allows with range_ok = 1 (a line held high
        // reads f 1111111 with range_ok = 1)
        return fr[1] && fr[0] && fr[14:8] != 7'd0 && fr[14:8] != 7'd127;
    endfunction

    // run one trim from reset; the codes, status and frame as seen
    integer     r_f7, r_q, r_clk;
    logic [1:0] r_st;
    logic [14:0] r_frame;
    bit         r_tail_low, r_done;

    task automatic capture_frame();
        integer k;
        r_frame = '0;
        for (k = 0; k < 15; k++) begin
            @(negedge clk);
            r_frame = {r_frame[13:0], sdo & ~sdo_stuck_low};
        end
        r_tail_low = 1'b1;
        for (k = 0; k < 8; k++) begin
            @(negedge clk);
            if (sdo !== 1'b0) r_tail_low = 1'b0;
        end
    endtask

    // wait for done with trim high; r_clk counts rising edges from the first one with trim high
    task automatic wait_done(input integer start_clk);
        integer n;
        n = start_clk;
        r_done = 1'b0;
        while (n < TRIM_CLK + 40) begin
            @(posedge clk);
            n++;
            #1;
            if (done === 1'b1) begin
                r_done = 1'b1;
                break;
            end
        end
        r_clk = n;
        r_f7 = {fc, fh};
        r_q = qc;
        r_st = {dut.tone_ok, dut.range_ok};
        if (r_done) capture_frame();
    endtask

    task automatic run_trim();
        fmarg_max = 0;
        pass_code[0] = -1;
        pass_code[1] = -1;
        trim = 1'b0;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        trim = 1'b1;
        wait_done(0);
    endtask

    // the checks common to every trim: length, frame, status against the decisions
    task automatic check_trim(input string name);
        bit rng;
        $display("LOGIC: note %s: f %0d Q %0d (passes %0d %0d) status %02b, largest f margin %0d", name, r_f7, r_q,
                 pass_code[0], pass_code[1], r_st, fmarg_max);
        check(r_done && r_clk == TRIM_CLK, {name, " length"},
              $sformatf("done %0d after %0d clk, expected %0d", r_done, r_clk, TRIM_CLK));
        if (!r_done) return;
        check(r_frame == {r_f7[6:0], r_q[5:0], r_st} && r_tail_low, {name, " sdo frame"},
              $sformatf("frame %015b then %s, codes and status %07b %06b %02b", r_frame,
                        r_tail_low ? "low" : "not low", r_f7[6:0], r_q[5:0], r_st));
        check(r_st[1] == (fmarg_max >= FMARG), {name, " tone_ok rule"},
              $sformatf("tone_ok %0d with the largest f margin %0d (FMARG %0d)", r_st[1], fmarg_max, FMARG));
        rng = r_f7 != 0 && r_f7 != 127 && pass_code[0] != 0 && pass_code[0] != 63 && pass_code[1] != 0
              && pass_code[1] != 63;
        check(r_st[0] == rng, {name, " range_ok rule"},
              $sformatf("range_ok %0d with f %0d, Q passes %0d %0d", r_st[0], r_f7, pass_code[0], pass_code[1]));
        check(r_q == ((pass_code[0] + pass_code[1] + 1) >> 1), {name, " Q mean"},
              $sformatf("Q %0d from passes %0d %0d", r_q, pass_code[0], pass_code[1]));
    endtask

    // a good tone: codes as expected (tol: code steps allowed in noise), status 11, frame accepted
    task automatic good(input string name, input integer tol);
        integer ef, e0, e1, eq;
        ef = exp_f();
        e0 = exp_pass(0);
        e1 = exp_pass(1);
        eq = (e0 + e1 + 1) >> 1;
        run_trim();
        check_trim(name);
        check(r_done && (r_f7 - ef) <= tol && (ef - r_f7) <= tol && (r_q - eq) <= tol && (eq - r_q) <= tol,
              {name, " codes"}, $sformatf("f %0d Q %0d (passes %0d %0d), expected f %0d Q %0d (passes %0d %0d)",
                                          r_f7, r_q, pass_code[0], pass_code[1], ef, eq, e0, e1));
        check(r_done && r_st == 2'b11 && frame_accept(r_frame), {name, " status 11"},
              $sformatf("status %02b, frame %015b", r_st, r_frame));
    endtask

    // a fail case: status not 11, the bit given (tone 1: tone_ok 0; range 1: range_ok 0), the
    // frame refused
    task automatic bad(input string name, input bit tone, input bit range);
        run_trim();
        check_trim(name);
        check(r_done && r_st != 2'b11 && (!tone || !r_st[1]) && (!range || !r_st[0]) && !frame_accept(r_frame),
              {name, " fail status"}, $sformatf("status %02b (codes f %0d Q %0d, passes %0d %0d, f margin %0d)",
                                                r_st, r_f7, r_q, pass_code[0], pass_code[1], fmarg_max));
    endtask

    // the model's settings
    task automatic model(input real x_t, input real q_t, input integer seed);
        m.x_t = x_t;       m.q_t = q_t;       m.ratio = 1.0;   m.a_ph = 3.5;   m.a_in = 8.0;
        m.ph_off = 0.0;    m.ph_noise = 0.0;  m.ph_corr = 0.0; m.am_off = 0.0; m.am_noise = 0.0;
        m.stuck_ph = -1;   m.stuck_am = -1;   m.seed = seed;   m.n_prev = 0.0;
        m.t0 = TCLK / 2.0;                  // clk's rising edges
        fdec_n = -1;
        if (SILICON) begin
            // A1's noise a reading (0.9 mV rms, half of it carried to the next reading), comp_ph's
            // held offset up to 3 sigma, the detectors' offset; the Q readings' noise is filtered
            m.ph_noise = 0.9;
            m.ph_corr = 0.5;
            m.ph_off = 0.1 * ((seed % 7) - 3);
            m.am_off = 0.15 * ((seed % 5) - 2);
            m.am_noise = 0.02;
        end
    endtask

    // the f code x_t at which code c7's noiseless rising reading is zero (the half-LSB boundary
    // moved by the comparator's delay): qe (1/u - u) = tan(-w dly), u = f0 / f_clk
    function automatic real x_boundary(input integer c7);
        real k, u;
        k = $tan(-2.0 * 3.14159265358979 * m.dly / TCLK) / m.qe;
        u = (-k + $sqrt(k * k + 4.0)) / 2.0;
        return (104.0 + c7 / 2.0) / u - 104.0;
    endfunction

    // use mode: the pins pass through, the trim blocks are off
    task automatic use_check(input string name);
        integer k;
        bit ok;
        ok = 1'b1;
        for (k = 0; k < 6; k++) begin
            {fc_pin, fh_pin, qc_pin} = $urandom;
            #3;
            ok &= fc === fc_pin && fh === fh_pin && qc === qc_pin && {iso, gin_off, gin_q, az, phen, swa, swb,
                  pdrst, ten, done, sdo} === 11'b0;
            @(negedge clk);
            ok &= fc === fc_pin && fh === fh_pin && qc === qc_pin && {iso, gin_off, gin_q, az, phen, swa, swb,
                  pdrst, ten, done, sdo} === 11'b0;
        end
        check(ok, name, $sformatf("pins %06b %b %06b out %06b %b %06b ctl %011b", fc_pin, fh_pin, qc_pin, fc, fh,
                                  qc, {iso, gin_off, gin_q, az, phen, swa, swb, pdrst, ten, done, sdo}));
    endtask

    // the controller's flops after trim dropped or reset: as from reset
    function automatic bit cleared();
        return dut.state == dut.S_IDLE && dut.cnt == 0 && dut.bitn == 0 && dut.fsar == 7'b100_0000
               && dut.qsar == 6'b10_0000 && dut.pass == 0 && dut.votes == 0 && dut.shcnt == 0 && dut.shreg == 0
               && dut.fdec == 0 && dut.frail == 0 && dut.qrail == 0 && dut.tone_ok == 0 && dut.range_ok == 0;
    endfunction

    // trim dropped (how 0) or reset pulsed (how 1) in a phase, at an edge-free time inside period
    // `at` of that phase (`pass` for the Q search, `at` counted in done too); then raised again:
    // the same codes and status as the reference
    task automatic interrupt(input string name, input integer how, input integer phase, input integer pss,
                             input integer at, input integer ref_f7, input integer ref_q, input logic [1:0] ref_st);
        integer n;
        bit ok, seen;
        trim = 1'b0;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        trim = 1'b1;
        seen = 1'b0;
        for (n = 0; n < TRIM_CLK + 40; n++) begin
            @(posedge clk);
            #1;
            if (dut.state == phase && (phase != dut.S_QSRCH || dut.pass == pss)
                && (phase == dut.S_DONE ? dut.shcnt >= at : dut.cnt >= at)) begin
                seen = 1'b1;
                break;
            end
        end
        if (!seen) begin
            check(1'b0, name, "the phase was not reached");
            return;
        end
        #(TCLK / 4.0 + 17.0);        // between edges, not on a quarter point
        {fc_pin, fh_pin, qc_pin} = $urandom;
        if (how == 0) trim = 1'b0;
        else          rst_n = 1'b0;
        #1;
        ok = fc === fc_pin && fh === fh_pin && qc === qc_pin && {iso, gin_off, gin_q, az, phen, swa, swb, pdrst,
             ten, done, sdo} === 11'b0;
        repeat (3) @(posedge clk);
        #1;
        ok &= cleared() && fc === fc_pin && done === 1'b0 && sdo === 1'b0;
        check(ok, {name, " to use at once, cleared"}, $sformatf("state %0d out %06b %b %06b ctl %011b", dut.state,
              fc, fh, qc, {iso, gin_off, gin_q, az, phen, swa, swb, pdrst, ten, done, sdo}));
        fmarg_max = 0;
        pass_code[0] = -1;
        pass_code[1] = -1;
        @(negedge clk);
        if (how == 0) trim = 1'b1;
        else          rst_n = 1'b1;
        wait_done(0);
        check_trim({name, " restart"});
        check(r_done && r_f7 == ref_f7 && r_q == ref_q && r_st == ref_st, {name, " restart codes"},
              $sformatf("f %0d Q %0d status %02b, before f %0d Q %0d status %02b", r_f7, r_q, r_st, ref_f7, ref_q,
                        ref_st));
    endtask

    initial begin : main
        integer i, k, c, ef;
        integer ref_f7, ref_q;
        logic [1:0] ref_st;
        string w;
        real xb;
        w = SILICON ? "silicon" : "short";
        $display("LOGIC: windows %s FBIT=%0d FVOTE=%0d FMARG=%0d QBIT=%0d QVOTE=%0d", w, FBIT, FVOTE, FMARG, QBIT,
                 QVOTE);
        fc_pin = 6'd21; fh_pin = 1'b1; qc_pin = 6'd42;
        repeat (3) @(negedge clk);
        // reset holds use mode
        use_check({w, ": use mode in reset"});
        rst_n = 1'b1;
        use_check({w, ": use mode"});

        // ---- the sdo decoder: a line held low, a line held high
        check(!frame_accept(15'h0000), {w, ": decoder, line held low"}, "accepted");
        check(!frame_accept(15'h7fff), {w, ": decoder, line held high"}, "accepted");

        // ---- good tones: f targets on both sides of half-LSB boundaries (first and second trials,
        // both ends of the range), Q targets across the range
        if (!SILICON) begin
            integer cs[10];
            real qs[5];
            cs = '{2, 3, 32, 63, 64, 65, 96, 100, 125, 126};      // codes 1 ... 126
            qs = '{1.6, 12.4, 23.0, 40.5, 61.6};
            for (i = 0; i < 10; i++) begin
                c = cs[i];
                xb = x_boundary(c);
                for (k = 0; k < 2; k++) begin
                    model(xb + (k ? 0.03 : -0.03), qs[(2 * i + k) % 5], 11 + i);
                    if (i % 3 == 1) m.ph_off = 0.1 * (k ? 1.0 : -1.0);      // comp_ph's residual limit
                    if (i % 2 == 0) begin                                   // cancelled by the swap
                        m.am_off = (k ? 0.3 : -0.3);
                        // the offset moves each pass about 2.3 steps: keep both passes off the rails
                        if (m.q_t < 4.5) m.q_t = 4.5;
                        if (m.q_t > 58.5) m.q_t = 58.5;
                    end
                    ef = exp_f();
                    check(ef == (k ? c : c - 1) || (m.ph_off != 0.0 && ef == c - 1), $sformatf(
                          "%s: model, boundary of f code %0d %s", w, c, k ? "above" : "below"),
                          $sformatf("the model's expectation is %0d", ef));
                    good($sformatf("%s: good tone, f boundary %0d %s, Q %.1f", w, c, k ? "+" : "-", m.q_t), 0);
                end
            end
        end else begin
            real xs[6];
            real qs[6];
            // f: both ends, and targets at the first and second trials (x 32, 16, 48); Q: each
            // pass is moved about 2.3 steps by the detectors' offset, so kept 2.5 off the rails
            xs = '{0.8, 15.7, 29.6, 32.1, 47.3, 63.2};
            qs = '{4.7, 24.0, 33.2, 19.5, 58.4, 40.0};
            for (i = 0; i < 12; i++) begin
                model(xs[i % 6], qs[i % 6], 101 + i);
                good($sformatf("%s: good tone in noise, f %.1f, Q %.1f, seed %0d", w, xs[i % 6], qs[i % 6], 101 + i), 1);
            end
        end

        // ---- fail cases (the design review's list)
        model(30.3, 24.0, 201);
        m.a_ph = 0.0;
        m.ph_noise = 0.0;
        m.ph_off = 0.05;
        bad({w, ": no tone, quiet"}, 1, 0);
        for (i = 0; i < (SILICON ? 5 : 0); i++) begin
            model(30.3, 24.0, 211 + i);
            m.a_ph = 0.0;
            bad($sformatf("%s: no tone in noise, seed %0d", w, 211 + i), 1, 0);
        end
        model(30.3, 24.0, 221); m.stuck_ph = 0; bad({w, ": cmp_ph stuck at 0"}, 1, 0);
        model(30.3, 24.0, 222); m.stuck_ph = 1; bad({w, ": cmp_ph stuck at 1"}, 1, 0);
        model(30.3, 24.0, 223); m.stuck_am = 0; bad({w, ": cmp_am stuck at 0"}, 0, 1);
        model(30.3, 24.0, 224); m.stuck_am = 1; bad({w, ": cmp_am stuck at 1"}, 0, 1);
        // No tone in noise, a weak tone and a 2.05 MHz tone are fail cases at the silicon windows. The
        // short windows are for ngspice's noiseless transient: their 6 readings a decision cannot
        // tell these from a tone (a noiseless weak tone even trims right), so there they are run
        // and recorded, not counted.
        if (!SILICON) begin
            for (i = 0; i < 3; i++) begin
                model(30.3, 24.0, 511 + i); m.a_ph = 0.0; m.ph_noise = 0.9; m.ph_corr = 0.5;
                run_trim();
                $display("LOGIC: note %s: not counted, no tone in noise, seed %0d: status %02b, largest f margin %0d",
                         w, 511 + i, r_st, fmarg_max);
                model(30.3, 24.0, 531 + i); m.a_ph = 0.35; m.a_in = 0.8;
                run_trim();
                $display("LOGIC: note %s: not counted, tone 10x too weak, seed %0d: status %02b, largest f margin %0d",
                         w, 531 + i, r_st, fmarg_max);
                model(30.3, 24.0, 551 + i); m.ratio = 1.025; m.ph_off = 0.1 * i;
                run_trim();
                $display("LOGIC: note %s: not counted, tone at 2.05 MHz, seed %0d: status %02b, largest f margin %0d",
                         w, 551 + i, r_st, fmarg_max);
            end
        end
        if (SILICON) begin
            for (i = 0; i < 2; i++) begin
                model(30.3, 24.0, 231 + i); m.a_ph = 0.35; m.a_in = 0.8;
                bad($sformatf("%s: tone 10x too weak, seed %0d", w, 231 + i), 1, 0);
                model(30.3, 24.0, 233 + i); m.ratio = 1.025;
                bad($sformatf("%s: tone at 2.05 MHz, seed %0d", w, 233 + i), 1, 0);
            end
        end
        model(-2.0, 24.0, 241); bad({w, ": f target below the range"}, 0, 1);
        model(66.0, 24.0, 242); bad({w, ": f target above the range"}, 0, 1);
        model(30.3, -3.0, 243); bad({w, ": Q target below the range"}, 0, 1);
        model(30.3, 67.0, 244); bad({w, ": Q target above the range"}, 0, 1);
        // one Q pass railed alone: the detectors' offset puts pass 1 below 0; the mean is not 0
        model(30.3, 5.0, 245); m.am_off = 1.2; bad({w, ": Q pass 1 railed alone"}, 0, 1);
        model(30.3, 58.0, 246); m.am_off = -1.2; bad({w, ": Q pass 1 railed alone at 63"}, 0, 1);
        model(30.3, 5.0, 247); m.am_off = -1.2; bad({w, ": Q pass 0 railed alone"}, 0, 1);

        // ---- the vote, noiseless: readings flipped inside and outside the vote's window of decision 3
        // (trial bit 8 of {fc, fh}, kept in the reference; rejected, the later trials are kept)
        model(x_boundary(75) + 0.2, 24.0, 301);
        m.ph_noise = 0.0;
        m.ph_off = 0.0;
        m.am_noise = 0.0;                  // noiseless also for the restarts below
        run_trim();
        ref_f7 = r_f7; ref_q = r_q; ref_st = r_st;
        check(r_f7 == exp_f(), {w, ": vote reference"}, $sformatf("f %0d expected %0d", r_f7, exp_f()));
        // every reading outside the window flipped in decision 3 (kept, all 2 x FVOTE say lags)
        fdec_n = 3; flo1 = 0; fhi1 = FBIT - FVOTE - 2; flo2 = FBIT - 1; fhi2 = FBIT;
        run_trim();
        check(r_f7 == ref_f7 && r_st == ref_st, {w, ": vote, readings outside the window flipped"},
              $sformatf("f %0d status %02b, expected f %0d status %02b", r_f7, r_st, ref_f7, ref_st));
        // fewer than half of the readings flipped (whole periods: two readings each): the same decision
        fdec_n = 3; flo1 = FBIT - FVOTE - 1; fhi1 = FBIT - FVOTE - 1 + (FVOTE - 1) / 2; flo2 = 0; fhi2 = 0;
        run_trim();
        check(r_f7 == ref_f7, {w, ": vote, a minority flipped"}, $sformatf("f %0d expected %0d", r_f7, ref_f7));
        // exactly half flipped: a tie rejects (FVOTE odd: the first rising reading, then whole periods)
        fdec_n = 3; flo2 = 0; fhi2 = 0;
        if (FVOTE % 2 == 1) begin flo1 = FBIT - FVOTE - 2; fhi1 = flo1 + (FVOTE + 1) / 2; end
        else                begin flo1 = FBIT - FVOTE - 1; fhi1 = flo1 + FVOTE / 2; end
        run_trim();
        check(r_f7 == ((ref_f7 & ~15) | 7), {w, ": vote, a tie rejects"},
              $sformatf("f %0d expected %0d", r_f7, (ref_f7 & ~15) | 7));
        // every voted reading flipped: the decision reverses, the later ones follow the model
        fdec_n = 3; flo1 = FBIT - FVOTE - 2; fhi1 = FBIT - 1; flo2 = 0; fhi2 = 0;
        run_trim();
        check(r_f7 == ((ref_f7 & ~15) | 7) && r_st[1], {w, ": vote, all flipped"},
              $sformatf("f %0d tone_ok %0d expected f %0d tone_ok 1", r_f7, r_st[1], (ref_f7 & ~15) | 7));
        fdec_n = -1;

        // ---- a stuck-low sdo line decodes as fail
        sdo_stuck_low = 1'b1;
        run_trim();
        sdo_stuck_low = 1'b0;
        check(r_done && r_st == 2'b11 && !frame_accept(r_frame), {w, ": sdo held low reads fail"},
              $sformatf("status %02b frame %015b", r_st, r_frame));

        // ---- trim dropped and reset in every phase, raised again: the same codes
        for (k = 0; k < 2; k++) begin
            string how;
            how = k ? "reset" : "trim dropped";
            if (SILICON) begin
                interrupt($sformatf("%s: %s in f search", w, how), k, dut.S_FSRCH, 0, FBIT / 2, ref_f7, ref_q, ref_st);
                interrupt($sformatf("%s: %s in done", w, how), k, dut.S_DONE, 0, 9, ref_f7, ref_q, ref_st);
            end else begin
                interrupt($sformatf("%s: %s in warm-up", w, how), k, dut.S_WARM, 0, WARM / 2, ref_f7, ref_q, ref_st);
                interrupt($sformatf("%s: %s in f search", w, how), k, dut.S_FSRCH, 0, FBIT - 2, ref_f7, ref_q, ref_st);
                interrupt($sformatf("%s: %s in ring-down", w, how), k, dut.S_RING, 0, RING - AZQ, ref_f7, ref_q, ref_st);
                interrupt($sformatf("%s: %s in settle", w, how), k, dut.S_SETTL, 0, 3, ref_f7, ref_q, ref_st);
                interrupt($sformatf("%s: %s in Q pass 0", w, how), k, dut.S_QSRCH, 0, 5, ref_f7, ref_q, ref_st);
                interrupt($sformatf("%s: %s in Q pass 1", w, how), k, dut.S_QSRCH, 1, QBIT - 1, ref_f7, ref_q, ref_st);
                interrupt($sformatf("%s: %s in done, mid-frame", w, how), k, dut.S_DONE, 0, 7, ref_f7, ref_q, ref_st);
                interrupt($sformatf("%s: %s in done, after the frame", w, how), k, dut.S_DONE, 0, 15, ref_f7, ref_q,
                          ref_st);
            end
        end
        trim = 1'b0;
        use_check({w, ": use mode after the trims"});

        $display("LOGIC: end checks=%0d fails=%0d", checks, fails);
        $finish;
    end
endmodule
