// Self-checking testbench of the control logic and the model

`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD = 100.0;
    localparam real SETTLE = 20.0;
    localparam real TOLERANCE_DB = 1e-6;
    localparam real TOLERANCE = 1e-6;

    real        inp, inn, outp, outn, gain_db;
    logic [3:0] gain;
    logic [2:0] step;
    logic       load;
    logic       rst_n;
    logic       pd;
    logic       settle;
    logic [3:0] en, en_n;
    logic [7:0] sel, sel_n;
    logic       pd_out, pd_out_n, settle_out, settle_out_n;
    integer     checks;
    integer     failures;

    cerastep_model dut (
        .inp(inp), .inn(inn), .outp(outp), .outn(outn),
        .gain(gain), .step(step), .load(load), .rst_n(rst_n), .pd(pd), .settle(settle),
        .en(en), .en_n(en_n), .sel(sel), .sel_n(sel_n),
        .pd_out(pd_out), .pd_out_n(pd_out_n), .settle_out(settle_out), .settle_out_n(settle_out_n),
        .gain_db(gain_db)
    );

    // Compute the known answer of the parameter file
    function automatic real expected_db(input integer code, input integer word);
        return code * (2.0 + 0.125 * word);
    endfunction

    // Plain corner and settle ratio of coupling 0..4 (section inputs) or 5 (out_couple)
    function automatic real plain_corner_hz(input integer coupling);
        return (coupling < 3) ? 1e-3 : (coupling == 3) ? 2e-3 : (coupling == 4) ? 3e-3 : 4e-3;
    endfunction

    function automatic real settle_ratio(input integer coupling);
        return (coupling < 3) ? 20.0 : (coupling == 3) ? 25.0 : (coupling == 4) ? 30.0 : 40.0;
    endfunction

    function automatic bit near(input real value, input real want, input real tolerance);
        return value >= want - tolerance && value <= want + tolerance;
    endfunction

    function automatic logic [7:0] one_hot(input integer word);
        return 8'b1 << word;
    endfunction

    // Compare every output with the state that the latches should hold
    task automatic expect_state(input string phase, input integer code, input integer word);
        logic [3:0] want_en;
        logic [7:0] want_sel;
        real        want_db;
        real        response;
        want_en  = pd ? 4'b0000 : code[3:0];
        want_sel = one_hot(word);
        want_db  = pd ? -200.0 : expected_db(code, word);
        response = dut.response_db(1.0e6);

        checks += 10;
        if (en !== want_en) begin
            failures++;
            $display("FAIL: %0s: en expected %b, saw %b", phase, want_en, en);
        end
        if (en_n !== ~want_en) begin
            failures++;
            $display("FAIL: %0s: en_n expected %b, saw %b", phase, ~want_en, en_n);
        end
        if (sel !== want_sel) begin
            failures++;
            $display("FAIL: %0s: sel expected %b, saw %b", phase, want_sel, sel);
        end
        if (sel_n !== ~want_sel) begin
            failures++;
            $display("FAIL: %0s: sel_n expected %b, saw %b", phase, ~want_sel, sel_n);
        end
        if (!(gain_db >= want_db - TOLERANCE_DB && gain_db <= want_db + TOLERANCE_DB)) begin
            failures++;
            $display("FAIL: %0s: gain_db expected %.6f dB, saw %.6f dB", phase, want_db, gain_db);
        end
        if (!(response >= gain_db - TOLERANCE_DB && response <= gain_db + TOLERANCE_DB)) begin
            failures++;
            $display("FAIL: %0s: response_db(1 MHz) expected gain_db %.6f dB, saw %.6f dB", phase, gain_db, response);
        end
        if (pd_out !== pd) begin
            failures++;
            $display("FAIL: %0s: pd_out expected %b, saw %b", phase, pd, pd_out);
        end
        if (pd_out_n !== ~pd) begin
            failures++;
            $display("FAIL: %0s: pd_out_n expected %b, saw %b", phase, ~pd, pd_out_n);
        end
        if (settle_out !== settle) begin
            failures++;
            $display("FAIL: %0s: settle_out expected %b, saw %b", phase, settle, settle_out);
        end
        if (settle_out_n !== ~settle) begin
            failures++;
            $display("FAIL: %0s: settle_out_n expected %b, saw %b", phase, ~settle, settle_out_n);
        end
    endtask

    // Compare each coupling's corner with its plain corner, times its ratio while settle is high
    task automatic expect_corners(input string phase);
        real want, corner;
        for (int coupling = 0; coupling < 6; coupling++) begin
            want = plain_corner_hz(coupling) * (settle ? settle_ratio(coupling) : 1.0);
            corner = dut.coupling_corner_hz(coupling);
            checks++;
            if (!near(corner, want, want * TOLERANCE)) begin
                failures++;
                $display("FAIL: %0s: coupling %0d corner expected %.6g Hz, saw %.6g Hz", phase, coupling, want, corner);
            end
        end
    endtask

    // Compare the output pins with a differential level around the 0.9 V common mode
    task automatic expect_output(input string phase, input real want);
        checks += 2;
        if (!near(outp - outn, want, TOLERANCE * (want > 0.0 ? want : 1e-3))) begin
            failures++;
            $display("FAIL: %0s: output expected %.6f V differential, saw %.6f V", phase, want, outp - outn);
        end
        if (!near(outp + outn, 1.8, 1e-9)) begin
            failures++;
            $display("FAIL: %0s: output common mode expected 0.9 V, saw %.6f V", phase, (outp + outn) / 2.0);
        end
    endtask

    // Change the words while load is low, then pulse load
    task automatic load_words(input integer code, input integer word);
        gain = code[3:0];
        step = word[2:0];
        #(PERIOD / 2) load = 1'b1;
        #(PERIOD / 2) load = 1'b0;
        #SETTLE;
    endtask

    initial begin
        string phase;
        integer other_code, other_word;
        real response, want, full_scale;

        checks   = 0;
        failures = 0;
        inp      = 0.0;
        inn      = 0.0;
        pd       = 1'b0;
        settle   = 1'b0;

        // Clear from power-up with load low
        rst_n = 1'b0;
        load  = 1'b0;
        gain  = 4'b1010;
        step  = 3'b101;
        #SETTLE expect_state("reset at power-up", 0, 0);

        // Hold reset against load
        gain = 4'b1111;
        step = 3'b111;
        #SETTLE load = 1'b1;
        #SETTLE expect_state("rst_n low with load high", 0, 0);
        load = 1'b0;
        #SETTLE expect_state("rst_n low after load falls", 0, 0);

        // Release reset with load low
        rst_n = 1'b1;
        #SETTLE expect_state("rst_n released with load low", 0, 0);

        // Follow the words while load is high
        load = 1'b1;
        #SETTLE expect_state("load raised", 15, 7);
        for (int code = 0; code < 16; code += 5) begin
            for (int word = 0; word < 8; word += 3) begin
                gain = code[3:0];
                step = word[2:0];
                #SETTLE;
                $sformat(phase, "transparent, gain %0d step %0d", code, word);
                expect_state(phase, code, word);
            end
        end

        // Hold the last word after load falls
        gain = 4'b0110;
        step = 3'b011;
        #SETTLE load = 1'b0;
        gain = 4'b1001;
        step = 3'b100;
        #SETTLE expect_state("held after load falls", 6, 3);

        // Load every code at every step word, then hold against the complement words
        for (int word = 0; word < 8; word++) begin
            for (int code = 0; code < 16; code++) begin
                load_words(code, word);
                $sformat(phase, "loaded gain %0d step %0d", code, word);
                expect_state(phase, code, word);
                other_code = 15 - code;
                other_word = 7 - word;
                gain = other_code[3:0];
                step = other_word[2:0];
                #SETTLE;
                $sformat(phase, "held gain %0d step %0d", code, word);
                expect_state(phase, code, word);
            end
        end

        // Clear a loaded word
        load_words(13, 6);
        rst_n = 1'b0;
        #SETTLE expect_state("rst_n pulse after a load", 0, 0);
        load = 1'b1;
        #SETTLE expect_state("load high during rst_n pulse", 0, 0);
        load = 1'b0;
        rst_n = 1'b1;
        #SETTLE expect_state("rst_n pulse released", 0, 0);

        // Power down at every code and wake up to the latched word
        for (int code = 0; code < 16; code++) begin
            int word;
            word = (3 * code) % 8;
            load_words(code, word);
            pd = 1'b1;
            #SETTLE;
            $sformat(phase, "power-down at gain %0d step %0d", code, word);
            expect_state(phase, code, word);
            other_code = 15 - code;
            other_word = 7 - word;
            gain = other_code[3:0];
            step = other_word[2:0];
            #SETTLE;
            $sformat(phase, "power-down holds gain %0d step %0d", code, word);
            expect_state(phase, code, word);
            pd = 1'b0;
            #SETTLE;
            $sformat(phase, "wake-up to gain %0d step %0d", code, word);
            expect_state(phase, code, word);
        end

        // Take a word loaded in power-down on wake-up
        load_words(5, 2);
        pd = 1'b1;
        load_words(9, 6);
        expect_state("load in power-down", 9, 6);
        pd = 1'b0;
        #SETTLE expect_state("wake-up after a load in power-down", 9, 6);

        // Clear the words in power-down
        load_words(13, 6);
        pd = 1'b1;
        #SETTLE rst_n = 1'b0;
        #SETTLE expect_state("rst_n low in power-down", 0, 0);
        rst_n = 1'b1;
        #SETTLE expect_state("rst_n released in power-down", 0, 0);
        pd = 1'b0;
        #SETTLE expect_state("wake-up after rst_n", 0, 0);

        // Raise settle without moving the words or the enables
        load_words(11, 4);
        expect_corners("settle low");
        settle = 1'b1;
        #SETTLE expect_state("settle raised", 11, 4);
        expect_corners("settle high");
        load_words(6, 1);
        expect_state("load with settle high", 6, 1);
        settle = 1'b0;
        #SETTLE expect_state("settle released", 6, 1);
        expect_corners("settle released");

        // Check out_couple's -3 dB point at code 0, plain and raised
        load_words(0, 0);
        checks += 2;
        response = dut.response_db(plain_corner_hz(5) * settle_ratio(5));
        want = -10.0 * $log10(1.0 + 1.0 / settle_ratio(5) ** 2);
        if (!near(response, want, TOLERANCE_DB)) begin
            failures++;
            $display("FAIL: settle low: response at the raised corner expected %.6f dB, saw %.6f dB", want, response);
        end
        settle = 1'b1;
        #SETTLE response = dut.response_db(plain_corner_hz(5) * settle_ratio(5));
        want = -10.0 * $log10(2.0);
        if (!near(response, want, TOLERANCE_DB)) begin
            failures++;
            $display("FAIL: settle high: response at the raised corner expected %.6f dB, saw %.6f dB", want, response);
        end
        settle = 1'b0;
        #SETTLE;

        // Amplify 1 mV at maximum gain, then hold the outputs at their common mode in power-down
        load_words(15, 7);
        inp = 0.9005;
        inn = 0.8995;
        #SETTLE;
        full_scale = 1e-3 * 10.0 ** (expected_db(15, 7) / 20.0);
        expect_output("1 mV in at gain 15 step 7", full_scale);
        pd = 1'b1;
        #SETTLE expect_output("1 mV in, power-down", 0.0);
        expect_state("1 mV in, power-down", 15, 7);

        // Wake up with settle held high across the fall of pd
        settle = 1'b1;
        #SETTLE expect_output("settle raised in power-down", 0.0);
        pd = 1'b0;
        #SETTLE expect_output("wake-up with settle high", full_scale);
        expect_state("wake-up with settle high", 15, 7);
        settle = 1'b0;
        #SETTLE expect_output("settle released after wake-up", full_scale);
        expect_state("settle released after wake-up", 15, 7);
        inp = 0.0;
        inn = 0.0;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
