// Self-checking testbench of the control logic and the model

`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD = 100.0;
    localparam real SETTLE = 20.0;
    localparam real TOLERANCE_DB = 1e-6;

    real        inp, inn, outp, outn, gain_db;
    logic [3:0] gain;
    logic [2:0] step;
    logic       load;
    logic       rst_n;
    logic [3:0] en, en_n;
    logic [7:0] sel, sel_n;
    integer     checks;
    integer     failures;

    cerastep_model dut (
        .inp(inp), .inn(inn), .outp(outp), .outn(outn),
        .gain(gain), .step(step), .load(load), .rst_n(rst_n),
        .en(en), .en_n(en_n), .sel(sel), .sel_n(sel_n),
        .gain_db(gain_db)
    );

    // Compute the known answer of the parameter file
    function automatic real expected_db(input integer code, input integer word);
        return code * (2.0 + 0.125 * word);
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
        want_en  = code[3:0];
        want_sel = one_hot(word);
        want_db  = expected_db(code, word);
        response = dut.response_db(1.0e6);

        checks += 6;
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

        checks   = 0;
        failures = 0;
        inp      = 0.0;
        inn      = 0.0;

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

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
