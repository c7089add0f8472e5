// ---------------------------------------------------------------------------
// controller.sv          thermometer shift-register switch controller
// ---------------------------------------------------------------------------

module controller #(
    parameter int N_I = 2,
    parameter int M   = 8
) (
    input  logic        clk_n,
    input  logic        rst_n,
    input  logic        fdr_en,
    input  logic        hi,
    input  logic        lo,
    input  logic        lo1,
    input  logic        lo2,
    output logic [23:0] on
);

    localparam int DIV_WIDTH  = (N_I > 1) ? $clog2(N_I) : 1;
    localparam int RAMP_WIDTH = (M > 1) ? $clog2(M) : 1;

    localparam logic [DIV_WIDTH-1:0]  DIV_LAST  = DIV_WIDTH'(N_I - 1);
    localparam logic [RAMP_WIDTH-1:0] RAMP_LAST = RAMP_WIDTH'(M - 1);

    // -----------------------------------------------------------------------
    // Parameter range
    // -----------------------------------------------------------------------

    if (N_I < 1 || N_I > 4) begin : gen_bad_n_i
        $error("controller: N_I must be 1 to 4");
    end

    if (M < 1 || M > 8) begin : gen_bad_m
        $error("controller: M must be 1 to 8");
    end

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------

    logic reset_meta;
    logic reset_sync_n;

    always_ff @(posedge clk_n or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // -----------------------------------------------------------------------
    // Move decision
    // -----------------------------------------------------------------------

    // Wake and lo1 state are held inverted (wake_done, lo1_spent) so that
    // every flop clears to 0 in reset. A simulator that starts with rst_n
    // already low sees no reset edge and still begins in the reset state.
    // The wake ends on the first sample with lo1 low or hi high. That edge
    // removes six switches whatever fdr_en is, and sets the guard.
    logic                  wake_done;
    logic                  lo1_spent;
    logic                  guard;
    logic [DIV_WIDTH-1:0]  div;
    logic [RAMP_WIDTH-1:0] ramp;

    typedef enum logic [2:0] {
        MOVE_HOLD,
        MOVE_UP1,
        MOVE_DOWN1,
        MOVE_UP3,
        MOVE_UP6,
        MOVE_DOWN6
    } move_t;

    move_t move;
    logic  wake_ramp;
    logic  wake_exit;
    logic  six_move;
    logic  lo1_move;

    assign wake_ramp = !wake_done && lo1 && !hi;
    assign wake_exit = !wake_done && !wake_ramp;

    always_comb begin
        move     = MOVE_HOLD;
        six_move = 1'b0;
        lo1_move = 1'b0;

        if (wake_ramp) begin
            if (ramp == RAMP_LAST)
                move = MOVE_UP1;
        end else if (wake_exit) begin
            move     = MOVE_DOWN6;
            six_move = 1'b1;
        end else if (hi && fdr_en && !guard) begin
            move     = MOVE_DOWN6;
            six_move = 1'b1;
        end else if (lo2 && fdr_en && !guard) begin
            move     = MOVE_UP6;
            six_move = 1'b1;
        end else if (lo1 && fdr_en && !lo1_spent) begin
            move     = MOVE_UP3;
            lo1_move = 1'b1;
        end else if (div == DIV_LAST) begin
            if (lo)
                move = MOVE_UP1;
            else
                move = MOVE_DOWN1;
        end
    end

    // -----------------------------------------------------------------------
    // Shift muxes
    // -----------------------------------------------------------------------

    logic [23:0] shift_up1;
    logic [23:0] shift_down1;
    logic [23:0] shift_up3;
    logic [23:0] shift_up6;
    logic [23:0] shift_down6;
    logic [23:0] on_next;

    assign shift_up1   = {on[22:0], 1'b1};
    assign shift_down1 = {1'b0, on[23:1]};
    assign shift_up3   = {on[20:0], 3'b111};
    assign shift_up6   = {on[17:0], 6'b111111};
    assign shift_down6 = {6'b000000, on[23:6]};

    always_comb begin
        case (move)
            MOVE_UP1:   on_next = shift_up1;
            MOVE_DOWN1: on_next = shift_down1;
            MOVE_UP3:   on_next = shift_up3;
            MOVE_UP6:   on_next = shift_up6;
            MOVE_DOWN6: on_next = shift_down6;
            default:    on_next = on;
        endcase
    end

    // -----------------------------------------------------------------------
    // State registers
    // -----------------------------------------------------------------------

    always_ff @(posedge clk_n or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            on        <= '0;
            wake_done <= 1'b0;
            lo1_spent <= 1'b0;
            guard     <= 1'b0;
            div       <= '0;
            ramp      <= '0;
        end else begin
            on        <= on_next;
            wake_done <= wake_done || wake_exit;
            lo1_spent <= lo && (lo1_spent || lo1_move);
            guard     <= six_move;
            div       <= (div == DIV_LAST) ? '0 : div + 1'b1;

            if (wake_ramp)
                ramp <= (ramp == RAMP_LAST) ? '0 : ramp + 1'b1;
        end
    end

endmodule
