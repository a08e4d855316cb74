// =============================================================================
// logic_bench.sv  --  sar_logic around the channel model, codes and strobes
// =============================================================================

`timescale 1ns / 1ps

module logic_bench;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    // Clock and start-up reset as in the channel testbench: clk rises first at
    // 1 ns and rst_n is released at 4.5 ns, in a low phase.
    localparam real PERIOD      = 2.0;
    localparam real FIRST       = 1.0;
    localparam real RELEASE     = 4.5;
    localparam real COMMON_MODE = 0.8;

    // The first whole conversion after reset samples at the sixth rising edge
    // after release and is strobed at the fourteenth. A code then follows at
    // every fourth edge, eight edges after its sample.
    localparam int FIRST_STROBE = 14;
    localparam int LATENCY      = 8;

    real    frequency, amplitude;
    integer samples;
    string  shape, release_phase;

    // -------------------------------------------------------------------------
    // Logic and model
    // -------------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    real        vin_p = COMMON_MODE;
    real        vin_n = COMMON_MODE;
    logic       en_r, en_s, sel_a, sel_b, clr_a, clr_b, en_a, en_b;
    logic [6:0] ptr_a, ptr_b, dout;
    logic [6:1] bits_a, bits_b;
    logic       held_a, held_b, dvalid;

    sar_logic logic_core (
        .clk, .rst_n, .bits_a, .bits_b, .held_a, .held_b,
        .en_r, .en_s, .sel_a, .sel_b, .clr_a, .clr_b, .en_a, .en_b,
        .ptr_a, .ptr_b, .dout, .dvalid
    );

    channel_model analog (
        .clk, .vin_p, .vin_n,
        .en_r, .en_s, .sel_a, .sel_b, .clr_a, .clr_b, .en_a, .en_b,
        .ptr_a, .ptr_b, .bits_a, .bits_b, .held_a, .held_b
    );

    // -------------------------------------------------------------------------
    // Input and clock
    // -------------------------------------------------------------------------

    // A sine of the given differential peak, or a triangle from minus to plus
    // that peak and back, each slope lasting one segment's samples
    function automatic real differential(input real time_ns);
        real slope_ns, phase;
        if (shape == "ramp") begin
            slope_ns = samples * 4.0 * PERIOD;
            phase = time_ns / slope_ns - 2.0 * $floor(time_ns / (2.0 * slope_ns));
            return amplitude * (phase < 1.0 ? 2.0 * phase - 1.0 : 3.0 - 2.0 * phase);
        end
        return amplitude * $sin(2.0 * 3.14159265358979 * frequency * time_ns * 1.0e-9);
    endfunction

    // The input is set for each clock edge just before the edge, so the model
    // reads the value of that instant.
    initial begin
        if (!$value$plusargs("shape=%s", shape))             $fatal(1, "no +shape");
        if (!$value$plusargs("amplitude=%f", amplitude))     $fatal(1, "no +amplitude");
        if (!$value$plusargs("samples=%d", samples))         $fatal(1, "no +samples");
        if (!$value$plusargs("release=%s", release_phase))   $fatal(1, "no +release");
        if (!$value$plusargs("frequency=%f", frequency))     frequency = 0.0;
        if (shape != "sine" && shape != "ramp")              $fatal(1, "shape '%s' is neither sine nor ramp", shape);
        if (release_phase != "high" && release_phase != "low")
            $fatal(1, "release '%s' is neither high nor low", release_phase);
        if (samples < 1)                                     $fatal(1, "no samples to check");

        #(FIRST);
        forever begin
            vin_p = COMMON_MODE + differential($realtime) / 2.0;
            vin_n = COMMON_MODE - differential($realtime) / 2.0;
            clk = ~clk;
            #(PERIOD / 2.0);
        end
    end

    // -------------------------------------------------------------------------
    // Expected strobes
    // -------------------------------------------------------------------------

    // Rising edges are counted from each release of rst_n, and the input at
    // each one is kept for the code that samples it, eight edges later.
    integer edges    = 0;
    integer expected = 0;
    real    inputs [0:15];

    always @(negedge rst_n) edges = 0;

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            edges++;
            inputs[edges % 16] = vin_p - vin_n;
        end
    end

    // Every falling edge is checked, in reset too: an expected code is listed
    // with its sampled input, and any strobe with the code it carries.
    always @(negedge clk) begin
        if (rst_n === 1'b1 && edges >= FIRST_STROBE && (edges - FIRST_STROBE) % 4 == 0) begin
            $display("expect %0d %.9e", $rtoi($realtime * 1000.0 + 0.5), inputs[(edges - LATENCY) % 16]);
            expected++;
        end
        if (dvalid !== 1'b0) begin
            if (dvalid === 1'b1 && !$isunknown(dout))
                $display("strobe %0d %0d", $rtoi($realtime * 1000.0 + 0.5), dout);
            else
                $display("strobe %0d x", $rtoi($realtime * 1000.0 + 0.5));
        end
    end

    // -------------------------------------------------------------------------
    // Reset sequence
    // -------------------------------------------------------------------------

    // After the first segment, rst_n falls 0.3 ns into a high phase, in the
    // middle of a conversion of each sub-SAR, and rises three periods later in
    // a high phase or three and a half periods later in a low phase.
    initial begin
        #(RELEASE);
        rst_n = 1'b1;

        wait (expected == samples);
        @(posedge clk);
        #0.3;
        rst_n = 1'b0;
        #((release_phase == "high") ? 3.0 * PERIOD : 3.5 * PERIOD);
        rst_n = 1'b1;

        wait (expected == 2 * samples);
        @(posedge clk);
        $display("end of logic test");
        $finish;
    end

endmodule
