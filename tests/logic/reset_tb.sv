// Reset test of chobrel_ctrl
`timescale 1ns / 1ps

module reset_tb;

    logic        pclk = 0;
    logic        presetn;
    logic        psel = 0;
    logic        penable = 0;
    logic        pwrite = 0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        ref_clk = 0;
    logic        div_clk = 0;
    logic        count_clk = 0;
    logic        fired = 0;

    wire [31:0] prdata;
    wire        pready;
    wire        pslverr;
    wire [4:0]  band;
    wire [4:0]  trim;
    wire [2:0]  ratio;
    wire        en_bias, en_ring, en_divider, en_prescaler, en_fll, en_pump, settle, wide, fired_clear;
    wire        preset_low, preset_mid, preset_high, lock, irq;

    chobrel_ctrl dut (
        .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .ref_clk(ref_clk), .div_clk(div_clk), .count_clk(count_clk), .fired(fired),
        .band0(band[0]), .band1(band[1]), .band2(band[2]), .band3(band[3]), .band4(band[4]),
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]),
        .ratio0(ratio[0]), .ratio1(ratio[1]), .ratio2(ratio[2]),
        .en_bias(en_bias), .en_ring(en_ring), .en_divider(en_divider), .en_prescaler(en_prescaler),
        .en_fll(en_fll), .en_pump(en_pump), .settle(settle), .wide(wide), .fired_clear(fired_clear),
        .preset_low(preset_low), .preset_mid(preset_mid), .preset_high(preset_high),
        .lock(lock), .irq(irq)
    );

    // Every output, one bit per entry
    wire [60:0] outputs = {prdata, pready, pslverr, band, trim, ratio,
        en_bias, en_ring, en_divider, en_prescaler, en_fll, en_pump, settle, wide, fired_clear,
        preset_low, preset_mid, preset_high, lock, irq};

    logic [$bits(outputs)-1:0] unknown = '0;
    integer checks = 0;

    task automatic check(input string when);
        checks++;
        for (int i = 0; i < $bits(outputs); i++) begin
            if ($isunknown(outputs[i])) begin
                if (!unknown[i]) $display("unknown output bit %0d %s", i, when);
                unknown[i] = 1'b1;
            end
        end
        $display("checked outputs %s", when);
    endtask

    initial begin
        // Assert reset from power-up with every clock stopped
        #0.1 presetn = 0;
        #1 check("in reset with the clocks stopped");

        // Reset with the clocks running, then released with them stopped
        fork
            repeat (8) #5 pclk = ~pclk;
            repeat (8) #1.667 ref_clk = ~ref_clk;
            repeat (16) #0.7 div_clk = ~div_clk;
            repeat (32) #0.225 count_clk = ~count_clk;
        join
        check("in reset with the clocks running");
        presetn = 1;
        #20 check("after reset with the clocks stopped");

        // Run every clock and read the status register
        fork
            repeat (40) #5 pclk = ~pclk;
            repeat (120) #1.667 ref_clk = ~ref_clk;
            repeat (300) #0.7 div_clk = ~div_clk;
            repeat (800) #0.225 count_clk = ~count_clk;
            begin
                #12 psel = 1; paddr = 8'h04;
                #10 penable = 1;
                #10 psel = 0; penable = 0;
            end
        join
        check("after reset with the clocks running");

        $display("reset_checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
