// ---------------------------------------------------------------------------
// reset_tb.sv            controller outputs known after reset, X start
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb #(
    parameter int N_I     = 4,
    parameter int M       = 8,
    parameter int GUARD   = 3,
    parameter int HI_HOLD = 2,
    parameter bit BACK_TWICE = 1'b1,
    parameter int CHECKED = 400
);

    localparam int  CASES      = 4;
    localparam int  SYNC_EDGES = 2;
    localparam real HALF_NS    = 1.25;

    // -----------------------------------------------------------------------
    // Clock and decisions
    // -----------------------------------------------------------------------

    // The decisions change on the falling edge from a 16-bit LFSR, and
    // fdr_en drops for about one period in sixteen. Case static_inputs keeps
    // its own decisions fixed through reset and the synchroniser.
    logic        clk    = 1'b0;
    logic [15:0] lfsr   = 16'hace1;
    logic        hi     = 1'b0;
    logic        lo     = 1'b1;
    logic        lo1    = 1'b1;
    logic        lo2    = 1'b0;
    logic        fdr_en = 1'b1;
    logic        frozen = 1'b1;

    always #(HALF_NS) clk = ~clk;

    always @(negedge clk) begin
        lfsr   <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        hi     <= lfsr[0] & lfsr[1];
        lo     <= lfsr[2] | lfsr[3];
        lo1    <= lfsr[2] & lfsr[4];
        lo2    <= lfsr[2] & lfsr[4] & lfsr[5];
        fdr_en <= |lfsr[11:8];
    end

    // -----------------------------------------------------------------------
    // One controller for each case
    // -----------------------------------------------------------------------

    // Set where declared, so that case low_from_start has no falling edge
    logic [CASES-1:0] rst_n = 4'b11x0;
    logic [23:0]      on [CASES];
    int               unknown [CASES];
    int               checked [CASES];
    int               at_start [CASES];
    logic [CASES-1:0] done = '0;

    for (genvar k = 0; k < CASES; k++) begin : gen_case
        logic hi_k, lo_k, lo1_k, lo2_k, fdr_en_k;

        if (k == 3) begin : gen_frozen
            assign hi_k     = frozen ? 1'b0 : hi;
            assign lo_k     = frozen ? 1'b1 : lo;
            assign lo1_k    = frozen ? 1'b1 : lo1;
            assign lo2_k    = frozen ? 1'b1 : lo2;
            assign fdr_en_k = frozen ? 1'b1 : fdr_en;
        end else begin : gen_live
            assign hi_k     = hi;
            assign lo_k     = lo;
            assign lo1_k    = lo1;
            assign lo2_k    = lo2;
            assign fdr_en_k = fdr_en;
        end

        controller #(.N_I(N_I), .M(M), .GUARD(GUARD), .HI_HOLD(HI_HOLD),
                     .BACK_TWICE(BACK_TWICE)) dut (
            .clk    (clk),
            .rst_n  (rst_n[k]),
            .fdr_en (fdr_en_k),
            .hi     (hi_k),
            .lo     (lo_k),
            .lo1    (lo1_k),
            .lo2    (lo2_k),
            .on     (on[k])
        );
    end

    // -----------------------------------------------------------------------
    // Check after release
    // -----------------------------------------------------------------------

    // Icarus 13 reports every bit unknown for $isunknown(on[k][i]) with both
    // indices variable, so the word is passed in and each bit compared.
    function automatic int unknown_bits(input logic [23:0] word);
        int count = 0;
        for (int i = 0; i < 24; i++)
            if (word[i] !== 1'b0 && word[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // on is read on each falling edge from the one after the second rising
    // edge after rst_n rises, so every period in which the registers act
    // starts from a checked value.
    task automatic check(input int k);
        repeat (SYNC_EDGES) @(posedge clk);
        repeat (CHECKED) begin
            @(negedge clk);
            checked[k]++;
            unknown[k] += unknown_bits(on[k]);
        end
        done[k] = 1'b1;
    endtask

    // unknown bits just before each case's reset, to show the X start
    initial begin
        #0.5 at_start[0] = unknown_bits(on[0]);
        repeat (3) @(negedge clk);
        #0.2 at_start[1] = unknown_bits(on[1]);
        repeat (5) @(negedge clk);
        #0.2 at_start[2] = unknown_bits(on[2]);
        at_start[3] = unknown_bits(on[3]);
    end

    // Releases come 0.3 ns after a falling edge, clear of both edges
    task automatic release_after(input int k, input int periods);
        repeat (periods) @(negedge clk);
        #0.3 rst_n[k] = 1'b1;
    endtask

    // low from time 0 with the clock running
    initial begin
        release_after(0, 6);
        check(0);
    end

    // unknown from time 0, then low
    initial begin
        repeat (3) @(negedge clk);
        #0.3 rst_n[1] = 1'b0;
        release_after(1, 4);
        check(1);
    end

    // a 0.5 ns pulse between two rising edges
    initial begin
        repeat (8) @(negedge clk);
        #0.3 rst_n[2] = 1'b0;
        #0.5 rst_n[2] = 1'b1;
        check(2);
    end

    // the same pulse with the decisions held until the registers act
    initial begin
        repeat (8) @(negedge clk);
        #0.3 rst_n[3] = 1'b0;
        #0.5 rst_n[3] = 1'b1;
        fork
            check(3);
            begin
                repeat (SYNC_EDGES + 1) @(posedge clk);
                @(negedge clk) frozen <= 1'b0;
            end
        join
    end

    // -----------------------------------------------------------------------
    // Report
    // -----------------------------------------------------------------------

    initial begin
        wait (&done);
        $display("case low_from_start at_start %0d checked %0d unknown %0d",
                 at_start[0], checked[0], unknown[0]);
        $display("case unknown_then_low at_start %0d checked %0d unknown %0d",
                 at_start[1], checked[1], unknown[1]);
        $display("case short_pulse at_start %0d checked %0d unknown %0d",
                 at_start[2], checked[2], unknown[2]);
        $display("case static_inputs at_start %0d checked %0d unknown %0d",
                 at_start[3], checked[3], unknown[3]);
        $display("reset test done");
        $finish;
    end

endmodule
