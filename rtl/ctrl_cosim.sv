// ngspice d_cosim wrapper of ctrl: one input vector and one output vector.
// In the deck, the nodes of each [ ] list map onto these vectors most significant bit first.
//   i = {clk, rst_n, trim, cmp_ph, cmp_am, fc_pin[5:0], fh_pin, qc_pin[5:0]}       (18 bits)
//   o = {fc[5:0], fh, qc[5:0], iso, gin_off, gin_q, az, phen, swa, swb, pdrst, ten, done, sdo} (24 bits)
// The window parameters are set at compile time (iverilog -P), see the trim bench.
`timescale 1ns/1ps

module ctrl_cosim #(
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
    input  logic [17:0] i,
    output logic [23:0] o
);
    ctrl #(
        .WARM(WARM), .AZ(AZ), .PHLEAD(PHLEAD), .FBIT(FBIT), .RING(RING), .PDRST(PDRST), .AZQ(AZQ), .SETTLE(SETTLE),
        .QBIT(QBIT), .FVOTE(FVOTE), .QVOTE(QVOTE), .FMARG(FMARG)
    ) u_ctrl (
        .clk    (i[17]),
        .rst_n  (i[16]),
        .trim   (i[15]),
        .cmp_ph (i[14]),
        .cmp_am (i[13]),
        .fc_pin (i[12:7]),
        .fh_pin (i[6]),
        .qc_pin (i[5:0]),
        .fc     (o[23:18]),
        .fh     (o[17]),
        .qc     (o[16:11]),
        .iso    (o[10]),
        .gin_off(o[9]),
        .gin_q  (o[8]),
        .az     (o[7]),
        .phen   (o[6]),
        .swa    (o[5]),
        .swb    (o[4]),
        .pdrst  (o[3]),
        .ten    (o[2]),
        .done   (o[1]),
        .sdo    (o[0])
    );
    // The co-simulation's own record of the codes and the status, printed on each change of done:
    // the trim bench checks that the codes on the analog side at the end are the ones the
    // controller drove, and prints the status (registered on the edge that raises done; read as 0
    // outside done).
    always @(o[1])
        $display("ctrl_cosim: t=%0t done=%b fc=%0d fh=%0d qc=%0d tone_ok=%b range_ok=%b", $time, o[1], o[23:18],
                 o[17], o[16:11], o[1] & u_ctrl.tone_ok, o[1] & u_ctrl.range_ok);

    // One line per decision at its end (the clk rising edge that makes it, read before the edge's
    // updates): the search (f, q0 for swa = 0, q1 for swa = 1), the decision's index, its trial
    // code, whether the trial bit is kept, the readings that said keep over all readings voted,
    // and the toggles of the decision's comparator (cmp_ph in f, cmp_am in Q) inside its window.
    // At the end of each Q pass, that pass's code (before the rounded mean).
    integer ph_toggles = 0;
    integer am_toggles = 0;
    always @(i[14]) ph_toggles = ph_toggles + 1;
    always @(i[13]) am_toggles = am_toggles + 1;
    wire in_f = u_ctrl.run && (u_ctrl.state == u_ctrl.S_FSRCH);
    wire in_q = u_ctrl.run && (u_ctrl.state == u_ctrl.S_QSRCH);
    always @(posedge i[17]) begin
        if (in_f && u_ctrl.last_f)
            $display("ctrl_cosim: t=%0t search=f decision=%0d fc=%0d fh=%0d kept=%0d votes=%0d/%0d toggles=%0d",
                     $time, u_ctrl.bitn, u_ctrl.fsar[6:1], u_ctrl.fsar[0], u_ctrl.win_f, u_ctrl.votes_f,
                     2 * FVOTE, ph_toggles);
        if (in_q && u_ctrl.last_q) begin
            $display("ctrl_cosim: t=%0t search=q%0d decision=%0d qc=%0d kept=%0d votes=%0d/%0d toggles=%0d",
                     $time, u_ctrl.pass, u_ctrl.bitn, u_ctrl.qsar, u_ctrl.win_q, u_ctrl.votes_q, QVOTE,
                     am_toggles);
            if (u_ctrl.bitn == 3'd5)
                $display("ctrl_cosim: t=%0t pass=%0d qc=%0d", $time, u_ctrl.pass, u_ctrl.qnext);
        end
        // each window's count starts at the edge that starts it
        if (!in_f || u_ctrl.last_f) ph_toggles = 0;
        if (!in_q || u_ctrl.last_q) am_toggles = 0;
    end
endmodule
