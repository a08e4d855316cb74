// =============================================================================
// sar_cosim.v  --  sar_logic behind one input and one output vector
// =============================================================================

// d_cosim takes one vector each way, because vlnggen reorders separate ports.
module sar_cosim (
    input  wire [15:0] in_vec,
    output wire [29:0] out_vec
);

    sar_logic logic_core (
        .clk    (in_vec[15]),
        .rst_n  (in_vec[14]),
        .bits_a (in_vec[13:8]),
        .bits_b (in_vec[7:2]),
        .held_a (in_vec[1]),
        .held_b (in_vec[0]),
        .en_r   (out_vec[29]),
        .en_s   (out_vec[28]),
        .sel_a  (out_vec[27]),
        .sel_b  (out_vec[26]),
        .clr_a  (out_vec[25]),
        .clr_b  (out_vec[24]),
        .en_a   (out_vec[23]),
        .en_b   (out_vec[22]),
        .ptr_a  (out_vec[21:15]),
        .ptr_b  (out_vec[14:8]),
        .dout   (out_vec[7:1]),
        .dvalid (out_vec[0])
    );

endmodule
