// =============================================================================
// sar_logic.sv  --  ping-pong SAR sequencing and output register
// =============================================================================

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:1] bits_a,
    input  logic [6:1] bits_b,
    input  logic       held_a,
    input  logic       held_b,
    output logic       en_r,
    output logic       en_s,
    output logic       sel_a,
    output logic       sel_b,
    output logic       clr_a,
    output logic       clr_b,
    output logic       en_a,
    output logic       en_b,
    output logic [6:0] ptr_a,
    output logic [6:0] ptr_b,
    output logic [6:0] dout,
    output logic       dvalid
);

    localparam logic [2:0] PERIOD_RESET_A = 3'd0;
    localparam logic [2:0] PERIOD_RESET_B = 3'd4;

    // -------------------------------------------------------------------------
    // Period counter (A's count, B runs four periods behind)
    // -------------------------------------------------------------------------

    logic [2:0] period;
    logic [2:0] period_next;

    assign period_next = period + 3'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) period <= 3'd7;
        else        period <= period_next;
    end

    // Bit pointer of a sub-SAR in its own period p: bit 7-p for p = 1 .. 7
    function automatic logic [6:0] pointer(input logic [2:0] own_period);
        pointer = (own_period == 3'd0) ? 7'd0 : 7'b1000000 >> (own_period - 3'd1);
    endfunction

    // A copy of the count taken at every falling edge. The falling-edge
    // registers decode this copy, so none of their inputs is a half-period
    // path from the rising-edge counter; the copy itself is a plain flop.
    logic [2:0] period_copy;
    logic [2:0] period_ahead;
    logic [2:0] period_two_ahead;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) period_copy <= 3'd7;
        else        period_copy <= period;
    end

    assign period_ahead     = period_copy + 3'd2;
    assign period_two_ahead = period + 3'd2;

    // -------------------------------------------------------------------------
    // Falling-edge launches, for controls used while clk is low
    // -------------------------------------------------------------------------

    // Each of these passes a latch in the macro that is open while clk is
    // high and closes at the falling edge. At the falling edge in period p
    // they are launched for period p+1, a whole period before that latch
    // closes on them. The bit latches come up half set, so clr is held
    // through reset.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_s  <= 1'b0;
            clr_a <= 1'b1;
            clr_b <= 1'b1;
            en_a  <= 1'b0;
            en_b  <= 1'b0;
            ptr_a <= 7'd0;
            ptr_b <= 7'd0;
        end else begin
            en_s  <= period_ahead == PERIOD_RESET_A || period_ahead == PERIOD_RESET_B;
            clr_a <= period_ahead == PERIOD_RESET_A;
            clr_b <= period_ahead == PERIOD_RESET_B;
            en_a  <= period_ahead != PERIOD_RESET_A;
            en_b  <= period_ahead != PERIOD_RESET_B;
            ptr_a <= pointer(period_ahead - PERIOD_RESET_A);
            ptr_b <= pointer(period_ahead - PERIOD_RESET_B);
        end
    end

    // -------------------------------------------------------------------------
    // Rising-edge launches, for controls used while clk is high
    // -------------------------------------------------------------------------

    // These pass latches that are open while clk is low and close at the
    // rising edge, so at the rising edge that starts period p they are
    // launched for the high phase of period p+1. The selects stay high
    // through the high phase after the reset, in which the top-plate switch
    // opens.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_r  <= 1'b0;
            sel_a <= 1'b0;
            sel_b <= 1'b0;
        end else begin
            en_r  <= period_two_ahead == PERIOD_RESET_A || period_two_ahead == PERIOD_RESET_B;
            sel_a <= period_two_ahead == PERIOD_RESET_A || period_two_ahead == PERIOD_RESET_A + 3'd1;
            sel_b <= period_two_ahead == PERIOD_RESET_B || period_two_ahead == PERIOD_RESET_B + 3'd1;
        end
    end

    // -------------------------------------------------------------------------
    // First whole conversion after reset
    // -------------------------------------------------------------------------

    // The first three reads after reset are not conversions of the input. A
    // and B were idle through reset, and en_r and en_s for A's first period 0
    // were launched while rst_n was low, so that period neither resets nor
    // tracks. B's first conversion, which starts in period 4 of the same
    // pass, is the first whole one. The strobe is enabled by the edge that
    // ends A's second period 0, which itself reads A's first code unstrobed,
    // so the first strobe is B's, at the fourteenth rising edge after reset.
    logic armed;
    logic strobe_enable;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed         <= 1'b0;
            strobe_enable <= 1'b0;
        end else if (period == PERIOD_RESET_A) begin
            armed         <= 1'b1;
            strobe_enable <= armed;
        end
    end

    // -------------------------------------------------------------------------
    // Decision read and output register
    // -------------------------------------------------------------------------

    // Bits 6 to 1 are read into dout at the falling edge that starts a
    // sub-SAR's last evaluation, a whole period after bit 1 was decided. The
    // last decision is read from the comparator's held output at the rising
    // edge that starts the sub-SAR's period 1, with dvalid: it was decided a
    // period and a half earlier, and the comparator stays disabled through
    // period 0, so that output holds until the falling edge after the read.
    // Neither read shares an edge with clr, which clears the bit latches from
    // the start of period 0. dout is whole while dvalid is high, and its upper
    // bits move to the other sub-SAR's conversion 1.5 periods after dvalid
    // falls. Reading into dout itself needs no second set of 12 flops.
    localparam logic [2:0] LAST_A = PERIOD_RESET_A - 3'd1;
    localparam logic [2:0] LAST_B = PERIOD_RESET_B - 3'd1;

    logic [6:1] dout_upper;
    logic       dout_last;

    assign dout = {dout_upper, dout_last};

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout_upper <= 6'd0;
        end else if (period_copy + 3'd1 == LAST_A) begin
            dout_upper <= bits_a;
        end else if (period_copy + 3'd1 == LAST_B) begin
            dout_upper <= bits_b;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout_last <= 1'b0;
            dvalid    <= 1'b0;
        end else begin
            dvalid <= 1'b0;
            if (period == PERIOD_RESET_A) begin
                dout_last <= held_a;
                dvalid    <= strobe_enable;
            end else if (period == PERIOD_RESET_B) begin
                dout_last <= held_b;
                dvalid    <= strobe_enable;
            end
        end
    end

endmodule
