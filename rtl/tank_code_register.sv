// Tank-code register for the LNA's tank bank.
// The host shifts four bits in on rising sclk, code[3] first, and a rising le copies them to code.
// rst_n clears the shift register and sets code to 8, the bank's centre, at once and whatever the
// clocks do.
`timescale 1ns / 1ps

module tank_code_register (
    input  logic       sclk,
    input  logic       sdata,
    input  logic       le,
    input  logic       rst_n,
    output logic [3:0] code
);

    localparam logic [3:0] RESET_CODE = 4'd8;

    logic [3:0] shift;

    // shift register
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            shift <= 4'd0;
        else
            shift <= {shift[2:0], sdata};
    end

    // code latch
    always_ff @(posedge le or negedge rst_n) begin
        if (!rst_n)
            code <= RESET_CODE;
        else
            code <= shift;
    end

endmodule
