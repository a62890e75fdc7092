// Counting window of the reference domain
`timescale 1ns / 1ps

module chobrel_count_window #(
    parameter int WIDTH = 12,
    parameter int DRAIN_CYCLES = 4
) (
    input  logic             ref_clk,
    input  logic             reset_n,
    input  logic             start,
    input  logic [8:0]       settle_cycles,
    input  logic [8:0]       length_cycles,
    input  logic             counting,
    input  logic [WIDTH-1:0] counter,
    output logic             window,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    typedef enum logic [1:0] {IDLE, SETTLE, OPEN, DRAIN} phase_t;

    phase_t     phase;
    logic [8:0] cycles;
    logic       counting_seen;
    logic       started;

    chobrel_sync counting_sync (
        .clk(ref_clk), .reset_n(reset_n), .in(counting), .out(counting_seen)
    );

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= IDLE;
            cycles <= '0;
            window <= 1'b0;
            done <= 1'b0;
            started <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: if (start) begin
                    phase <= SETTLE;
                    cycles <= settle_cycles;
                    started <= 1'b0;
                end

                SETTLE: if (cycles <= 9'd1) begin
                    phase <= OPEN;
                    cycles <= length_cycles;
                    window <= 1'b1;
                end else begin
                    cycles <= cycles - 1'b1;
                end

                OPEN: begin
                    if (counting_seen) started <= 1'b1;
                    if (cycles == 9'd1) begin
                        phase <= DRAIN;
                        cycles <= 9'(DRAIN_CYCLES);
                        window <= 1'b0;
                    end else begin
                        cycles <= cycles - 1'b1;
                    end
                end

                // Read the counter only once it has stopped. A count_clk that never
                // ran, or still runs the window, reads as zero instead of a stale count.
                default: begin
                    if (counting_seen) started <= 1'b1;
                    if (cycles == 9'd1) begin
                        phase <= IDLE;
                        done <= 1'b1;
                        count <= (started && !counting_seen) ? counter : '0;
                    end else begin
                        cycles <= cycles - 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
