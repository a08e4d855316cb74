// =============================================================================
// channel_model_bench.sv  --  sar_logic driving the channel model, one record
// =============================================================================

`timescale 1ns / 1ps

module channel_model_bench;

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------

    // The clock and reset are those of the channel bench: clk rises first at
    // 1 ns and rst_n is released at 4.5 ns. Codes strobed before 38 ns come
    // from conversions that started before or during reset and are skipped.
    localparam real PERIOD    = 2.0;
    localparam real FIRST     = 1.0;
    localparam real RELEASE   = 4.5;
    localparam real SKIP_TIME = 38.0;

    real    frequency, amplitude, common_mode;
    integer samples;
    string  codes_path, shape;

    // -------------------------------------------------------------------------
    // Channel
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin_p, vin_n;
    logic       en_r, en_s, sel_a, sel_b, clr_a, clr_b, en_a, en_b;
    logic [6:0] ptr_a, ptr_b, dout;
    logic [6:1] bits_a, bits_b;
    logic       held_a, held_b, dvalid;

    sar_logic logic_block (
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
    // Input
    // -------------------------------------------------------------------------

    // A sine of the given differential peak, or a ramp from minus to plus that
    // peak over the record
    function automatic real differential(input real time_ns);
        real seconds, span;
        seconds = time_ns * 1.0e-9;
        if (shape == "ramp") begin
            span = samples * 4.0 * PERIOD * 1.0e-9;
            return amplitude * (2.0 * (seconds - SKIP_TIME * 1.0e-9) / span - 1.0);
        end
        return amplitude * $sin(2.0 * 3.14159265358979 * frequency * seconds);
    endfunction

    // The input is set for the time of each clock edge just before the edge,
    // so the model reads it at the edge itself.
    initial begin
        if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "no +frequency");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude");
        if (!$value$plusargs("samples=%d", samples))     $fatal(1, "no +samples");
        if (!$value$plusargs("codes=%s", codes_path))    $fatal(1, "no +codes");
        if (!$value$plusargs("shape=%s", shape))         shape = "sine";
        if (shape != "sine" && shape != "ramp")          $fatal(1, "shape '%s' is neither sine nor ramp", shape);
        common_mode = 0.8;
        vin_p = common_mode;
        vin_n = common_mode;
        #(FIRST);
        forever begin
            vin_p = common_mode + differential($realtime) / 2.0;
            vin_n = common_mode - differential($realtime) / 2.0;
            clk = ~clk;
            #(PERIOD / 2.0);
        end
    end

    initial begin
        #(RELEASE);
        rst_n = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Record
    // -------------------------------------------------------------------------

    // dout is whole while dvalid is high, so it is read at the falling edge.
    // That edge falls 17 ns after the sampling edge of the code's conversion,
    // whose input goes to +inputs when it is given.
    localparam real LATENCY = 17.0;

    integer file, inputs = 0, count = 0;
    string  inputs_path;

    initial begin
        file = $fopen(codes_path, "w");
        if (file == 0) $fatal(1, "cannot write %s", codes_path);
        if ($value$plusargs("inputs=%s", inputs_path)) begin
            inputs = $fopen(inputs_path, "w");
            if (inputs == 0) $fatal(1, "cannot write %s", inputs_path);
        end
    end

    always @(negedge clk) begin
        if (dvalid === 1'b1 && $realtime > SKIP_TIME) begin
            if ($isunknown(dout)) $fatal(1, "unknown code at %0t", $realtime);
            $fdisplay(file, "%0d %0d", count, dout);
            if (inputs != 0) $fdisplay(inputs, "%0d %.9e", count, differential($realtime - LATENCY));
            count++;
            if (count == samples) begin
                $fclose(file);
                if (inputs != 0) $fclose(inputs);
                $finish;
            end
        end
    end

endmodule
