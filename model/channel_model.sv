// =============================================================================
// channel_model.sv  --  real-number model of the channel's analog macro
// =============================================================================

`timescale 1ns / 1ps

// A sample is taken at the rising clk edge that ends a track phase (a low
// phase in which en_s was latched high), and goes to the sub-SAR whose select
// is high there. Its ideal code is min(127, max(0, 64 + floor(v / lsb))) with
// v = vin_p - vin_n at that edge and lsb = vref k / (64 g) volts at the input,
// g being that sub-SAR's follower gain; sampled_input_a and sampled_input_b
// hold v from that edge on.
module channel_model (
    input  logic       clk,
    input  real        vin_p, vin_n,
    input  logic       en_r, en_s, sel_a, sel_b, clr_a, clr_b, en_a, en_b,
    input  logic [6:0] ptr_a, ptr_b,
    output logic [6:1] bits_a, bits_b,
    output logic       held_a, held_b
);

    // -------------------------------------------------------------------------
    // Parameters from the file named by +model_params
    // -------------------------------------------------------------------------

    // Every quantity below must appear exactly once in the file, in SI units
    localparam int COUNT = 17;

    // Sources are the block runs of benches/model.tcl at the corner
    string names [COUNT] = '{
        "vref",                   // V, bottom-plate reference, the bench's source
        "dac_attenuation",        // k, bit 6 step over vref / 2, follower run
        "follower_gain_a",        // held A over input differential, follower run
        "follower_gain_b",        // held B over input differential, follower run
        "follower_offset_a",      // V, held A at zero input, follower run
        "follower_offset_b",      // V, held B at zero input, follower run
        "follower_tau",           // s, output charging the plates, follower run
        "top_open_delay",         // s, sampling edge to top-plate opening, follower run
        "reset_memory_a",         // share of A's previous held sample in its next, follower run
        "reset_memory_b",         // share of B's previous held sample in its next, follower run
        "sampling_noise",         // V rms, kT/C of hold node and array, netlist
        "comparator_offset_a",    // V, input where A flips, trim search
        "comparator_offset_b",    // V, input where B flips, trim search
        "comparator_noise_a",     // V rms per decision, estimate from .noise
        "comparator_noise_b",     // V rms per decision, estimate from .noise
        "comparator_resolution",  // V, residue undecided when clk rises, decision times
        "comparator_imbalance"    // V, threshold shift per switched imbalance, imbalance run
    };

    real values [COUNT];
    bit  seen   [COUNT];

    real vref, dac_attenuation, follower_gain_a, follower_gain_b;
    real follower_offset_a, follower_offset_b, follower_tau;
    real top_open_delay, reset_memory_a, reset_memory_b, sampling_noise;
    real comparator_offset_a, comparator_offset_b;
    real comparator_noise_a, comparator_noise_b, comparator_resolution;
    real comparator_imbalance;

    // Digits, signs, points and exponents only. The verdict is kept in flags,
    // because a return from inside the loop crashes Icarus.
    function automatic bit is_number(input string text);
        bit  digit, other;
        byte character;
        digit = 0;
        other = 0;
        for (int index = 0; index < text.len(); index++) begin
            character = text[index];
            if (character >= "0" && character <= "9") digit = 1;
            else if (character != "+" && character != "-" && character != "." &&
                     character != "e" && character != "E") other = 1;
        end
        is_number = digit && !other;
    endfunction

    task automatic read_parameters();
        string path, line, name, text, rest;
        int    file, found, line_number;
        real   number;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "channel_model: no parameter file, give +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "channel_model: cannot open parameter file %s", path);

        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            line_number++;
            name = "";
            text = "";
            rest = "";
            found = $sscanf(line, "%s %s %s", name, text, rest);
            if (found <= 0 || name.len() == 0 || name[0] == "#") continue;
            if (found != 2)
                $fatal(1, "channel_model: %s:%0d: expected a name and a value", path, line_number);
            if (!is_number(text) || $sscanf(text, "%f", number) != 1)
                $fatal(1, "channel_model: %s:%0d: value '%s' of %s is not a number",
                       path, line_number, text, name);
            begin
                int index = -1;
                for (int entry = 0; entry < COUNT; entry++)
                    if (names[entry] == name) index = entry;
                if (index < 0)
                    $fatal(1, "channel_model: %s:%0d: unknown parameter '%s'", path, line_number, name);
                if (seen[index])
                    $fatal(1, "channel_model: %s:%0d: parameter '%s' given twice", path, line_number, name);
                seen[index] = 1;
                values[index] = number;
            end
        end
        $fclose(file);

        for (int entry = 0; entry < COUNT; entry++)
            if (!seen[entry])
                $fatal(1, "channel_model: %s: parameter '%s' missing", path, names[entry]);

        vref                  = values[0];
        dac_attenuation       = values[1];
        follower_gain_a       = values[2];
        follower_gain_b       = values[3];
        follower_offset_a     = values[4];
        follower_offset_b     = values[5];
        follower_tau          = values[6];
        top_open_delay        = values[7];
        reset_memory_a        = values[8];
        reset_memory_b        = values[9];
        sampling_noise        = values[10];
        comparator_offset_a   = values[11];
        comparator_offset_b   = values[12];
        comparator_noise_a    = values[13];
        comparator_noise_b    = values[14];
        comparator_resolution = values[15];
        comparator_imbalance  = values[16];

        if (vref <= 0.0 || dac_attenuation <= 0.0 || follower_gain_a <= 0.0 || follower_gain_b <= 0.0)
            $fatal(1, "channel_model: %s: vref, dac_attenuation and the follower gains must be positive", path);
        if (follower_tau < 0.0 || top_open_delay < 0.0 || sampling_noise < 0.0 ||
            comparator_noise_a < 0.0 || comparator_noise_b < 0.0 || comparator_resolution < 0.0)
            $fatal(1, "channel_model: %s: time constants, noise and resolution must not be negative", path);
    endtask

    // -------------------------------------------------------------------------
    // Seeded noise
    // -------------------------------------------------------------------------

    // $dist_normal returns integers, so each draw is in millionths of a sigma
    localparam integer MICRO = 1000000;

    integer seed_sampling = 1;
    integer seed_a        = 2;
    integer seed_b        = 3;

    // -------------------------------------------------------------------------
    // Control latches of the macro
    // -------------------------------------------------------------------------

    // Controls used while clk is low pass latches that close at the falling
    // edge, and those used while clk is high pass latches that close at the
    // rising edge. The logic changes each one a whole period before its latch
    // closes, so the value read at the closing edge is the one that acts.
    logic       track, enable_a, enable_b;
    logic [6:0] pointer_a, pointer_b;
    logic       reset_phase, select_a, select_b;

    // -------------------------------------------------------------------------
    // Follower and top plates
    // -------------------------------------------------------------------------

    real held_voltage_a, held_voltage_b;      // differential top plates, DAC unswitched
    real carried_a, carried_b;                // previous sample left on the plates
    real sampled_input_a, sampled_input_b;    // vin_p - vin_n at the sampling edge
    real track_start_time, track_start_input;
    logic tracking_a, tracking_b;

    // First-order follower from empty plates: a ramp target through the track
    // phase, then the held target until the top-plate switch opens. Plates
    // that the reset does not empty keep a share m of the previous sample, so
    // the held value is (1 - m) times the follower's plus m times that one.
    function automatic real follower_output(input real gain, input real offset, input real start,
                                            input real input_start, input real input_sample,
                                            input real track_time);
        real target_start, target_sample, slope, sampled;
        target_start  = gain * input_start + offset;
        target_sample = gain * input_sample + offset;
        if (follower_tau == 0.0) return target_sample;
        slope   = track_time > 0.0 ? (target_sample - target_start) / track_time : 0.0;
        sampled = target_sample - slope * follower_tau
                + (start - target_start + slope * follower_tau) * $exp(-track_time / follower_tau);
        return target_sample + (sampled - target_sample) * $exp(-top_open_delay / follower_tau);
    endfunction

    // -------------------------------------------------------------------------
    // DACs and bit latches
    // -------------------------------------------------------------------------

    // Each bit latch is set on one side only; a set p side pulls top_p down by
    // vref k w / 64, which lowers the differential. Bit 0 switches nothing.
    logic [6:0] set_p_a, set_n_a, set_p_b, set_n_b;

    function automatic real dac_voltage(input logic [6:0] set_p, input logic [6:0] set_n);
        real step;
        step = vref * dac_attenuation / 64.0;
        dac_voltage = 0.0;
        for (int bit_index = 1; bit_index <= 6; bit_index++)
            dac_voltage += step * (1 << (bit_index - 1)) * (int'(set_p[bit_index]) - int'(set_n[bit_index]));
    endfunction

    // Weight switched on the n side less the p side, over 64: the DAC's
    // voltage in units of its full step, with the sign of the n side
    function automatic real imbalance(input logic [6:0] set_p, input logic [6:0] set_n);
        imbalance = -dac_voltage(set_p, set_n) / (vref * dac_attenuation);
    endfunction

    // The threshold is the offset plus comparator_imbalance times the
    // imbalance: the comparator leans towards the side already switched. A
    // residue under the resolution is not decided within the low phase: the
    // cdac's default pulse sets the n side and the SR latch keeps its state.
    task automatic decide(input real residue, input real offset, input real noise_rms,
                          inout integer seed, input logic [6:0] pointer,
                          inout logic [6:0] set_p, inout logic [6:0] set_n, inout logic held);
        real  difference;
        logic decided, positive;
        difference = residue - offset - comparator_imbalance * imbalance(set_p, set_n)
                   + noise_rms * $dist_normal(seed, 0, MICRO) / MICRO;
        decided  = difference > comparator_resolution || difference < -comparator_resolution;
        positive = decided && difference > 0.0;
        if (decided) held = positive;
        for (int bit_index = 0; bit_index <= 6; bit_index++)
            if (pointer[bit_index] && !set_p[bit_index] && !set_n[bit_index]) begin
                if (positive) set_p[bit_index] = 1'b1;
                else          set_n[bit_index] = 1'b1;
            end
    endtask

    // -------------------------------------------------------------------------
    // Start-up
    // -------------------------------------------------------------------------

    initial begin
        read_parameters();
        void'($value$plusargs("noise_seed=%d", seed_sampling));
        seed_a = seed_sampling + 1;
        seed_b = seed_sampling + 2;
        held_voltage_a  = 0.0;
        held_voltage_b  = 0.0;
        carried_a       = 0.0;
        carried_b       = 0.0;
        sampled_input_a = 0.0;
        sampled_input_b = 0.0;
        tracking_a = 1'b0;
        tracking_b = 1'b0;
        set_p_a = '0;
        set_n_a = '0;
        set_p_b = '0;
        set_n_b = '0;
        held_a  = 1'b0;
        held_b  = 1'b0;
        bits_a  = '0;
        bits_b  = '0;
    end

    // -------------------------------------------------------------------------
    // Rising edge: sampling, reset, clear
    // -------------------------------------------------------------------------

    always @(posedge clk) begin
        real input_now, track_time;
        reset_phase = en_r;
        select_a    = sel_a;
        select_b    = sel_b;
        input_now   = vin_p - vin_n;
        track_time  = ($realtime - track_start_time) * 1.0e-9;

        if (tracking_a) begin
            held_voltage_a  = (1.0 - reset_memory_a)
                            * follower_output(follower_gain_a, follower_offset_a, 0.0,
                                              track_start_input, input_now, track_time)
                            + carried_a + sampling_noise * $dist_normal(seed_sampling, 0, MICRO) / MICRO;
            sampled_input_a = input_now;
        end
        if (tracking_b) begin
            held_voltage_b  = (1.0 - reset_memory_b)
                            * follower_output(follower_gain_b, follower_offset_b, 0.0,
                                              track_start_input, input_now, track_time)
                            + carried_b + sampling_noise * $dist_normal(seed_sampling, 0, MICRO) / MICRO;
            sampled_input_b = input_now;
        end
        tracking_a = 1'b0;
        tracking_b = 1'b0;

        if (reset_phase && select_a) carried_a = reset_memory_a * held_voltage_a;
        if (reset_phase && select_b) carried_b = reset_memory_b * held_voltage_b;

        if (clr_a) begin
            set_p_a = '0;
            set_n_a = '0;
        end
        if (clr_b) begin
            set_p_b = '0;
            set_n_b = '0;
        end
        bits_a <= set_p_a[6:1];
        bits_b <= set_p_b[6:1];
    end

    // -------------------------------------------------------------------------
    // Falling edge: track and evaluation
    // -------------------------------------------------------------------------

    always @(negedge clk) begin
        logic decision_a, decision_b;
        track     = en_s;
        enable_a  = en_a;
        enable_b  = en_b;
        pointer_a = ptr_a;
        pointer_b = ptr_b;

        // The select latches are open in the low phase, so they pass sel now
        if (track) begin
            track_start_time  = $realtime;
            track_start_input = vin_p - vin_n;
            tracking_a = sel_a;
            tracking_b = sel_b;
        end

        decision_a = held_a;
        decision_b = held_b;
        if (enable_a)
            decide(held_voltage_a - dac_voltage(set_p_a, set_n_a), comparator_offset_a,
                   comparator_noise_a, seed_a, pointer_a, set_p_a, set_n_a, decision_a);
        if (enable_b)
            decide(held_voltage_b - dac_voltage(set_p_b, set_n_b), comparator_offset_b,
                   comparator_noise_b, seed_b, pointer_b, set_p_b, set_n_b, decision_b);
        held_a <= decision_a;
        held_b <= decision_b;
        bits_a <= set_p_a[6:1];
        bits_b <= set_p_b[6:1];
    end

endmodule
