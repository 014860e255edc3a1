// Reset test of the mapped control logic

`timescale 1ns/1ps

module reset_tb;

    logic [3:0] gain;
    logic [2:0] step;
    logic       load;
    logic       rst_n;
    logic       pd;
    logic       settle;
    wire  [3:0] en, en_n;
    wire  [7:0] sel, sel_n;
    wire        pd_out, pd_out_n, settle_out, settle_out_n;
    integer     samples;
    integer     unknowns;
    integer     failures;

    cerastep_ctrl dut (
        .gain(gain), .step(step), .load(load), .rst_n(rst_n), .pd(pd), .settle(settle),
        .en(en), .en_n(en_n), .sel(sel), .sel_n(sel_n),
        .pd_out(pd_out), .pd_out_n(pd_out_n), .settle_out(settle_out), .settle_out_n(settle_out_n)
    );

    // Count the output bits that are X or Z
    function automatic integer unknown_bits();
        logic [27:0] outputs;
        integer count;
        outputs = {en, en_n, sel, sel_n, pd_out, pd_out_n, settle_out, settle_out_n};
        count = 0;
        for (int i = 0; i < 28; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        end
        return count;
    endfunction

    // Compare the outputs with the reset state and the mode pins
    task automatic sample(input string phase);
        integer count;
        logic [3:0] modes;
        samples++;
        count = unknown_bits();
        unknowns += count;
        modes = {pd_out, pd_out_n, settle_out, settle_out_n};
        if (count != 0)
            $display("unknown: %0s, %0d output bits X or Z (en %b en_n %b sel %b sel_n %b modes %b)",
                     phase, count, en, en_n, sel, sel_n, modes);
        if (en !== 4'b0000 || en_n !== 4'b1111 || sel !== 8'b0000_0001 || sel_n !== 8'b1111_1110
                || modes !== {pd, ~pd, settle, ~settle}) begin
            failures++;
            $display("FAIL: %0s, expected en 0000 en_n 1111 sel 00000001 sel_n 11111110 modes %b, saw en %b en_n %b sel %b sel_n %b modes %b",
                     phase, {pd, ~pd, settle, ~settle}, en, en_n, sel, sel_n, modes);
        end
    endtask

    initial begin
        samples = 0;
        unknowns = 0;
        failures = 0;

        // Hold reset from power-up with unknown words, load low and both modes off
        rst_n  = 1'b0;
        load   = 1'b0;
        pd     = 1'b0;
        settle = 1'b0;
        gain   = 'x;
        step   = 'x;
        #20 sample("rst_n low, load low, words unknown");

        // Raise load during reset
        gain = 4'b1111;
        step = 3'b111;
        #5 load = 1'b1;
        #20 sample("rst_n low, load high");
        load = 1'b0;
        #20 sample("rst_n low after load");

        // Raise both modes during reset
        pd = 1'b1;
        settle = 1'b1;
        #20 sample("rst_n low, pd and settle high");

        // Release reset in power-down, then wake up
        rst_n = 1'b1;
        #20 sample("rst_n released in power-down");
        pd = 1'b0;
        #20 sample("pd low, settle high");
        settle = 1'b0;
        #20 sample("rst_n released, load low");

        $display("reset samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $display("reset failures = %0d", failures);
        $finish;
    end

endmodule
