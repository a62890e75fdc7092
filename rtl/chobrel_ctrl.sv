// Chobrel control logic
`timescale 1ns / 1ps

module chobrel_ctrl
    import chobrel_pkg::*;
(
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        count_clk,
    input  logic        fired,

    output logic        band0,
    output logic        band1,
    output logic        band2,
    output logic        band3,
    output logic        band4,
    output logic        trim0,
    output logic        trim1,
    output logic        trim2,
    output logic        trim3,
    output logic        trim4,
    output logic        ratio0,
    output logic        ratio1,
    output logic        ratio2,
    output logic        en_bias,
    output logic        en_ring,
    output logic        en_divider,
    output logic        en_prescaler,
    output logic        en_fll,
    output logic        en_pump,
    output logic        settle,
    output logic        wide,
    output logic        fired_clear,
    output logic        preset_low,
    output logic        preset_mid,
    output logic        preset_high,
    output logic        lock,
    output logic        irq
);

    logic                     ref_reset_n;
    logic                     command_send;
    logic [COMMAND_WIDTH-1:0] command;
    logic                     command_busy;
    logic [COMMAND_WIDTH-1:0] command_received;
    logic                     command_arrived;
    logic [STATUS_WIDTH-1:0]  status;
    logic                     status_busy;
    logic [STATUS_WIDTH-1:0]  status_received;
    logic                     status_arrived;
    logic                     reference_toggle;
    logic                     reference_lost;
    logic                     reference_lost_pclk;
    logic [GRAY_WIDTH-1:0]    gray;
    logic                     window;
    logic                     counting;
    logic [COUNT_WIDTH-1:0]   counter;
    logic [4:0]               band;
    logic [4:0]               trim;
    logic [2:0]               ratio;

    chobrel_reset_sync ref_reset_sync (
        .clk(ref_clk), .reset_n(presetn), .domain_reset_n(ref_reset_n)
    );

    // Registers on pclk
    chobrel_registers registers (
        .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .command_send(command_send), .command(command), .command_busy(command_busy),
        .status(status_received), .status_arrived(status_arrived),
        .reference_lost(reference_lost_pclk), .lock(lock), .irq(irq)
    );

    chobrel_bundle #(.WIDTH(COMMAND_WIDTH)) command_crossing (
        .source_clk(pclk), .source_reset_n(presetn), .send(command_send), .data(command),
        .busy(command_busy),
        .target_clk(ref_clk), .target_reset_n(ref_reset_n), .received(command_received),
        .arrived(command_arrived)
    );

    // Publish the status whenever the last word has been taken
    chobrel_bundle #(.WIDTH(STATUS_WIDTH)) status_crossing (
        .source_clk(ref_clk), .source_reset_n(ref_reset_n), .send(1'b1), .data(status),
        .busy(status_busy),
        .target_clk(pclk), .target_reset_n(presetn), .received(status_received),
        .arrived(status_arrived)
    );

    chobrel_sync reference_lost_sync (
        .clk(pclk), .reset_n(presetn), .in(reference_lost), .out(reference_lost_pclk)
    );

    // Sequencer on ref_clk
    chobrel_sequencer sequencer (
        .ref_clk(ref_clk), .reset_n(ref_reset_n),
        .command_arrived(command_arrived), .command(command_received), .status(status),
        .fired(fired), .reference_lost(reference_lost), .reference_toggle(reference_toggle),
        .gray(gray), .counting(counting), .counter(counter), .window(window),
        .band(band), .trim(trim), .ratio(ratio),
        .en_bias(en_bias), .en_ring(en_ring), .en_divider(en_divider), .en_prescaler(en_prescaler),
        .en_fll(en_fll), .en_pump(en_pump), .settle(settle), .wide(wide), .fired_clear(fired_clear),
        .preset_low(preset_low), .preset_mid(preset_mid), .preset_high(preset_high), .lock()
    );

    // Divided cycles and the watchdog on div_clk
    chobrel_divided_counter #(.WIDTH(GRAY_WIDTH)) divided_counter (
        .div_clk(div_clk), .reset_n(presetn), .reference_toggle(reference_toggle),
        .gray(gray), .reference_lost(reference_lost)
    );

    // Gated counter on count_clk
    chobrel_gated_counter #(.WIDTH(COUNT_WIDTH)) gated_counter (
        .count_clk(count_clk), .reset_n(presetn), .window(window), .counting(counting),
        .count(counter)
    );

    assign {band4, band3, band2, band1, band0} = band;
    assign {trim4, trim3, trim2, trim1, trim0} = trim;
    assign {ratio2, ratio1, ratio0} = ratio;

endmodule
