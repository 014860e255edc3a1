// Reset test of the mapped control logic

`timescale 1ns/1ps

module reset_tb;

    logic [3:0] gain;
    logic [2:0] step;
    logic       load;
    logic       rst_n;
    wire  [3:0] en, en_n;
    wire  [7:0] sel, sel_n;
    integer     unknowns;
    integer     failures;

    cerastep_ctrl dut (
        .gain(gain), .step(step), .load(load), .rst_n(rst_n),
        .en(en), .en_n(en_n), .sel(sel), .sel_n(sel_n)
    );

    // Count the output bits that are X or Z
    function automatic integer unknown_bits();
        logic [23:0] outputs;
        integer count;
        outputs = {en, en_n, sel, sel_n};
        count = 0;
        for (int i = 0; i < 24; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        end
        return count;
    endfunction

    // Compare the outputs with the reset state
    task automatic sample(input string phase);
        integer count;
        count = unknown_bits();
        unknowns += count;
        if (count != 0)
            $display("unknown: %0s, %0d output bits X or Z (en %b en_n %b sel %b sel_n %b)",
                     phase, count, en, en_n, sel, sel_n);
        if (en !== 4'b0000 || en_n !== 4'b1111 || sel !== 8'b0000_0001 || sel_n !== 8'b1111_1110) begin
            failures++;
            $display("FAIL: %0s, expected en 0000 en_n 1111 sel 00000001 sel_n 11111110, saw en %b en_n %b sel %b sel_n %b",
                     phase, en, en_n, sel, sel_n);
        end
    endtask

    initial begin
        unknowns = 0;
        failures = 0;

        // Hold reset from power-up with unknown words and load low
        rst_n = 1'b0;
        load  = 1'b0;
        gain  = 'x;
        step  = 'x;
        #20 sample("rst_n low, load low, words unknown");

        // Raise load during reset
        gain = 4'b1111;
        step = 3'b111;
        #5 load = 1'b1;
        #20 sample("rst_n low, load high");
        load = 1'b0;
        #20 sample("rst_n low after load");

        // Release reset with load low
        rst_n = 1'b1;
        #20 sample("rst_n released, load low");

        $display("reset samples = 4");
        $display("unknowns = %0d", unknowns);
        $display("reset failures = %0d", failures);
        $finish;
    end

endmodule
