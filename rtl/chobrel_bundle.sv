// Bundled-data crossing
`timescale 1ns / 1ps

// The held word is stable whenever the request toggle differs from the
// synchronised acknowledge, so the receiving domain can take it whole
module chobrel_bundle #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_reset_n,
    input  logic             send,
    input  logic [WIDTH-1:0] data,
    output logic             busy,

    input  logic             target_clk,
    input  logic             target_reset_n,
    output logic [WIDTH-1:0] received,
    output logic             arrived
);

    logic [WIDTH-1:0] held;
    logic             request;
    logic             acknowledge;
    logic             acknowledge_seen;
    logic             request_seen;
    logic             request_taken;

    // Load and announce a word
    always_ff @(posedge source_clk or negedge source_reset_n) begin
        if (!source_reset_n) begin
            held <= RESET_VALUE;
            request <= 1'b0;
        end else if (send && !busy) begin
            held <= data;
            request <= ~request;
        end
    end

    assign busy = request != acknowledge_seen;

    chobrel_sync acknowledge_sync (
        .clk(source_clk), .reset_n(source_reset_n), .in(acknowledge), .out(acknowledge_seen)
    );

    // Take the word and acknowledge it
    chobrel_sync request_sync (
        .clk(target_clk), .reset_n(target_reset_n), .in(request), .out(request_seen)
    );

    always_ff @(posedge target_clk or negedge target_reset_n) begin
        if (!target_reset_n) begin
            received <= RESET_VALUE;
            request_taken <= 1'b0;
            acknowledge <= 1'b0;
            arrived <= 1'b0;
        end else begin
            arrived <= request_seen != request_taken;
            if (request_seen != request_taken) received <= held;
            request_taken <= request_seen;
            acknowledge <= request_seen;
        end
    end

endmodule
