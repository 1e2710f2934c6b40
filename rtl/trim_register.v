`timescale 1ns / 1ps
`default_nettype none

module trim_register (
    input  wire       clk,
    input  wire       sdi,
    input  wire       load,
    input  wire       rst_n,
    output reg  [3:0] trim,
    output wire       sdo
);

    reg [3:0] shift;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            shift <= 4'b0000;
        else
            shift <= {shift[2:0], sdi};
    end

    // reset to code 8, the nominal bias current
    always @(posedge load or negedge rst_n) begin
        if (!rst_n)
            trim <= 4'b1000;
        else
            trim <= shift;
    end

    assign sdo = shift[3];

endmodule

`default_nettype wire
