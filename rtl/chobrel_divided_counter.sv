// Divided-cycle counter and reference watchdog
`timescale 1ns / 1ps

module chobrel_divided_counter #(
    parameter int WIDTH = 8,
    parameter int WATCHDOG_CYCLES = 64
) (
    input  logic             div_clk,
    input  logic             reset_n,
    input  logic             reference_toggle,
    output logic [WIDTH-1:0] gray,
    output logic             reference_lost
);

    localparam int WATCHDOG_WIDTH = $clog2(WATCHDOG_CYCLES + 1);

    logic                      domain_reset_n;
    logic [WIDTH-1:0]          binary;
    logic                      toggle_seen;
    logic                      toggle_last;
    logic [WATCHDOG_WIDTH-1:0] quiet;

    chobrel_reset_sync reset_sync (
        .clk(div_clk), .reset_n(reset_n), .domain_reset_n(domain_reset_n)
    );

    // Count divided cycles in Gray code for the reference domain
    always_ff @(posedge div_clk or negedge domain_reset_n) begin
        if (!domain_reset_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // Watch for the reference toggle, which changes every few reference cycles
    chobrel_sync toggle_sync (
        .clk(div_clk), .reset_n(domain_reset_n), .in(reference_toggle), .out(toggle_seen)
    );

    always_ff @(posedge div_clk or negedge domain_reset_n) begin
        if (!domain_reset_n) begin
            toggle_last <= 1'b0;
            quiet <= '0;
            reference_lost <= 1'b0;
        end else begin
            toggle_last <= toggle_seen;
            if (toggle_seen != toggle_last) begin
                quiet <= '0;
                reference_lost <= 1'b0;
            end else if (quiet == WATCHDOG_WIDTH'(WATCHDOG_CYCLES)) begin
                reference_lost <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

endmodule
