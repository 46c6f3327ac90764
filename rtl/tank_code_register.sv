// Tank-code and trim register for the LNA's tank bank and the bias core's resistor trim.
// The host shifts seven bits in on rising sclk, code[3] first and trim[0] last, and a rising le
// copies them to code and trim. rst_n clears the shift register and sets code to 8 (the bank's
// centre) and trim to 4 (the middle step) at once, whatever the clocks do.
`timescale 1ns / 1ps

module tank_code_register (
    input  logic       sclk,
    input  logic       sdata,
    input  logic       le,
    input  logic       rst_n,
    output logic [3:0] code,
    output logic [2:0] trim
);

    localparam logic [3:0] RESET_CODE = 4'b1000;
    localparam logic [2:0] RESET_TRIM = 3'b100;

    logic [6:0] shift;

    // shift register
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            shift <= 7'd0;
        else
            shift <= {shift[5:0], sdata};
    end

    // output latch
    always_ff @(posedge le or negedge rst_n) begin
        if (!rst_n) begin
            code <= RESET_CODE;
            trim <= RESET_TRIM;
        end else begin
            code <= shift[6:3];
            trim <= shift[2:0];
        end
    end

endmodule
