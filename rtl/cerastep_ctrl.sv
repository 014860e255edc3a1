// Cerastep word latches and decoder

module cerastep_ctrl (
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
    output logic       settle_out_n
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

    // Drive the section enables, all off in power-down with the words kept
    assign en   = pd ? 4'b0000 : gain_q;
    assign en_n = ~en;

    // Decode the step word to one tap
    always_comb begin
        sel = '0;
        sel[step_q] = 1'b1;
    end
    assign sel_n = ~sel;

    // Pass the mode pins to the analog blocks with their complements
    assign pd_out       = pd;
    assign pd_out_n     = ~pd;
    assign settle_out   = settle;
    assign settle_out_n = ~settle;

endmodule
