// Cantrim trim controller.
//
// It trims the filter against the tester tone: a successive-approximation search of the
// frequency code {fc, fh} on the phase comparator (cmp_ph), then two searches of the Q code on
// the amplitude comparator (cmp_am), with the detectors swapped in the second, whose rounded mean
// is the Q code. In done it holds the codes and shifts them out on sdo with two status bits
// (tone_ok, range_ok) for the tester; with trim = 0 it passes the code pins through.
// The phases, their lengths and outputs are tabled in doc/ctrl_phases.md.
//
// Vote timing. cmp_ph and cmp_am are asynchronous to clk: each edge's reading passes a
// two-flip-flop synchroniser clocked on that edge, so the f vote counts the readings of rising
// edges FBIT-FVOTE-2 ... FBIT-3 of the window (edge k ends its period k, from 0) and of the
// falling edge after each; all see the window's trial code (FVOTE <= FBIT - 2; Q likewise, rising
// edges only, QVOTE <= QBIT - 2). A rising-edge reading of A1 below zero and a falling-edge
// reading above zero each say 'A1 lags the tone' (f0 low); a static offset after A1 moves both
// edges' readings the same way and cancels in their sum. An f trial bit is kept when more than
// half of the 2 x FVOTE readings say 'lags'; a tie rejects it. A Q trial bit is kept when more
// than half of QVOTE readings of cmp_am XOR swa say output > input (too little damping).
//
// Fail rules (status, sent after the codes; 1 = good). The codes are always the searches' results.
//   tone_ok  = some f decision was decisive: max over the 7 decisions of |votes_f - FVOTE| is at
//              least FMARG. No tone, a stuck cmp_ph, a tone far too weak or off the clk's
//              frequency leave every decision near a tie.
//   range_ok = no search railed: {fc, fh} is neither 0000000 nor 1111111, and neither Q pass's
//              own result (before the mean) is 0 or 63. A true code in a range's end step is
//              flagged too, as the 2-LSB code margin asks.
// Both are formed on the edge that enters done (the f rail registered when the f search ends).
// sdo in done: fc[5..0], fh, qc[5..0], tone_ok, range_ok (15 bits, MSB first), one a clk period
// from done's first period, then low.
// Dropping trim returns to use at once; raising it again restarts from warm-up.
`timescale 1ns/1ps

// FBIT and FVOTE default to the silicon values: A1's thermal noise (about 0.5 mV rms against a
// sampled signal of under 1 mV far from tune) is averaged by voting each frequency bit over
// FVOTE = 300 readings of each clk edge (600 in all). ngspice's transient is noiseless, so its
// bench overrides them with FBIT = 24, FVOTE = 3, the plan's first windows. The Q decisions read
// the peak detectors, which filter the noise themselves: QVOTE = 3.
// FMARG: the margin |votes_f - FVOTE| that one f decision must reach for tone_ok. 100 at
// FVOTE = 300 lies between the margins of a comparator model with A1's noise (design review of
// the status bits): 13-26 with no tone, 53 with a tone 10x too weak and 269-282 on a good tone.
// No noise bench sets it yet. The ngspice bench's short windows (FVOTE = 3, noiseless, every
// reading of a decision alike away from tune) pass FMARG = 2.
module ctrl #(
    parameter int WARM   = 128,
    parameter int AZ     = 8,
    parameter int PHLEAD = 8,
    parameter int FBIT   = 320,
    parameter int RING   = 52,
    parameter int PDRST  = 16,
    parameter int AZQ    = 20,
    parameter int SETTLE = 16,
    parameter int QBIT   = 32,
    parameter int FVOTE  = 300,
    parameter int QVOTE  = 3,
    parameter int FMARG  = 100
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic [5:0] fc_pin,
    input  logic       fh_pin,
    input  logic [5:0] qc_pin,
    input  logic       cmp_ph,
    input  logic       cmp_am,
    output logic [5:0] fc,
    output logic       fh,
    output logic [5:0] qc,
    output logic       iso,
    output logic       gin_off,
    output logic       gin_q,
    output logic       az,
    output logic       phen,
    output logic       swa,
    output logic       swb,
    output logic       pdrst,
    output logic       ten,
    output logic       done,
    output logic       sdo
);

    typedef enum logic [2:0] {
        S_IDLE  = 3'd0,
        S_WARM  = 3'd1,
        S_FSRCH = 3'd2,
        S_RING  = 3'd3,
        S_SETTL = 3'd4,
        S_QSRCH = 3'd5,
        S_DONE  = 3'd6
    } state_t;

    function automatic int maxi(input int a, input int b);
        return (a > b) ? a : b;
    endfunction
    // window counter: holds 0 ... the longest window less 1 (FBIT 320: 9 bits)
    localparam int CW = $clog2(maxi(maxi(maxi(WARM, FBIT), maxi(RING, SETTLE)), QBIT));
    // vote counter: holds 0 ... 2 x FVOTE readings (FVOTE 300: 600, 10 bits) and 0 ... QVOTE
    localparam int VW = $clog2(maxi(2 * FVOTE, QVOTE) + 1);

    // every reading voted must see the window's trial code (see the header)
    if (FVOTE > FBIT - 2 || QVOTE > QBIT - 2) begin : g_vote_check
        $error("ctrl: FVOTE must be at most FBIT - 2 and QVOTE at most QBIT - 2");
    end
    // a margin above FVOTE can never be reached; one of 0 is met by every decision
    if (FMARG > FVOTE || FMARG < 1) begin : g_marg_check
        $error("ctrl: FMARG must be 1 ... FVOTE");
    end

    state_t        state;
    logic [CW-1:0] cnt;       // clk periods into the present window
    logic [2:0]    bitn;      // decision index within a search
    logic [6:0]    fsar;      // {fc, fh} under search
    logic [5:0]    qsar;      // Q code under search
    logic [5:0]    qfirst;    // result of the swa = 0 search
    logic          pass;      // 0: swa = 0 search, 1: swa = 1 search
    logic [VW-1:0] votes;     // readings for 'keep' within the vote window
    logic [3:0]    shcnt;     // shift-out position
    logic [14:0]   shreg;     // fc[5..0], fh, qc[5..0], tone_ok, range_ok
    logic          fdec;      // some f decision so far was decisive (margin >= FMARG)
    logic          frail;     // the f search ended at 0000000 or 1111111
    logic          qrail;     // the swa = 0 Q pass ended at 0 or 63
    logic          tone_ok;   // status, formed on the edge that enters done
    logic          range_ok;
    logic [1:0]    ph_s;      // cmp_ph through two flip-flops on clk's rising edge: it is asynchronous
    logic [1:0]    ph_n;      // cmp_ph through two flip-flops on clk's falling edge
    logic [1:0]    am_s;      // cmp_am likewise

    // The vote: the synchronised readings are counted on the last N rising edges of a window of
    // length LEN.
    function automatic logic in_vote(input logic [CW-1:0] c, input int len, input int n);
        return (c >= CW'(len - n));
    endfunction

    wire last_f = (cnt == CW'(FBIT - 1));
    wire last_q = (cnt == CW'(QBIT - 1));
    // The synchronisers' outputs at rising edge k hold cmp_ph at rising edge k-2 (ph_s[1]) and at
    // the falling edge between rising edges k-2 and k-1 (ph_n[1], stable for half a period).
    wire lag_r  = ~ph_s[1];               // A1 below zero at the tone's rising crossing: lags
    wire lag_n  =  ph_n[1];               // A1 above zero at the tone's falling crossing: lags
    wire keep_q = am_s[1] ^ pass;         // output above input: too little damping

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph_s <= '0;
            am_s <= '0;
        end else begin
            ph_s <= {ph_s[0], cmp_ph};
            am_s <= {am_s[0], cmp_am};
        end
    end
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) ph_n <= '0;
        else        ph_n <= {ph_n[0], cmp_ph};
    end
    wire [VW-1:0] votes_f = votes + VW'(lag_r) + VW'(lag_n);
    wire [VW-1:0] votes_q = votes + VW'(keep_q);
    wire win_f = (votes_f > VW'(FVOTE));       // more than half of 2 x FVOTE; a tie rejects
    wire win_q = (votes_q > VW'(QVOTE / 2));
    // the f decision's margin |votes_f - FVOTE| reaches FMARG
    wire decisive_f = (votes_f >= VW'(FVOTE + FMARG)) || (votes_f <= VW'(FVOTE - FMARG));
    wire [6:0] fbit = 7'b100_0000 >> bitn;  // trial bit of the f search, fc[5] first, fh last
    wire [5:0] qbit = 6'b10_0000 >> bitn;
    wire [5:0] qnext = win_q ? qsar : (qsar & ~qbit);  // code with the present decision made
    wire [6:0] qsum = {1'b0, qfirst} + {1'b0, qnext} + 7'd1;
    wire [6:0] fnext = win_f ? fsar : (fsar & ~fbit);  // {fc, fh} with the present decision made
    wire       qnext_rail = (qnext == 6'd0) || (qnext == 6'd63);
    // no search railed, with the last Q decision made (range_ok at the edge that enters done)
    wire       range_now = !(frail || qrail || qnext_rail);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= S_IDLE;
            cnt    <= '0;
            bitn   <= '0;
            fsar   <= 7'b100_0000;
            qsar   <= 6'b10_0000;
            qfirst <= '0;
            pass   <= 1'b0;
            votes  <= '0;
            shcnt  <= '0;
            shreg  <= '0;
            fdec     <= 1'b0;
            frail    <= 1'b0;
            qrail    <= 1'b0;
            tone_ok  <= 1'b0;
            range_ok <= 1'b0;
        end else if (!trim) begin
            state  <= S_IDLE;
            cnt    <= '0;
            bitn   <= '0;
            fsar   <= 7'b100_0000;
            qsar   <= 6'b10_0000;
            pass   <= 1'b0;
            votes  <= '0;
            shcnt  <= '0;
            shreg  <= '0;
            fdec     <= 1'b0;
            frail    <= 1'b0;
            qrail    <= 1'b0;
            tone_ok  <= 1'b0;
            range_ok <= 1'b0;
        end else begin
            cnt <= cnt + 1'b1;
            case (state)
                S_IDLE: begin
                    state <= S_WARM;
                    cnt   <= '0;
                end
                S_WARM: if (cnt == CW'(WARM - 1)) begin
                    state <= S_FSRCH;
                    cnt   <= '0;
                    votes <= '0;
                end
                S_FSRCH: begin
                    if (in_vote(cnt, FBIT, FVOTE)) votes <= votes_f;
                    if (last_f) begin
                        cnt   <= '0;
                        votes <= '0;
                        // clear the trial bit if lost, set the next one
                        fsar  <= fnext | (fbit >> 1);
                        if (decisive_f) fdec <= 1'b1;
                        if (bitn == 3'd6) begin
                            state <= S_RING;
                            bitn  <= '0;
                            frail <= (fnext == 7'd0) || (fnext == 7'd127);
                        end else begin
                            bitn <= bitn + 1'b1;
                        end
                    end
                end
                S_RING: if (cnt == CW'(RING - 1)) begin
                    state <= S_SETTL;
                    cnt   <= '0;
                end
                S_SETTL: if (cnt == CW'(SETTLE - 1)) begin
                    state <= S_QSRCH;
                    cnt   <= '0;
                    votes <= '0;
                end
                S_QSRCH: begin
                    if (in_vote(cnt, QBIT, QVOTE)) votes <= votes_q;
                    if (last_q) begin
                        cnt   <= '0;
                        votes <= '0;
                        if (bitn == 3'd5) begin
                            bitn <= '0;
                            if (!pass) begin
                                qfirst <= qnext;
                                qrail  <= qnext_rail;
                                qsar   <= 6'b10_0000;
                                pass   <= 1'b1;
                            end else begin
                                qsar     <= qsum[6:1];
                                state    <= S_DONE;
                                tone_ok  <= fdec;
                                range_ok <= range_now;
                                shreg    <= {fsar, qsum[6:1], fdec, range_now};
                                shcnt    <= '0;
                            end
                        end else begin
                            qsar <= qnext | (qbit >> 1);
                            bitn <= bitn + 1'b1;
                        end
                    end
                end
                S_DONE: begin
                    cnt <= cnt;
                    if (shcnt != 4'd15) begin
                        shcnt <= shcnt + 1'b1;
                        shreg <= {shreg[13:0], 1'b0};
                    end
                end
                default: state <= S_IDLE;
            endcase
        end
    end

    // Outputs, decoded from the state; dropping trim returns to use at once.
    logic run;
    assign run = trim && rst_n && (state != S_IDLE);

    always_comb begin
        fc      = fc_pin;
        fh      = fh_pin;
        qc      = qc_pin;
        iso     = 1'b0;
        gin_off = 1'b0;
        gin_q   = 1'b0;
        az      = 1'b0;
        phen    = 1'b0;
        swa     = 1'b0;
        swb     = 1'b0;
        pdrst   = 1'b0;
        ten     = 1'b0;
        done    = 1'b0;
        sdo     = 1'b0;
        if (run) begin
            fc  = fsar[6:1];
            fh  = fsar[0];
            qc  = 6'd32;
            ten = 1'b1;
            case (state)
                S_WARM: begin
                    iso     = 1'b1;
                    gin_off = 1'b1;
                    fh      = 1'b0;
                    pdrst   = (cnt < CW'(WARM / 2));
                    az      = (cnt >= CW'(WARM - AZ));
                    phen    = (cnt >= CW'(WARM - AZ - PHLEAD));
                end
                S_FSRCH: begin
                    iso   = 1'b1;
                    gin_q = 1'b1;
                    phen  = 1'b1;
                end
                S_RING: begin
                    gin_off = 1'b1;
                    pdrst   = (cnt >= CW'(RING - AZQ - PDRST)) && (cnt < CW'(RING - AZQ));
                    az      = (cnt >= CW'(RING - AZQ));
                    swb     = (cnt >= CW'(RING - AZQ - 1));
                end
                S_SETTL: swb = (cnt == '0);
                S_QSRCH: begin
                    qc  = qsar;
                    swa = pass;
                    swb = pass;
                end
                S_DONE: begin
                    qc   = qsar;
                    ten  = 1'b0;
                    done = 1'b1;
                    sdo  = (shcnt != 4'd15) ? shreg[14] : 1'b0;
                end
                default: ;
            endcase
        end
    end

endmodule
