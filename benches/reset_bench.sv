// =============================================================================
// reset_bench.sv  --  sar_logic outputs through and after reset
// =============================================================================

`timescale 1ns/1ps

module reset_bench;

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b1;
    logic [6:1] bits_a = 6'b010101;
    logic [6:1] bits_b = 6'b101010;
    logic       held_a = 1'b1;
    logic       held_b = 1'b0;

    logic       en_r, en_s, sel_a, sel_b, clr_a, clr_b, en_a, en_b, dvalid;
    logic [6:0] ptr_a, ptr_b, dout;

    sar_logic logic_core (
        .clk, .rst_n, .bits_a, .bits_b, .held_a, .held_b,
        .en_r, .en_s, .sel_a, .sel_b, .clr_a, .clr_b, .en_a, .en_b,
        .ptr_a, .ptr_b, .dout, .dvalid
    );

    // -------------------------------------------------------------------------
    // Clock, 2 ns, first rising edge at 1 ns
    // -------------------------------------------------------------------------

    initial begin
        #1.0;
        forever begin
            clk = 1'b1;
            #1.0;
            clk = 1'b0;
            #1.0;
        end
    end

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------

    // At start-up, released in a low phase as in the channel testbench, then
    // again in a high phase while the channel runs, released three periods
    // later in a high phase.
    initial begin
        #0.1   rst_n = 1'b0;
        #4.15  rst_n = 1'b1;
        #57.0  rst_n = 1'b0;
        #6.0   rst_n = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Samples in the middle of every phase
    // -------------------------------------------------------------------------

    initial begin
        $display("names en_r en_s sel_a sel_b clr_a clr_b en_a en_b",
                 " ptr_a6 ptr_a5 ptr_a4 ptr_a3 ptr_a2 ptr_a1 ptr_a0",
                 " ptr_b6 ptr_b5 ptr_b4 ptr_b3 ptr_b2 ptr_b1 ptr_b0",
                 " dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid");
        #0.5;
        repeat (120) begin
            $display("outputs %b", {en_r, en_s, sel_a, sel_b, clr_a, clr_b, en_a, en_b,
                                    ptr_a, ptr_b, dout, dvalid});
            #1.0;
        end
        $display("end of reset test");
        $finish;
    end

endmodule
