`timescale 1ns/1ps

// Cerastep real-number model

module cerastep_model #(
    parameter real STEP_NS = 5.0
) (
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn,
    input  logic [3:0] gain,
    input  logic [2:0] step,
    input  logic       load,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       settle,
    output logic [3:0] en,
    output logic [3:0] en_n,
    output logic [7:0] sel,
    output logic [7:0] sel_n,
    output logic       pd_out,
    output logic       pd_out_n,
    output logic       settle_out,
    output logic       settle_out_n,
    output real        gain_db
);

    localparam real PI = 3.14159265358979323846;

    // Word latches and decoder
    cerastep_ctrl ctrl (
        .gain         (gain),
        .step         (step),
        .load         (load),
        .rst_n        (rst_n),
        .pd           (pd),
        .settle       (settle),
        .en           (en),
        .en_n         (en_n),
        .sel          (sel),
        .sel_n        (sel_n),
        .pd_out       (pd_out),
        .pd_out_n     (pd_out_n),
        .settle_out   (settle_out),
        .settle_out_n (settle_out_n)
    );

    // Parameter file keys, the per-word ones eight apart
    localparam int CELL_GAIN         = 0;
    localparam int CELL_POLE         = 8;
    localparam int CELL_GROUND       = 16;
    localparam int CELL_OUT          = 24;
    localparam int CELL_CURRENT      = 32;
    localparam int MUX_ON            = 33;
    localparam int MUX_OFF           = 34;
    localparam int MUX_ON_OHM        = 35;
    localparam int MUX_OFF_OHM       = 36;
    localparam int COUPLE4           = 37;
    localparam int COUPLE2           = 38;
    localparam int COUPLE1           = 39;
    localparam int OUT_COUPLE        = 40;
    localparam int COUPLE4_CORNER    = 41;
    localparam int COUPLE2_CORNER    = 42;
    localparam int COUPLE1_CORNER    = 43;
    localparam int OUT_COUPLE_CORNER = 44;
    localparam int COUPLE4_LOAD_ON   = 45;
    localparam int COUPLE4_LOAD_OFF  = 46;
    localparam int COUPLE2_LOAD_ON   = 47;
    localparam int COUPLE2_LOAD_OFF  = 48;
    localparam int COUPLE1_LOAD_ON   = 49;
    localparam int COUPLE1_LOAD_OFF  = 50;
    localparam int OUT_COUPLE_LOAD   = 51;
    localparam int BUFFER            = 52;
    localparam int BUFFER_POLE       = 53;
    localparam int BUFFER_GROUND     = 54;
    localparam int BUFFER_CURRENT    = 55;
    localparam int GROUND_OHM        = 56;
    localparam int OUT_CM            = 57;
    localparam int COUPLE4_SETTLE    = 58;
    localparam int COUPLE2_SETTLE    = 59;
    localparam int COUPLE1_SETTLE    = 60;
    localparam int OUT_COUPLE_SETTLE = 61;
    localparam int CORNER            = 62;
    localparam int KEYS              = 63;

    real   value [0:KEYS-1];
    bit    seen [0:KEYS-1];
    string corner_name;
    bit    loaded = 0;


    function automatic string key_name(input int index);
        if (index < CELL_POLE) return $sformatf("cell_gain_db_%0d", index - CELL_GAIN);
        if (index < CELL_GROUND) return $sformatf("cell_pole_hz_%0d", index - CELL_POLE);
        if (index < CELL_OUT) return $sformatf("cell_ground_db_per_v_%0d", index - CELL_GROUND);
        if (index < CELL_CURRENT) return $sformatf("cell_out_ohm_%0d", index - CELL_OUT);
        case (index)
            CELL_CURRENT:      return "cell_current_a";
            MUX_ON:            return "mux_on_db";
            MUX_OFF:           return "mux_off_db";
            MUX_ON_OHM:        return "mux_on_ohm";
            MUX_OFF_OHM:       return "mux_off_ohm";
            COUPLE4:           return "couple4_db";
            COUPLE2:           return "couple2_db";
            COUPLE1:           return "couple1_db";
            OUT_COUPLE:        return "out_couple_db";
            COUPLE4_CORNER:    return "couple4_corner_hz";
            COUPLE2_CORNER:    return "couple2_corner_hz";
            COUPLE1_CORNER:    return "couple1_corner_hz";
            OUT_COUPLE_CORNER: return "out_couple_corner_hz";
            COUPLE4_LOAD_ON:   return "couple4_load_on_s";
            COUPLE4_LOAD_OFF:  return "couple4_load_off_s";
            COUPLE2_LOAD_ON:   return "couple2_load_on_s";
            COUPLE2_LOAD_OFF:  return "couple2_load_off_s";
            COUPLE1_LOAD_ON:   return "couple1_load_on_s";
            COUPLE1_LOAD_OFF:  return "couple1_load_off_s";
            OUT_COUPLE_LOAD:   return "out_couple_load_s";
            BUFFER:            return "buffer_db";
            BUFFER_POLE:       return "buffer_pole_hz";
            BUFFER_GROUND:     return "buffer_ground_db_per_v";
            BUFFER_CURRENT:    return "buffer_current_a";
            GROUND_OHM:        return "ground_ohm";
            OUT_CM:            return "out_cm_v";
            COUPLE4_SETTLE:    return "couple4_settle_ratio";
            COUPLE2_SETTLE:    return "couple2_settle_ratio";
            COUPLE1_SETTLE:    return "couple1_settle_ratio";
            OUT_COUPLE_SETTLE: return "out_couple_settle_ratio";
            default:           return "corner";
        endcase
    endfunction

    function automatic int key_index(input string key);
        for (int index = 0; index < KEYS; index++)
            if (key == key_name(index))
                return index;
        return -1;
    endfunction

    // Read the parameter file named by +params=FILE
    task automatic read_parameters();
        string path, line, key, text, extra;
        int    handle, count, index, number_line;
        real   number;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "cerastep_model: no +params=FILE given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cerastep_model: cannot read %s", path);
        number_line = 0;
        while ($fgets(line, handle) > 0) begin
            number_line++;
            key = "";
            text = "";
            extra = "";
            count = $sscanf(line, "%s %s %s", key, text, extra);
            if (count <= 0 || key.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "cerastep_model: %s line %0d does not parse: %s", path, number_line, line);
            index = key_index(key);
            if (index < 0)
                $fatal(1, "cerastep_model: %s line %0d: unknown key %s", path, number_line, key);
            if (seen[index])
                $fatal(1, "cerastep_model: %s line %0d: key %s repeated", path, number_line, key);
            seen[index] = 1;
            if (index == CORNER) begin
                if ($sscanf(text, "%f%s", number, extra) != 0)
                    $fatal(1, "cerastep_model: %s line %0d: corner %s is a number", path, number_line, text);
                corner_name = text;
            end else begin
                extra = "";
                if ($sscanf(text, "%f%s", number, extra) != 1 || number != number
                        || number > 1e300 || number < -1e300)
                    $fatal(1, "cerastep_model: %s line %0d: %s is not a number", path, number_line, text);
                if (index >= COUPLE4_SETTLE && index <= OUT_COUPLE_SETTLE && !(number > 0.0))
                    $fatal(1, "cerastep_model: %s line %0d: settle ratio %s is not positive", path, number_line, text);
                value[index] = number;
            end
        end
        $fclose(handle);
        for (int index = 0; index < KEYS; index++)
            if (!seen[index])
                $fatal(1, "cerastep_model: %s has no key %s", path, key_name(index));
    endtask

    // Linear gain of a level in dB
    function automatic real linear(input real level_db);
        return 10.0 ** (level_db / 20.0);
    endfunction

    // First-order sections at frequency f, in dB
    function automatic real high_pass_db(input real freq_hz, input real corner_hz);
        return -10.0 * $log10(1.0 + (corner_hz / freq_hz) ** 2);
    endfunction

    function automatic real low_pass_db(input real freq_hz, input real pole_hz);
        return -10.0 * $log10(1.0 + (freq_hz / pole_hz) ** 2);
    endfunction

    // Section layout in chain order: S8a, S8b, S4, S2, S1
    function automatic int section_bit(input int section);
        return (section < 2) ? 3 : 4 - section;
    endfunction

    function automatic int section_cells(input int section);
        return (section < 3) ? 4 : (section == 3) ? 2 : 1;
    endfunction

    function automatic int section_first(input int section);
        return (section < 3) ? 4 * section : (section == 3) ? 12 : 14;
    endfunction

    function automatic int couple_key(input int section);
        return (section < 3) ? COUPLE4 : (section == 3) ? COUPLE2 : COUPLE1;
    endfunction

    // Mode pins as the analog blocks see them, unknown when either is X or Z
    function automatic bit modes_known();
        return (pd_out === 1'b0 || pd_out === 1'b1) && (settle_out === 1'b0 || settle_out === 1'b1);
    endfunction

    function automatic bit powered_down();
        return pd_out === 1'b1;
    endfunction

    // Corner of coupling 0..4 (section inputs) or 5 (out_couple), raised while settle is high
    function automatic real coupling_corner_hz(input int coupling);
        int corner, ratio;
        if (coupling < 3) begin
            corner = COUPLE4_CORNER;
            ratio = COUPLE4_SETTLE;
        end else if (coupling == 3) begin
            corner = COUPLE2_CORNER;
            ratio = COUPLE2_SETTLE;
        end else if (coupling == 4) begin
            corner = COUPLE1_CORNER;
            ratio = COUPLE1_SETTLE;
        end else begin
            corner = OUT_COUPLE_CORNER;
            ratio = OUT_COUPLE_SETTLE;
        end
        return (settle_out === 1'b1) ? value[corner] * value[ratio] : value[corner];
    endfunction

    function automatic bit section_enabled(input int section);
        return en[section_bit(section)] === 1'b1;
    endfunction

    // Input conductance of a section's coupling at 1 MHz, into its cell on or off
    function automatic real coupling_load_s(input int section);
        int key;
        key = (section < 3) ? COUPLE4_LOAD_ON : (section == 3) ? COUPLE2_LOAD_ON : COUPLE1_LOAD_ON;
        return section_enabled(section) ? value[key] : value[key + 1];
    endfunction

    // Conductance into a chain node (node k is section k's input, node 5 the output coupling's).
    // A bypassed section adds the load behind its mux, since the bypass path passes it through.
    function automatic real node_load_s(input int node);
        real load;
        load = value[OUT_COUPLE_LOAD];
        for (int section = 4; section >= node; section--) begin
            if (section_enabled(section) || load <= 0.0)
                load = coupling_load_s(section);
            else
                load = coupling_load_s(section) + 1.0 / (value[MUX_OFF_OHM] + 1.0 / load);
        end
        return load;
    endfunction

    // Divider of a section's output into the chain behind it: the last cell's output resistance
    // and the mux's pass path when enabled, the mux's bypass path otherwise
    function automatic real output_divider(input int section, input int word);
        real source_ohm;
        source_ohm = section_enabled(section) ? value[CELL_OUT + word] + value[MUX_ON_OHM]
                                              : value[MUX_OFF_OHM];
        return 1.0 / (1.0 + source_ohm * node_load_s(section + 1));
    endfunction

    // Tap chosen by the one-hot selects, -1 when they are not one-hot
    function automatic int tap();
        int found = -1;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (sel[bit_index] === 1'b1) begin
                if (found >= 0) return -1;
                found = bit_index;
            end else if (sel[bit_index] !== 1'b0) begin
                return -1;
            end
        return found;
    endfunction

    function automatic int cells_on();
        int count = 0;
        for (int section = 0; section < 5; section++)
            if (section_enabled(section)) count += section_cells(section);
        return count;
    endfunction

    // Rise of the cells' ground through its wiring, which the enabled cells and the buffer share
    function automatic real ground_rise_v();
        return value[GROUND_OHM] * (cells_on() * value[CELL_CURRENT] + value[BUFFER_CURRENT]);
    endfunction

    function automatic real cell_db(input int word);
        return value[CELL_GAIN + word] + value[CELL_GROUND + word] * ground_rise_v();
    endfunction

    function automatic real buffer_gain_db();
        return value[BUFFER] + value[BUFFER_GROUND] * ground_rise_v();
    endfunction

    // Gain magnitude at freq_hz for the latched words
    function automatic real response_db(input real freq_hz);
        int  word;
        real level;

        word = tap();
        if (!loaded || word < 0 || !modes_known() || powered_down())
            return -200.0;
        level = value[OUT_COUPLE] + high_pass_db(freq_hz, coupling_corner_hz(5))
              + buffer_gain_db() + low_pass_db(freq_hz, value[BUFFER_POLE]);
        for (int section = 0; section < 5; section++) begin
            if (section_enabled(section))
                level += value[couple_key(section)]
                       + high_pass_db(freq_hz, coupling_corner_hz(section))
                       + section_cells(section) * (cell_db(word) + low_pass_db(freq_hz, value[CELL_POLE + word]))
                       + value[MUX_ON];
            else
                level += value[MUX_OFF];
            level += 20.0 * $log10(output_divider(section, word));
        end
        return level;
    endfunction

    // Exact first-order step with the input taken as linear over the step: decay is exp(-u)
    // and ramp is (1 - exp(-u)) / u, from its series below u = 1e-3, because 1 - exp(-u)
    // loses its digits at the couplings' corners.
    function automatic real decay(input real corner_hz);
        return $exp(-2.0 * PI * corner_hz * STEP_NS * 1e-9);
    endfunction

    function automatic real ramp(input real corner_hz);
        real u;
        u = 2.0 * PI * corner_hz * STEP_NS * 1e-9;
        if (u < 1e-3)
            return 1.0 - u / 2.0 + u * u / 6.0 - u * u * u / 24.0;
        return (1.0 - $exp(-u)) / u;
    endfunction

    // Time-domain state, section inputs 0..4 and the output coupling input 5
    real section_in [0:5];
    real section_in_last [0:5];
    real coupled [0:5];
    real cell_out [0:14];
    real cell_in_last [0:14];
    real buffer_out, buffer_in_last;

    // Step coefficients of the latched state
    //   high-pass coupling y' = -wc y + g x':     y1 = a y0 + k (x1 - x0)
    //   low-pass pole      y' = wp (g x - y):     y1 = a y0 + k1 x1 + k0 x0
    real couple_a [0:5], couple_k [0:5];
    real cell_a, cell_k1, cell_k0;
    real buffer_a, buffer_k1, buffer_k0;
    real mux_on_linear [0:4], mux_off_linear [0:4];
    int  stage_first [0:4], stage_last [0:4];
    bit  section_on [0:4];
    bit  state_valid;

    task automatic update_state();
        int  word;
        real gain_linear, share;

        word = tap();
        state_valid = loaded && word >= 0 && modes_known();
        if (!state_valid) begin
            gain_db = -200.0;
            return;
        end
        for (int section = 0; section < 6; section++) begin
            int key;
            real corner_hz;
            key = (section < 5) ? couple_key(section) : OUT_COUPLE;
            corner_hz = coupling_corner_hz(section);
            couple_a[section] = decay(corner_hz);
            couple_k[section] = linear(value[key]) * ramp(corner_hz);
        end
        for (int section = 0; section < 5; section++) begin
            stage_first[section] = section_first(section);
            stage_last[section] = section_first(section) + section_cells(section);
            section_on[section] = section_enabled(section);
            mux_on_linear[section] = linear(value[MUX_ON]) * output_divider(section, word);
            mux_off_linear[section] = linear(value[MUX_OFF]) * output_divider(section, word);
        end
        gain_linear = linear(cell_db(word));
        cell_a = decay(value[CELL_POLE + word]);
        share = ramp(value[CELL_POLE + word]);
        cell_k1 = gain_linear * (1.0 - share);
        cell_k0 = gain_linear * (share - cell_a);
        gain_linear = linear(buffer_gain_db());
        buffer_a = decay(value[BUFFER_POLE]);
        share = ramp(value[BUFFER_POLE]);
        buffer_k1 = gain_linear * (1.0 - share);
        buffer_k0 = gain_linear * (share - buffer_a);
        gain_db = response_db(1e6);
    endtask

    // Advance the chain by one step
    real signal;
    int  section, stage;

    task advance();
        section_in[0] = inp - inn;
        for (section = 0; section < 5; section++) begin
            coupled[section] = couple_a[section] * coupled[section]
                             + couple_k[section] * (section_in[section] - section_in_last[section]);
            signal = coupled[section];
            for (stage = stage_first[section]; stage < stage_last[section]; stage++) begin
                cell_out[stage] = cell_a * cell_out[stage] + cell_k1 * signal + cell_k0 * cell_in_last[stage];
                cell_in_last[stage] = signal;
                signal = cell_out[stage];
            end
            section_in_last[section] = section_in[section];
            section_in[section + 1] = section_on[section] ? mux_on_linear[section] * signal
                                                          : mux_off_linear[section] * section_in[section];
        end
        coupled[5] = couple_a[5] * coupled[5] + couple_k[5] * (section_in[5] - section_in_last[5]);
        section_in_last[5] = section_in[5];
        buffer_out = buffer_a * buffer_out + buffer_k1 * coupled[5] + buffer_k0 * buffer_in_last;
        buffer_in_last = coupled[5];
    endtask

    // Load the parameters, then run the chain on its fixed step
    initial begin
        gain_db = -200.0;
        outp = 0.0;
        outn = 0.0;
        for (int index = 0; index <= 5; index++) begin
            section_in[index] = 0.0;
            section_in_last[index] = 0.0;
        end
        for (int index = 0; index <= 5; index++)
            coupled[index] = 0.0;
        for (int index = 0; index < 15; index++) begin
            cell_out[index] = 0.0;
            cell_in_last[index] = 0.0;
        end
        buffer_out = 0.0;
        buffer_in_last = 0.0;
        read_parameters();
        loaded = 1;
        update_state();
        forever begin
            #(STEP_NS);
            if (state_valid) begin
                advance();

                // Hold the outputs at their common mode in power-down, with the buffer discharged
                if (powered_down())
                    buffer_out = 0.0;
                outp = value[OUT_CM] + buffer_out / 2.0;
                outn = value[OUT_CM] - buffer_out / 2.0;
            end else begin
                outp = value[OUT_CM];
                outn = value[OUT_CM];
            end
        end
    end

    // Follow the latched words and the mode pins, and flag selects that are not one-hot once per
    // occurrence. The check waits 1 ps after each change so that the decoder's zero-width glitches
    // pass unflagged.
    bit flagged = 0;
    always begin
        @(en or sel or pd_out or settle_out);
        #0.001;
        if (loaded) begin
            if (tap() < 0) begin
                if (!flagged)
                    $error("cerastep_model: sel %b is not one-hot", sel);
                flagged = 1;
            end else begin
                flagged = 0;
            end
            update_state();
        end
    end

endmodule
