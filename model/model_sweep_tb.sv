`timescale 1ns/1ps

// Cerastep model sweep

module model_sweep_tb;

    parameter real STEP_NS        = 5.0;
    parameter real FREQ_HZ        = 1e6;
    parameter int  DECIMATE       = 4;
    parameter int  SETTLE_CYCLES  = 22;
    parameter int  MEASURE_CYCLES = 4;
    parameter real AMPLITUDE_V    = 1e-3;

    real        inp = 0.9, inn = 0.9, outp, outn, gain_db;
    logic [3:0] gain = 4'd0;
    logic [2:0] step = 3'd0;
    logic       load = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       settle = 1'b0;
    logic [3:0] en, en_n;
    logic [7:0] sel, sel_n;
    logic       pd_out, pd_out_n, settle_out, settle_out_n;

    cerastep_model #(.STEP_NS(STEP_NS)) dut (
        .inp(inp), .inn(inn), .outp(outp), .outn(outn),
        .gain(gain), .step(step), .load(load), .rst_n(rst_n), .pd(pd), .settle(settle),
        .en(en), .en_n(en_n), .sel(sel), .sel_n(sel_n),
        .pd_out(pd_out), .pd_out_n(pd_out_n), .settle_out(settle_out), .settle_out_n(settle_out_n),
        .gain_db(gain_db)
    );

    localparam real PI = 3.14159265358979323846;

    string wave_path, response_path, sweep_path;
    int    wave_file, response_file, sweep_file;
    bit    recording = 0;
    int    word_now, code_now;

    // Latch a word pair through the control pins
    task automatic apply(input int word, input int code);
        gain = code[3:0];
        step = word[2:0];
        #10 load = 1'b1;
        #10 load = 1'b0;
        #10;
    endtask

    // Drive the input half a step after each model step, and sample both sides there
    initial begin
        int count;
        count = 0;
        #(STEP_NS / 2.0);
        forever begin
            real drive;
            if (recording && count % DECIMATE == 0)
                $fdisplay(wave_file, "%0d %0d %.12e %.12e %.12e", word_now, code_now,
                          $realtime * 1e-9, inp - inn, outp - outn);
            drive = AMPLITUDE_V * $sin(2.0 * PI * FREQ_HZ * $realtime * 1e-9);
            inp = 0.9 + drive / 2.0;
            inn = 0.9 - drive / 2.0;
            count++;
            #(STEP_NS);
        end
    end

    initial begin
        real period_ns, sample_ns, start_ns;
        int  samples;

        #5 rst_n = 1'b1;
        period_ns = 1e9 / FREQ_HZ;

        // Response of every word pair over 1 kHz to 1 GHz, ten points a decade
        if ($value$plusargs("sweep=%s", sweep_path)) begin
            sweep_file = $fopen(sweep_path, "w");
            if (sweep_file == 0) $fatal(1, "model_sweep_tb: cannot write %s", sweep_path);
            for (int word = 0; word < 8; word++)
                for (int code = 0; code < 16; code++) begin
                    apply(word, code);
                    for (int point = 0; point <= 60; point++) begin
                        real freq;
                        freq = 1e3 * 10.0 ** (point / 10.0);
                        $fdisplay(sweep_file, "%0d %0d %.6e %.6f", word, code, freq, dut.response_db(freq));
                    end
                end
            $fclose(sweep_file);
            $display("model_sweep_tb: wrote %s", sweep_path);
            $finish;
        end

        // Time-domain run of every word pair at FREQ_HZ
        if (!$value$plusargs("wave=%s", wave_path) || !$value$plusargs("response=%s", response_path))
            $fatal(1, "model_sweep_tb: give +wave=FILE and +response=FILE, or +sweep=FILE");
        wave_file = $fopen(wave_path, "w");
        response_file = $fopen(response_path, "w");
        if (wave_file == 0 || response_file == 0)
            $fatal(1, "model_sweep_tb: cannot write %s or %s", wave_path, response_path);
        // Walk the codes up at even step words and down at odd ones, so that no change of word
        // pair moves the gain by more than one step and the couplings settle from a small upset.
        for (int word = 0; word < 8; word++)
            for (int index = 0; index < 16; index++) begin
                int code;
                code = (word % 2 == 0) ? index : 15 - index;
                apply(word, code);
                $fdisplay(response_file, "%0d %0d %.6f %.6f", word, code, dut.response_db(FREQ_HZ), gain_db);

                // Settle a count of cycles, then record whole cycles from a sample instant
                start_ns = $realtime + SETTLE_CYCLES * period_ns;
                sample_ns = STEP_NS * DECIMATE;
                start_ns = STEP_NS / 2.0 + sample_ns * $ceil((start_ns - STEP_NS / 2.0) / sample_ns);
                #(start_ns - $realtime - sample_ns / 2.0);
                word_now = word;
                code_now = code;
                recording = 1;
                samples = $rtoi(MEASURE_CYCLES * period_ns / sample_ns + 0.5);
                #(samples * sample_ns);
                recording = 0;
            end
        $fclose(wave_file);
        $fclose(response_file);
        $display("model_sweep_tb: wrote %s and %s", wave_path, response_path);
        $finish;
    end

endmodule
