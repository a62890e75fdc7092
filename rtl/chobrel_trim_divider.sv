// Pump trim arithmetic
`timescale 1ns / 1ps

// trim = round(T0 * N / delta) with T0 in tenths, half up, clipped to 1..31.
// Repeated subtraction stops at 32, so it takes at most 33 reference cycles.
module chobrel_trim_divider #(
    parameter int COUNT_WIDTH = 12
) (
    input  logic                   ref_clk,
    input  logic                   reset_n,
    input  logic                   start,
    input  logic [9:0]             t0_tenths,
    input  logic [4:0]             ratio,
    input  logic [COUNT_WIDTH-1:0] delta,
    output logic                   done,
    output logic [4:0]             trim
);

    localparam int WIDTH = COUNT_WIDTH + 6;

    logic             busy;
    logic [WIDTH-1:0] remainder;
    logic [WIDTH-1:0] divisor;
    logic [5:0]       quotient;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            busy <= 1'b0;
            remainder <= '0;
            divisor <= '0;
            quotient <= '0;
            done <= 1'b0;
            trim <= 5'd16;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy <= 1'b1;
                remainder <= WIDTH'(2 * t0_tenths * ratio) + WIDTH'(10 * delta);
                divisor <= WIDTH'(20 * delta);
                quotient <= '0;
            end else if (busy) begin
                if (divisor == '0 || remainder < divisor || quotient == 6'd32) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    if (divisor == '0 || quotient >= 6'd31) trim <= 5'd31;
                    else if (quotient == '0) trim <= 5'd1;
                    else trim <= quotient[4:0];
                end else begin
                    remainder <= remainder - divisor;
                    quotient <= quotient + 1'b1;
                end
            end
        end
    end

endmodule
