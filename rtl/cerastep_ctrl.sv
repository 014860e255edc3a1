// Cerastep word latches and decoder

module cerastep_ctrl (
    input  logic [3:0] gain,
    input  logic [2:0] step,
    input  logic       load,
    input  logic       rst_n,
    output logic [3:0] en,
    output logic [3:0] en_n,
    output logic [7:0] sel,
    output logic [7:0] sel_n
);

    logic [3:0] gain_q;
    logic [2:0] step_q;

    // Hold the words while load is low
    always_latch begin
        if (!rst_n) begin
            gain_q <= '0;
            step_q <= '0;
        end else if (load) begin
            gain_q <= gain;
            step_q <= step;
        end
    end

    // Drive the section enables
    assign en   = gain_q;
    assign en_n = ~gain_q;

    // Decode the step word to one tap
    always_comb begin
        sel = '0;
        sel[step_q] = 1'b1;
    end
    assign sel_n = ~sel;

endmodule
