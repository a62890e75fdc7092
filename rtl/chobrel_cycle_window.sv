// Divided-cycle windows of the reference domain
`timescale 1ns / 1ps

module chobrel_cycle_window #(
    parameter int WIDTH = 8,
    parameter int WINDOW_CYCLES = 32
) (
    input  logic             ref_clk,
    input  logic             reset_n,
    input  logic             restart,
    input  logic [WIDTH-1:0] gray,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    localparam int CYCLE_WIDTH = $clog2(WINDOW_CYCLES);

    logic [WIDTH-1:0]       gray_seen;
    logic [WIDTH-1:0]       binary;
    logic [WIDTH-1:0]       opening;
    logic [CYCLE_WIDTH-1:0] cycle;

    logic [WIDTH-1:0]       gray_half;

    // The Gray code changes one bit per divided cycle, so each bit may be synchronised alone.
    // The first stage samples on the falling edge because in lock the divided edge sits on
    // the rising edge, where a sample would count it on either side and read 31 or 33.
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) gray_half <= '0;
        else gray_half <= gray;
    end

    chobrel_sync #(.WIDTH(WIDTH)) gray_sync (
        .clk(ref_clk), .reset_n(reset_n), .in(gray_half), .out(gray_seen)
    );

    always_comb begin
        for (int i = 0; i < WIDTH; i++) binary[i] = ^(gray_seen >> i);
    end

    // Difference the count over each window
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            cycle <= '0;
            opening <= '0;
            done <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (restart) begin
                cycle <= '0;
                opening <= binary;
            end else if (cycle == CYCLE_WIDTH'(WINDOW_CYCLES - 1)) begin
                cycle <= '0;
                opening <= binary;
                count <= binary - opening;
                done <= 1'b1;
            end else begin
                cycle <= cycle + 1'b1;
            end
        end
    end

endmodule
