// =================================================================================================
// loader_transparent.sv  test loader whose holding register ignores ld
// =================================================================================================
`timescale 1ns / 1ps

module mul_loader (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       ld,
    output logic [8:0] w
);

    logic [8:0] shift;

    // shift register: s first, m0 last
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            shift <= 9'd0;
        else if (!ld)
            shift <= {shift[7:0], sdi};
    end

    // holding register: copies the shift register at every edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            w <= 9'd0;
        else
            w <= shift;
    end

endmodule
