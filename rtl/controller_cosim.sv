// ---------------------------------------------------------------------------
// controller_cosim.sv    controller wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------

// vlnggen reorders ports, so the wrapper keeps exactly one input vector and
// one output vector. d_cosim maps its node lists MSB first.
module controller_cosim #(
    parameter int N_I        = 4,
    parameter int M          = 8,
    parameter int GUARD      = 3,
    parameter int HI_HOLD    = 2,
    parameter bit BACK_TWICE = 1'b1
) (
    input  logic [6:0]  pins,
    output logic [23:0] on
);

    logic clk_g;
    logic en;
    logic fdr_en;
    logic hi;
    logic lo;
    logic lo1;
    logic lo2;

    assign {clk_g, en, fdr_en, hi, lo, lo1, lo2} = pins;

    controller #(
        .N_I        (N_I),
        .M          (M),
        .GUARD      (GUARD),
        .HI_HOLD    (HI_HOLD),
        .BACK_TWICE (BACK_TWICE)
    ) core (
        .clk    (clk_g),
        .rst_n  (en),
        .fdr_en (fdr_en),
        .hi     (hi),
        .lo     (lo),
        .lo1    (lo1),
        .lo2    (lo2),
        .on     (on)
    );

endmodule
