// ---------------------------------------------------------------------------
// controller.sv          thermometer shift-register switch controller
// ---------------------------------------------------------------------------

module controller #(
    parameter int N_I        = 4,
    parameter int M          = 8,
    parameter int GUARD      = 3,
    parameter int HI_HOLD    = 2,
    parameter bit BACK_TWICE = 1'b1
) (
    input  logic        clk,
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

    if (GUARD < 1 || GUARD > 3) begin : gen_bad_guard
        $error("controller: GUARD must be 1 to 3");
    end

    if (HI_HOLD < 0 || HI_HOLD > 3) begin : gen_bad_hi_hold
        $error("controller: HI_HOLD must be 0 to 3");
    end

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------

    // The ladder taps float up to vout while en is low and take several ns
    // to recover, so the evaluation that the clock gate starts first after
    // en rises can read vout tens of mV high. A third stage keeps the
    // registers in reset until the capture that reads the evaluation of the
    // third edge, which starts at least two periods after en.
    logic reset_meta;
    logic reset_wait;
    logic reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_wait   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_wait   <= reset_meta;
            reset_sync_n <= reset_wait;
        end
    end

    // -----------------------------------------------------------------------
    // Move decision
    // -----------------------------------------------------------------------

    // Wake and lo1 state are held inverted (wake_done, lo1_spent) so that
    // every flop clears to 0 in reset. The flops clear while rst_n is low,
    // but a simulation sees the reset only on an edge of rst_n or of clk,
    // so a bench that starts with rst_n low and the clock stopped must
    // drive rst_n high and low again.
    // The wake ends on the first sample with lo1 low or hi high. That edge
    // removes six switches and sets the guard, or one with fdr_en low.
    // A move reaches vout about 2.9 ns after its sample and each tap follows
    // vout 1.2 to 2.0 ns late, so the next two samples still see the error
    // that the move corrects. quiet holds the one-switch rule off for two
    // captures after a fast move, the guard holds lo2 off for GUARD captures
    // after a six-switch move, and hi is ignored for HI_HOLD captures after
    // its own cut.
    // A fast up-move is sized for the droop it sees, and the register keeps
    // adding while vout recovers, so the code crosses the target well above
    // the load. owed counts the lo1 and lo2 moves of the excursion, and the
    // first capture with lo low takes three switches back, or six after two
    // or more moves when BACK_TWICE is set. owed clears while fdr_en is low,
    // so that no take-back is left over when the fast moves come back.
    logic                  wake_done;
    logic                  lo1_spent;
    logic [1:0]            owed;
    logic [1:0]            guard;
    logic [1:0]            quiet;
    logic [1:0]            hi_wait;
    logic [DIV_WIDTH-1:0]  div;
    logic [RAMP_WIDTH-1:0] ramp;

    typedef enum logic [2:0] {
        MOVE_HOLD,
        MOVE_UP1,
        MOVE_DOWN1,
        MOVE_UP3,
        MOVE_UP6,
        MOVE_BACK3,
        MOVE_BACK6,
        MOVE_DOWN6
    } move_t;

    move_t move;
    logic  wake_exit;
    logic  six_move;
    logic  fast_move;

    // Move for one set of decisions, from the registered state alone
    function automatic move_t move_for(logic hi_in, logic lo_in, logic lo1_in, logic lo2_in);
        if (!wake_done && lo1_in && !hi_in) begin
            if (ramp == RAMP_LAST)
                return MOVE_UP1;
            return MOVE_HOLD;
        end
        if (!wake_done && fdr_en)
            return MOVE_DOWN6;
        if (!wake_done)
            return MOVE_DOWN1;
        if (hi_in && fdr_en && hi_wait == 2'd0)
            return MOVE_DOWN6;
        if (lo2_in && fdr_en && guard == 2'd0)
            return MOVE_UP6;
        if (lo1_in && fdr_en && !lo1_spent)
            return MOVE_UP3;
        if (!lo_in && fdr_en && owed == 2'd1)
            return MOVE_BACK3;
        if (!lo_in && fdr_en && owed == 2'd2)
            return MOVE_BACK6;
        if (div == DIV_LAST && quiet == 2'd0) begin
            if (lo_in)
                return MOVE_UP1;
            return MOVE_DOWN1;
        end
        return MOVE_HOLD;
    endfunction

    // The function reads registered state beside its arguments. A continuous
    // assignment would be re-evaluated only when an argument changes, which
    // Icarus follows, so the move is computed in always_comb.
    always_comb move = move_for(hi, lo, lo1, lo2);

    assign wake_exit = !wake_done && (hi || !lo1);
    assign six_move  = move == MOVE_DOWN6 || move == MOVE_UP6;
    assign fast_move = six_move || move == MOVE_UP3 || move == MOVE_BACK3 || move == MOVE_BACK6;

    // -----------------------------------------------------------------------
    // Next code
    // -----------------------------------------------------------------------

    // The decisions arrive late in the period, so the rules are folded into
    // flags of the registered state, and each decision enters only the last
    // gates of the select in front of the shift muxes.
    logic ramping;
    logic ramp_step;
    logic hi_allowed;
    logic six_allowed;
    logic three_allowed;
    logic back_allowed;
    logic one_allowed;

    assign ramping       = !wake_done;
    assign ramp_step     = ramp == RAMP_LAST;
    assign hi_allowed    = wake_done && fdr_en && hi_wait == 2'd0;
    assign six_allowed   = wake_done && fdr_en && guard == 2'd0;
    assign three_allowed = wake_done && fdr_en && !lo1_spent;
    assign back_allowed  = wake_done && fdr_en && owed != 2'd0;
    assign one_allowed   = wake_done && div == DIV_LAST && quiet == 2'd0;

    logic six_taken;
    logic fast_taken;
    logic sel_up6;
    logic sel_down6;
    logic sel_up3;
    logic sel_back;
    logic sel_down3;
    logic sel_up1;
    logic sel_down1;

    assign six_taken  = (hi_allowed && hi) || (six_allowed && lo2);
    assign fast_taken = six_taken || (three_allowed && lo1) || (back_allowed && !lo);
    assign sel_up6    = six_allowed && !(hi_allowed && hi) && lo2;
    assign sel_back   = back_allowed && !lo && !six_taken && !(three_allowed && lo1);
    assign sel_down6  = (ramping && fdr_en && (hi || !lo1)) || (hi_allowed && hi)
                      || (sel_back && owed[1]);
    assign sel_up3    = three_allowed && lo1 && !six_taken;
    assign sel_down3  = sel_back && !owed[1];
    assign sel_up1    = (ramping && ramp_step && lo1 && !hi) || (one_allowed && lo && !fast_taken);
    assign sel_down1  = (ramping && !fdr_en && (hi || !lo1)) || (one_allowed && !lo && !fast_taken);

    logic [23:0] on_next;

    // A thermometer bit can only rise on an up-move and only fall on a
    // down-move, so a bit keeps its value unless a move of its own sense
    // is selected, and no hold select is needed.
    logic [23:0] rise;
    logic [23:0] fall;

    assign rise    = ({24{sel_up1}}   & {on[22:0], 1'b1})
                   | ({24{sel_up3}}   & {on[20:0], 3'b111})
                   | ({24{sel_up6}}   & {on[17:0], 6'b111111});
    assign fall    = ({24{sel_down1}} & ~{1'b0, on[23:1]})
                   | ({24{sel_down3}} & ~{3'b000, on[23:3]})
                   | ({24{sel_down6}} & ~{6'b000000, on[23:6]});
    assign on_next = (on & ~fall) | (~on & rise);

    // -----------------------------------------------------------------------
    // State registers
    // -----------------------------------------------------------------------

    // The decisions are captured on the rising clk edge that starts the next
    // comparison. The SR latches hold the previous decision until the new one
    // resolves, which leaves the whole period for the move logic and keeps
    // hold clear by the comparator's shortest decision time.

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            on        <= '0;
            wake_done <= 1'b0;
            lo1_spent <= 1'b0;
            owed      <= '0;
            guard     <= '0;
            quiet     <= '0;
            hi_wait   <= '0;
            div       <= '0;
            ramp      <= '0;
        end else begin
            on        <= on_next;
            wake_done <= wake_done || wake_exit;
            lo1_spent <= lo && (lo1_spent || move == MOVE_UP3);
            if (!fdr_en)
                owed <= '0;
            else if (move == MOVE_UP3 || move == MOVE_UP6)
                owed <= (BACK_TWICE && owed != 2'd0) ? 2'd2 : 2'd1;
            else if (move == MOVE_DOWN6 || move == MOVE_BACK3 || move == MOVE_BACK6)
                owed <= '0;
            guard     <= six_move ? 2'(GUARD) : (guard == 2'd0 ? 2'd0 : guard - 2'd1);
            quiet     <= fast_move ? 2'd2 : (quiet == 2'd0 ? 2'd0 : quiet - 2'd1);
            hi_wait   <= (wake_done && move == MOVE_DOWN6) ? 2'(HI_HOLD)
                       : (hi_wait == 2'd0 ? 2'd0 : hi_wait - 2'd1);
            div       <= (div == DIV_LAST) ? '0 : div + 1'b1;

            if (!wake_done && lo1 && !hi)
                ramp <= (ramp == RAMP_LAST) ? '0 : ramp + 1'b1;
        end
    end

endmodule
