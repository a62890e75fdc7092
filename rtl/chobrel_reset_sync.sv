// Reset synchroniser
`timescale 1ns / 1ps

// Asserts asynchronously and releases on the second clock edge, so a domain
// whose clock is stopped stays in reset with every output known
module chobrel_reset_sync (
    input  logic clk,
    input  logic reset_n,
    output logic domain_reset_n
);

    logic first;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            first <= 1'b0;
            domain_reset_n <= 1'b0;
        end else begin
            first <= 1'b1;
            domain_reset_n <= first;
        end
    end

endmodule
