// Trim arithmetic sweep
`timescale 1ns / 1ps

module trim_tb;

    logic        ref_clk = 0;
    logic        reset_n = 0;
    logic        start = 0;
    logic [9:0]  t0_tenths;
    logic [4:0]  ratio;
    logic [11:0] delta;
    wire         done;
    wire  [4:0]  trim;

    chobrel_trim_divider #(.COUNT_WIDTH(12)) dut (
        .ref_clk(ref_clk), .reset_n(reset_n), .start(start), .t0_tenths(t0_tenths),
        .ratio(ratio), .delta(delta), .done(done), .trim(trim)
    );

    int t0_list [3] = '{669, 500, 1023};

    always #1.667 ref_clk = ~ref_clk;

    // Print one line for each T0, ratio and count difference
    initial begin
        #5 reset_n = 1;
        foreach (t0_list[t]) begin
            for (int n = 12; n <= 16; n++) begin
                for (int d = 0; d <= 300; d++) begin
                    @(posedge ref_clk);
                    t0_tenths <= 10'(t0_list[t]);
                    ratio <= 5'(n);
                    delta <= 12'(d);
                    start <= 1'b1;
                    @(posedge ref_clk);
                    start <= 1'b0;
                    @(posedge done);
                    @(negedge ref_clk);
                    $display("trim %0d %0d %0d %0d", t0_list[t], n, d, trim);
                end
            end
        end
        $display("trim sweep done");
        $finish;
    end

endmodule
