// Sign-magnitude retiming and thermometer decode
`timescale 1ns / 1ps

module txdac_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] i_code,
    input  logic [6:0] q_code,
    output logic       sign_i,
    output logic       sign_q,
    output logic [6:0] ti,
    output logic [6:0] tq,
    output logic [2:0] bi,
    output logic [2:0] bq
);

    logic [6:0] i_held, q_held;
    logic [5:0] i_magnitude, q_magnitude;
    logic       i_negative, q_negative;

    // Take the magnitude, with -64 saturated to 63
    function automatic logic [5:0] magnitude_of(input logic [6:0] code);
        logic [6:0] negated;
        negated = -code;
        if (!code[6])
            return code[5:0];
        else if (code == 7'b1000000)
            return 6'd63;
        else
            return negated[5:0];
    endfunction

    // Raise line k while the upper three bits exceed k
    function automatic logic [6:0] thermometer_of(input logic [2:0] upper);
        logic [6:0] lines;
        for (int k = 0; k < 7; k++)
            lines[k] = (upper > k);
        return lines;
    endfunction

    // Register the codes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            i_held <= '0;
            q_held <= '0;
        end else begin
            i_held <= i_code;
            q_held <= q_code;
        end

    assign i_magnitude = magnitude_of(i_held);
    assign q_magnitude = magnitude_of(q_held);
    assign i_negative  = i_held[6];
    assign q_negative  = q_held[6];

    // Register every output on the same edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sign_i <= 1'b0;
            sign_q <= 1'b0;
            ti     <= '0;
            tq     <= '0;
            bi     <= '0;
            bq     <= '0;
        end else begin
            sign_i <= i_negative;
            sign_q <= q_negative;
            ti     <= thermometer_of(i_magnitude[5:3]);
            tq     <= thermometer_of(q_magnitude[5:3]);
            bi     <= i_magnitude[2:0];
            bq     <= q_magnitude[2:0];
        end

endmodule
