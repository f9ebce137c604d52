// Reset test of the trim controller (rtl/ctrl.sv) in Icarus. From power-up every input is unknown
// (clk, rst_n aside: rst_n is low from time 0); the pins and trim take random values, clk starts,
// and while rst_n is low the outputs are sampled at every clk edge. After rst_n's release the
// comparator inputs and trim change at random (trim dropped and raised, rst_n pulsed now and then,
// asynchronous to clk) and every output is sampled at every clk edge. Each output bit unknown
// (X or Z) at a sample counts once:
//   RESET: x <time> <output>
// and the run ends with   RESET: end samples=<n> x=<m> states=<h>, h the states visited after a
// release (bit k: state k; the first seed holds trim high to reach done).
`timescale 1ns/1ps

module ctrl_reset_tb;
    parameter int WARM   = 48;
    parameter int FBIT   = 24;
    parameter int FVOTE  = 3;
    parameter int FMARG  = 2;
    parameter int SEEDS  = 4;
    parameter int CLKS   = 3000;     // clk periods after release, per seed

    localparam real TCLK = 500.0;

    logic       clk, rst_n, trim, fh_pin, cmp_ph, cmp_am;
    logic [5:0] fc_pin, qc_pin;
    logic [5:0] fc, qc;
    logic       fh, iso, gin_off, gin_q, az, phen, swa, swb, pdrst, ten, done, sdo;

    ctrl #(.WARM(WARM), .FBIT(FBIT), .FVOTE(FVOTE), .FMARG(FMARG)) dut (.*);

    integer samples = 0, xs = 0;
    bit     sampling = 1'b0;
    logic [7:0] visited = '0;
    always @(posedge clk) if (sampling && rst_n === 1'b1 && !$isunknown(dut.state)) visited[dut.state] = 1'b1;
    integer seed;

    wire [23:0] outs = {fc, fh, qc, iso, gin_off, gin_q, az, phen, swa, swb, pdrst, ten, done, sdo};
    string names [24];
    initial names = '{"fc5", "fc4", "fc3", "fc2", "fc1", "fc0", "fh", "qc5", "qc4", "qc3", "qc2", "qc1", "qc0",
                      "iso", "gin_off", "gin_q", "az", "phen", "swa", "swb", "pdrst", "ten", "done", "sdo"};

    always @(clk) if (sampling && (clk === 1'b0 || clk === 1'b1)) begin
        integer k;
        #0.1;     // after the edge's updates
        samples = samples + 1;
        for (k = 0; k < 24; k++)
            if (outs[23 - k] === 1'bx || outs[23 - k] === 1'bz) begin
                xs = xs + 1;
                $display("RESET: x %0t %s", $time, names[k]);
            end
    end

    initial begin : main
        integer s;
        for (s = 0; s < SEEDS; s++) begin
            seed = 1000 + s;
            // power-up: every input unknown, rst_n low
            sampling = 1'b0;
            clk = 1'bx; trim = 1'bx; cmp_ph = 1'bx; cmp_am = 1'bx;
            fc_pin = 'x; fh_pin = 1'bx; qc_pin = 'x;
            rst_n = 1'b0;
            #(1000.0 + 37.0 * s);
            // the tester drives the pins and trim; clk starts; the comparators stay unknown
            {fc_pin, fh_pin, qc_pin} = $random(seed);
            trim = $random(seed);
            clk = 1'b0;
            sampling = 1'b1;
            repeat (8) begin
                #(TCLK / 2.0) clk = ~clk;
                #(TCLK / 2.0) clk = ~clk;
            end
            // release between edges; then random inputs
            #(TCLK / 4.0 + 11.0);
            rst_n = 1'b1;
            if (s == 0) trim = 1'b1;
            fork
                begin : clocks
                    integer a;
                    for (a = 0; a < 2 * CLKS; a++) #(TCLK / 2.0) clk = ~clk;
                end
                begin : comparators
                    // a new random level at random times, about twice a period
                    forever begin
                        #(($random(seed) & 32'hff) * 1.0 + 1.3);
                        cmp_ph = $random(seed);
                        cmp_am = $random(seed);
                    end
                end
                begin : controls
                    // trim held most of the time, dropped or raised now and then; rst_n pulsed
                    forever begin
                        #(TCLK * 50.0 + 3.7);
                        if (s == 0) continue;
                        case ($random(seed) & 32'h7)
                            0: trim = ~trim;
                            1: begin rst_n = 1'b0; #(TCLK * 1.3); rst_n = 1'b1; end
                            2: {fc_pin, fh_pin, qc_pin} = $random(seed);
                            default: trim = 1'b1;
                        endcase
                    end
                end
            join_any                 // the clocks end the seed
            disable fork;
            sampling = 1'b0;
            rst_n = 1'b0;
            #(TCLK);
        end
        $display("RESET: end samples=%0d x=%0d states=%02h", samples, xs, visited);
        $finish;
    end
endmodule
