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

    logic domain_reset_n;
    logic window_seen;
    logic window_last;

    chobrel_reset_sync reset_sync (
        .clk(count_clk), .reset_n(reset_n), .domain_reset_n(domain_reset_n)
    );

    chobrel_sync window_sync (
        .clk(count_clk), .reset_n(domain_reset_n), .in(window), .out(window_seen)
    );

    // Count edges while the synchronised window is open, and hold at the top
    always_ff @(posedge count_clk or negedge domain_reset_n) begin
        if (!domain_reset_n) begin
            window_last <= 1'b0;
            count <= '0;
        end else begin
            window_last <= window_seen;
            if (window_seen && !window_last) count <= WIDTH'(1);
            else if (window_seen && count != '1) count <= count + 1'b1;
        end
    end

    assign counting = window_seen;

endmodule
