// Chobrel control definitions
`timescale 1ns / 1ps

package chobrel_pkg;

    typedef enum logic [3:0] {
        IDLE            = 4'd0,
        BIAS            = 4'd1,
        SEARCH          = 4'd2,
        SELECT          = 4'd3,
        GAIN_LOW        = 4'd4,
        GAIN_HIGH       = 4'd5,
        TRIM            = 4'd6,
        PULL_IN         = 4'd7,
        CAPTURE         = 4'd8,
        CONFIRM         = 4'd9,
        LOCKED          = 4'd10,
        WAIT_REFERENCE  = 4'd11,
        SEARCH_FAILED   = 4'd12,
        START_FAILED    = 4'd13
    } state_t;

    localparam int COUNT_WIDTH = 12;
    localparam int GRAY_WIDTH = 8;

    // Reference cycles of each step
    localparam int BIAS_CYCLES = 64;
    localparam int BAND_SETTLE_CYCLES = 4;
    localparam int SEARCH_CYCLES = 64;
    localparam int FINAL_CYCLES = 256;
    localparam int PRESET_SETTLE_CYCLES = 32;
    localparam int GAIN_CYCLES = 256;
    localparam int PULL_IN_LIMIT_CYCLES = 600;
    localparam int CAPTURE_LIMIT_CYCLES = 300;
    localparam int LOCK_WINDOW_CYCLES = 32;
    localparam int LOCK_WINDOWS = 8;
    localparam int CONFIRM_WINDOWS = 12;

    // Reset values of the control fields
    localparam logic [4:0] RATIO_DEFAULT = 5'd14;
    localparam logic [9:0] T0_TENTHS_DEFAULT = 10'd669;
    localparam logic [2:0] RETRY_DEFAULT = 3'd3;
    localparam logic [1:0] QUIET_WINDOWS_DEFAULT = 2'd3;

    // Command word from the register block: start, stop, ratio, T0 in tenths, retry, quiet windows
    localparam int COMMAND_WIDTH = 2 + 5 + 10 + 3 + 2;

    // Status word to the register block
    localparam int STATUS_WIDTH = 4 + 4 + 5 + 5 + 4 * COUNT_WIDTH;

endpackage
