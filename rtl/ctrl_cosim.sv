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
    parameter int QVOTE  = 3
) (
    input  logic [17:0] i,
    output logic [23:0] o
);
    ctrl #(
        .WARM(WARM), .AZ(AZ), .PHLEAD(PHLEAD), .FBIT(FBIT), .RING(RING), .PDRST(PDRST), .AZQ(AZQ), .SETTLE(SETTLE),
        .QBIT(QBIT), .FVOTE(FVOTE), .QVOTE(QVOTE)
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
    // The co-simulation's own record of the codes, printed on each change of done: the trim bench
    // checks that the codes on the analog side at the end are the ones the controller drove.
    always @(o[1])
        $display("ctrl_cosim: t=%0t done=%b fc=%0d fh=%0d qc=%0d", $time, o[1], o[23:18], o[17], o[16:11]);
endmodule
