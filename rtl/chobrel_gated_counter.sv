// Gated count_clk counter
`timescale 1ns / 1ps

module chobrel_gated_counter #(
    parameter int WIDTH = 12
) (
    input  logic             count_clk,
    input  logic             reset_n,
    input  logic             window,
    output logic             counting,
    output logic [WIDTH-1:0] count
);

    // Count in 4-bit digits, each with a flag that is set while the digit is all ones.
    // A digit steps when every digit below it is full, so no carry runs through the whole
    // count within one 0.45 ns count_clk period. WIDTH must be a multiple of 4.
    localparam int DIGIT = 4;
    localparam int DIGITS = WIDTH / DIGIT;

    logic              domain_reset_n;
    logic              window_seen;
    logic              window_last;
    logic              start;
    logic [DIGITS:0]   carry;
    logic [DIGITS-1:0] full;

    chobrel_reset_sync reset_sync (
        .clk(count_clk), .reset_n(reset_n), .domain_reset_n(domain_reset_n)
    );

    chobrel_sync window_sync (
        .clk(count_clk), .reset_n(domain_reset_n), .in(window), .out(window_seen)
    );

    always_ff @(posedge count_clk or negedge domain_reset_n) begin
        if (!domain_reset_n) window_last <= 1'b0;
        else window_last <= window_seen;
    end

    // Restart at 1 when the window opens, then count edges and hold at the top
    assign start = window_seen && !window_last;
    assign carry[0] = window_seen && window_last && !(&full);

    for (genvar i = 0; i < DIGITS; i++) begin : digit
        assign carry[i+1] = carry[i] && full[i];

        always_ff @(posedge count_clk or negedge domain_reset_n) begin
            if (!domain_reset_n) begin
                count[i*DIGIT +: DIGIT] <= '0;
                full[i] <= 1'b0;
            end else if (start) begin
                count[i*DIGIT +: DIGIT] <= DIGIT'(i == 0);
                full[i] <= 1'b0;
            end else if (carry[i]) begin
                count[i*DIGIT +: DIGIT] <= count[i*DIGIT +: DIGIT] + 1'b1;
                full[i] <= count[i*DIGIT +: DIGIT] == DIGIT'(2 ** DIGIT - 2);
            end
        end
    end

    assign counting = window_seen;

endmodule
