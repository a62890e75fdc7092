// APB register block
`timescale 1ns / 1ps

module chobrel_registers
    import chobrel_pkg::*;
(
    input  logic                     pclk,
    input  logic                     presetn,
    input  logic                     psel,
    input  logic                     penable,
    input  logic                     pwrite,
    input  logic [7:0]               paddr,
    input  logic [31:0]              pwdata,
    output logic [31:0]              prdata,
    output logic                     pready,
    output logic                     pslverr,

    output logic                     command_send,
    output logic [COMMAND_WIDTH-1:0] command,
    input  logic                     command_busy,
    input  logic [STATUS_WIDTH-1:0]  status,
    input  logic                     status_arrived,
    input  logic                     reference_lost,

    output logic                     lock,
    output logic                     irq
);

    localparam logic [7:0] CONTROL = 8'h00;
    localparam logic [7:0] STATUS = 8'h04;
    localparam logic [7:0] RESULT = 8'h08;
    localparam logic [7:0] GAIN_COUNTS = 8'h0c;
    localparam logic [7:0] BAND_COUNTS = 8'h10;
    localparam logic [7:0] IRQ_ENABLE = 8'h14;

    // Control fields
    logic [4:0] ratio;
    logic [9:0] t0_tenths;
    logic [2:0] retry;
    logic [1:0] quiet_windows;
    logic [5:1] irq_enable;
    logic       pending;

    // Status as last published by the reference domain
    logic [3:0]             state;
    logic [3:0]             shown_state;
    logic                   locked;
    logic                   search_failed;
    logic                   start_failed;
    logic                   loss_toggle;
    logic                   loss_toggle_last;
    logic [4:0]             band;
    logic [4:0]             trim;
    logic [COUNT_WIDTH-1:0] count_band;
    logic [COUNT_WIDTH-1:0] count_upper;
    logic [COUNT_WIDTH-1:0] count_low;
    logic [COUNT_WIDTH-1:0] count_high;

    // Sticky flags, cleared by writing one
    logic reference_lost_flag;
    logic loss_flag;
    logic ratio_error;

    logic       write;
    logic       read;
    logic       known;
    logic [4:0] written_ratio;
    logic       ratio_refused;

    assign write = psel && penable && pwrite;
    assign read = psel && !pwrite;
    assign known = paddr[1:0] == 2'b00 && paddr <= IRQ_ENABLE;
    assign written_ratio = pwdata[8:4];
    assign ratio_refused = paddr == CONTROL && (written_ratio < 5'd12 || written_ratio > 5'd16);

    assign pready = 1'b1;
    assign pslverr = psel && penable && (!known || (pwrite && ratio_refused));

    assign {state, locked, search_failed, start_failed, loss_toggle, band, trim,
            count_band, count_upper, count_low, count_high} = status;

    // Writes
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            ratio <= RATIO_DEFAULT;
            t0_tenths <= T0_TENTHS_DEFAULT;
            retry <= RETRY_DEFAULT;
            quiet_windows <= QUIET_WINDOWS_DEFAULT;
            irq_enable <= '0;
            pending <= 1'b0;
            command <= {2'b00, RATIO_DEFAULT, T0_TENTHS_DEFAULT, RETRY_DEFAULT, QUIET_WINDOWS_DEFAULT};
            ratio_error <= 1'b0;
            reference_lost_flag <= 1'b0;
            loss_flag <= 1'b0;
            loss_toggle_last <= 1'b0;
        end else begin
            if (command_send) pending <= 1'b0;

            if (write && paddr == CONTROL) begin
                // A ratio outside 12 to 16 refuses the whole write
                if (ratio_refused) begin
                    ratio_error <= 1'b1;
                end else begin
                    ratio <= written_ratio;
                    t0_tenths <= pwdata[19:10];
                    retry <= pwdata[22:20];
                    quiet_windows <= pwdata[24:23];
                    if (pwdata[0] || pwdata[1]) begin
                        pending <= 1'b1;
                        command <= {pwdata[0], pwdata[1], written_ratio, pwdata[19:10], pwdata[22:20],
                                    pwdata[24:23]};
                    end
                end
            end
            if (write && paddr == IRQ_ENABLE) irq_enable <= pwdata[5:1];

            // Set each flag on its event, or else clear it on a write of one
            if (status_arrived) loss_toggle_last <= loss_toggle;
            if (status_arrived && loss_toggle != loss_toggle_last) loss_flag <= 1'b1;
            else if (write && paddr == STATUS && pwdata[4]) loss_flag <= 1'b0;
            if (reference_lost) reference_lost_flag <= 1'b1;
            else if (write && paddr == STATUS && pwdata[3]) reference_lost_flag <= 1'b0;
            if (write && paddr == STATUS && pwdata[5]) ratio_error <= 1'b0;
        end
    end

    assign command_send = pending && !command_busy;

    // Reads
    always_comb begin
        prdata = '0;
        if (read) begin
            case (paddr)
                CONTROL: prdata = {7'b0, quiet_windows, retry, t0_tenths, 1'b0, ratio, 4'b0};
                STATUS: prdata = {20'b0, shown_state, 2'b0, ratio_error, loss_flag, reference_lost_flag,
                                  start_failed, search_failed, lock};
                RESULT: prdata = {19'b0, trim, 3'b0, band};
                GAIN_COUNTS: prdata = {4'b0, count_high, 4'b0, count_low};
                BAND_COUNTS: prdata = {4'b0, count_upper, 4'b0, count_band};
                IRQ_ENABLE: prdata = {26'b0, irq_enable, 1'b0};
                default: prdata = '0;
            endcase
        end
    end

    // The reference domain cannot update its status while its clock is missing
    assign lock = locked && !reference_lost;
    assign shown_state = reference_lost ? WAIT_REFERENCE : state;
    assign irq = |(irq_enable & {ratio_error, loss_flag, reference_lost_flag, start_failed, search_failed});

endmodule
