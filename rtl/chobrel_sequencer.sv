// Start-up sequencer, band search, trim and lock
`timescale 1ns / 1ps

module chobrel_sequencer
    import chobrel_pkg::*;
(
    input  logic                     ref_clk,
    input  logic                     reset_n,

    input  logic                     command_arrived,
    input  logic [COMMAND_WIDTH-1:0] command,
    output logic [STATUS_WIDTH-1:0]  status,

    input  logic                     fired,
    input  logic                     reference_lost,
    output logic                     reference_toggle,
    input  logic [GRAY_WIDTH-1:0]    gray,
    input  logic                     counting,
    input  logic [COUNT_WIDTH-1:0]   counter,
    output logic                     window,

    output logic [4:0]               band,
    output logic [4:0]               trim,
    output logic [2:0]               ratio,
    output logic                     en_bias,
    output logic                     en_ring,
    output logic                     en_divider,
    output logic                     en_prescaler,
    output logic                     en_fll,
    output logic                     en_pump,
    output logic                     settle,
    output logic                     wide,
    output logic                     fired_clear,
    output logic                     preset_low,
    output logic                     preset_mid,
    output logic                     preset_high,
    output logic                     lock
);

    state_t state;

    // Settings taken at start
    logic       start_command;
    logic       stop_command;
    logic [4:0] command_ratio;
    logic [9:0] command_t0;
    logic [2:0] command_retry;
    logic [1:0] command_quiet;
    logic [4:0] ratio_n;
    logic [9:0] t0_tenths;
    logic [2:0] retry;
    logic [1:0] quiet_windows;

    // Step state
    logic [9:0]  elapsed;
    logic [2:0]  bit_index;
    logic [4:0]  chosen;
    logic        upper_step;
    logic [2:0]  attempts;
    logic        last_attempt;
    logic        search_failed;
    logic        start_failed;
    logic        loss_toggle;
    logic [2:0]  reference_divider;

    // Counts kept for the host
    logic [COUNT_WIDTH-1:0] count_band;
    logic [COUNT_WIDTH-1:0] count_upper;
    logic [COUNT_WIDTH-1:0] count_low;
    logic [COUNT_WIDTH-1:0] count_high;

    // Lock detection
    logic              fired_seen;
    logic              reference_lost_seen;
    logic [1:0]        guard;
    logic              fired_window;
    logic [6:0]        quiet;
    logic [6:0]        quiet_needed;
    logic              windows_valid;
    logic              window_done;
    logic [3:0]        good_windows;
    logic signed [9:0] drift;
    logic signed [9:0] difference;
    logic signed [9:0] drift_next;

    // Count window and trim handshakes
    logic                   count_start;
    logic [8:0]             settle_cycles;
    logic [8:0]             length_cycles;
    logic                   count_done;
    logic [COUNT_WIDTH-1:0] count;
    logic                   cycle_restart;
    logic                   cycle_done;
    logic [GRAY_WIDTH-1:0]  cycle_count;
    logic                   trim_start;
    logic                   trim_done;
    logic [4:0]             trim_value;

    // Targets in counts of count_clk
    logic [COUNT_WIDTH-1:0] search_target;
    logic [COUNT_WIDTH-1:0] final_target;
    logic [COUNT_WIDTH:0]   band_distance;
    logic [COUNT_WIDTH:0]   upper_distance;
    logic                   band_fails;
    logic                   trial_fast;

    assign {start_command, stop_command, command_ratio, command_t0, command_retry, command_quiet} = command;
    assign search_target = COUNT_WIDTH'(ratio_n) * COUNT_WIDTH'(SEARCH_CYCLES / 4);
    assign final_target = COUNT_WIDTH'(ratio_n) * COUNT_WIDTH'(FINAL_CYCLES / 4);
    assign band_distance = count_band > final_target ? count_band - final_target : final_target - count_band;
    assign upper_distance = count > final_target ? count - final_target : final_target - count;

    // Keep a trial bit when its band counts at most the target
    assign trial_fast = count > search_target;

    // C4: fail only when the target lies more than two counts outside the gain step's counts
    assign band_fails = count <= count_low
                        || {1'b0, final_target} + 2'd2 < {1'b0, count_low}
                        || {1'b0, final_target} > {1'b0, count} + 2'd2;

    assign last_attempt = {1'b0, attempts} + 4'd1 >= {1'b0, retry};
    assign quiet_needed = 7'(quiet_windows) * 7'(LOCK_WINDOW_CYCLES);
    assign window_done = cycle_done && windows_valid && !cycle_restart;
    assign difference = $signed({2'b0, cycle_count}) - 10'sd32;
    assign drift_next = drift + difference;

    chobrel_sync fired_sync (
        .clk(ref_clk), .reset_n(reset_n), .in(fired), .out(fired_seen)
    );

    chobrel_sync reference_lost_sync (
        .clk(ref_clk), .reset_n(reset_n), .in(reference_lost), .out(reference_lost_seen)
    );

    chobrel_count_window #(.WIDTH(COUNT_WIDTH)) count_window (
        .ref_clk(ref_clk), .reset_n(reset_n), .start(count_start),
        .settle_cycles(settle_cycles), .length_cycles(length_cycles),
        .counting(counting), .counter(counter), .window(window), .done(count_done), .count(count)
    );

    chobrel_cycle_window #(.WIDTH(GRAY_WIDTH), .WINDOW_CYCLES(LOCK_WINDOW_CYCLES)) cycle_window (
        .ref_clk(ref_clk), .reset_n(reset_n), .restart(cycle_restart), .gray(gray),
        .done(cycle_done), .count(cycle_count)
    );

    chobrel_trim_divider #(.COUNT_WIDTH(COUNT_WIDTH)) trim_divider (
        .ref_clk(ref_clk), .reset_n(reset_n), .start(trim_start), .t0_tenths(t0_tenths),
        .ratio(ratio_n), .delta(count_high - count_low), .done(trim_done), .trim(trim_value)
    );

    // Toggle every four cycles for the watchdog in the divided domain
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) reference_divider <= '0;
        else reference_divider <= reference_divider + 1'b1;
    end

    assign reference_toggle = reference_divider[2];

    // Sequence
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            ratio_n <= RATIO_DEFAULT;
            ratio <= 3'(RATIO_DEFAULT - 5'd12);
            t0_tenths <= T0_TENTHS_DEFAULT;
            retry <= RETRY_DEFAULT;
            quiet_windows <= QUIET_WINDOWS_DEFAULT;
            elapsed <= '0;
            bit_index <= '0;
            chosen <= '0;
            upper_step <= 1'b0;
            attempts <= '0;
            search_failed <= 1'b0;
            start_failed <= 1'b0;
            loss_toggle <= 1'b0;
            band <= '0;
            trim <= 5'd16;
            count_band <= '0;
            count_upper <= '0;
            count_low <= '0;
            count_high <= '0;
            count_start <= 1'b0;
            settle_cycles <= '0;
            length_cycles <= '0;
            cycle_restart <= 1'b0;
            trim_start <= 1'b0;
            fired_clear <= 1'b0;
            guard <= '0;
            fired_window <= 1'b0;
            quiet <= '0;
            windows_valid <= 1'b0;
            good_windows <= '0;
            drift <= '0;
        end else begin
            count_start <= 1'b0;
            cycle_restart <= 1'b0;
            trim_start <= 1'b0;
            elapsed <= elapsed + 1'b1;

            // Hold fired clear for two cycles, then ignore it until the synchroniser has caught up
            fired_clear <= guard == 2'd3;
            if (guard != '0) guard <= guard - 1'b1;
            if (guard == '0 && fired_seen) fired_window <= 1'b1;

            // Count cycles since the helper last fired
            if (guard != '0 || fired_seen) quiet <= '0;
            else if (quiet != '1) quiet <= quiet + 1'b1;

            // A window that ends before the restart has taken effect is stale
            if (cycle_restart) windows_valid <= 1'b1;

            if (command_arrived && start_command) begin
                state <= BIAS;
                ratio_n <= command_ratio;
                ratio <= 3'(command_ratio - 5'd12);
                t0_tenths <= command_t0;
                retry <= command_retry == '0 ? 3'd1 : command_retry;
                quiet_windows <= command_quiet == '0 ? 2'd1 : command_quiet;
                attempts <= '0;
                search_failed <= 1'b0;
                start_failed <= 1'b0;
                elapsed <= '0;
                band <= 5'b10000;
            end else if (command_arrived && stop_command) begin
                state <= IDLE;
            end else if (reference_lost_seen && state != IDLE && state != WAIT_REFERENCE
                         && state != SEARCH_FAILED && state != START_FAILED) begin
                // The reference came back after the watchdog saw it missing
                state <= WAIT_REFERENCE;
            end else begin
                case (state)
                    BIAS: if (elapsed == 10'(BIAS_CYCLES - 1)) begin
                        state <= SEARCH;
                        bit_index <= 3'd4;
                        band <= 5'b10000;
                        count_start <= 1'b1;
                        settle_cycles <= 9'(BAND_SETTLE_CYCLES);
                        length_cycles <= 9'(SEARCH_CYCLES);
                    end

                    // Keep each bit whose trial band counts at most the target
                    SEARCH: if (count_done) begin
                        if (trial_fast) band[bit_index] <= 1'b0;
                        count_start <= 1'b1;
                        settle_cycles <= 9'(BAND_SETTLE_CYCLES);
                        if (bit_index == '0) begin
                            state <= SELECT;
                            chosen <= trial_fast ? band & ~(5'b1 << bit_index) : band;
                            upper_step <= 1'b0;
                            length_cycles <= 9'(FINAL_CYCLES);
                        end else begin
                            bit_index <= bit_index - 1'b1;
                            band[bit_index - 1'b1] <= 1'b1;
                            length_cycles <= 9'(SEARCH_CYCLES);
                        end
                    end

                    // Count the chosen band and the one above, and keep the nearer, the lower on a tie
                    SELECT: if (count_done) begin
                        count_start <= 1'b1;
                        length_cycles <= 9'(GAIN_CYCLES);
                        if (!upper_step) begin
                            count_band <= count;
                            if (chosen == 5'd31) begin
                                count_upper <= count;
                                state <= GAIN_LOW;
                                settle_cycles <= 9'(PRESET_SETTLE_CYCLES);
                            end else begin
                                upper_step <= 1'b1;
                                band <= chosen + 1'b1;
                                settle_cycles <= 9'(BAND_SETTLE_CYCLES);
                                length_cycles <= 9'(FINAL_CYCLES);
                            end
                        end else begin
                            count_upper <= count;
                            state <= GAIN_LOW;
                            settle_cycles <= 9'(PRESET_SETTLE_CYCLES);
                            band <= band_distance <= upper_distance ? chosen : chosen + 1'b1;
                        end
                    end

                    GAIN_LOW: if (count_done) begin
                        count_low <= count;
                        state <= GAIN_HIGH;
                        count_start <= 1'b1;
                        settle_cycles <= 9'(PRESET_SETTLE_CYCLES);
                        length_cycles <= 9'(GAIN_CYCLES);
                    end

                    GAIN_HIGH: if (count_done) begin
                        count_high <= count;
                        if (band_fails) begin
                            state <= SEARCH_FAILED;
                            search_failed <= 1'b1;
                        end else begin
                            state <= TRIM;
                            trim_start <= 1'b1;
                        end
                    end

                    TRIM: if (trim_done) begin
                        trim <= trim_value;
                        state <= PULL_IN;
                        elapsed <= '0;
                        cycle_restart <= 1'b1;
                        windows_valid <= 1'b0;
                        guard <= 2'd3;
                        fired_clear <= 1'b1;
                    end

                    // Hand over once a window holds its count and the helper has been quiet for
                    // quiet_windows windows. One quiet window admits a drift that the compressed
                    // sampler pump cannot remove before the edge leaves the wide zone at ss.
                    // Fired is cleared each time it is seen.
                    PULL_IN: begin
                        if (window_done && difference >= -10'sd1 && difference <= 10'sd1
                            && quiet >= quiet_needed) begin
                            state <= CAPTURE;
                            elapsed <= '0;
                            cycle_restart <= 1'b1;
                            windows_valid <= 1'b0;
                            good_windows <= '0;
                            drift <= '0;
                            guard <= 2'd3;
                            fired_clear <= 1'b1;
                            fired_window <= 1'b0;
                        end else if (elapsed == 10'(PULL_IN_LIMIT_CYCLES - 1)) begin
                            if (last_attempt) state <= START_FAILED;
                            else state <= BIAS;
                            start_failed <= last_attempt;
                            attempts <= attempts + 1'b1;
                            elapsed <= '0;
                            band <= 5'b10000;
                        end else if (guard == '0 && fired_seen) begin
                            guard <= 2'd3;
                            fired_clear <= 1'b1;
                        end
                    end

                    // C3: fired or the time limit ends the attempt
                    CAPTURE: begin
                        if (fired_window || elapsed == 10'(CAPTURE_LIMIT_CYCLES - 1)) begin
                            if (last_attempt) state <= START_FAILED;
                            else state <= BIAS;
                            start_failed <= last_attempt;
                            attempts <= attempts + 1'b1;
                            elapsed <= '0;
                            band <= 5'b10000;
                        end else if (window_done) begin
                            if (difference < -10'sd1 || difference > 10'sd1
                                || drift_next < -10'sd1 || drift_next > 10'sd1) begin
                                good_windows <= '0;
                                drift <= '0;
                            end else begin
                                drift <= drift_next;
                                if (good_windows != 4'd15) good_windows <= good_windows + 1'b1;
                                if (good_windows >= 4'(LOCK_WINDOWS - 1) && drift_next == '0) begin
                                    state <= CONFIRM;
                                    good_windows <= '0;
                                end
                            end
                        end
                    end

                    // Hold the qualified lock with lock low before it counts as a success.
                    // A dead sampler leaves the phase to the helper's residual error, which can
                    // take longer than the qualifying windows to reach the wide zone.
                    CONFIRM: begin
                        if (fired_window || (window_done && (difference <= -10'sd2 || difference >= 10'sd2
                                             || drift_next <= -10'sd2 || drift_next >= 10'sd2))) begin
                            if (last_attempt) state <= START_FAILED;
                            else state <= BIAS;
                            start_failed <= last_attempt;
                            attempts <= attempts + 1'b1;
                            elapsed <= '0;
                            band <= 5'b10000;
                        end else if (window_done) begin
                            drift <= drift_next;
                            good_windows <= good_windows + 1'b1;
                            if (good_windows == 4'(CONFIRM_WINDOWS - 1)) begin
                                state <= LOCKED;
                                attempts <= '0;
                            end
                        end
                    end

                    // R4: fired, a window off by two or a drift of two loses lock
                    LOCKED: begin
                        if (fired_window || (window_done && (difference <= -10'sd2 || difference >= 10'sd2
                                             || drift_next <= -10'sd2 || drift_next >= 10'sd2))) begin
                            state <= BIAS;
                            loss_toggle <= ~loss_toggle;
                            elapsed <= '0;
                            band <= 5'b10000;
                        end else if (window_done) begin
                            drift <= drift_next;
                        end
                    end

                    WAIT_REFERENCE: if (!reference_lost_seen) begin
                        state <= BIAS;
                        attempts <= '0;
                        elapsed <= '0;
                        band <= 5'b10000;
                    end

                    default: ;
                endcase
            end
        end
    end

    // Decode the analog enables and presets from the state
    logic [10:0] decoded;

    always_comb begin
        case (state)
            //                      bias ring div  pre  fll  pump wide low  mid  high lock
            BIAS, SEARCH, SELECT:
                decoded = {1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0};
            GAIN_LOW:
                decoded = {1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};
            GAIN_HIGH:
                decoded = {1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0};
            TRIM, WAIT_REFERENCE:
                decoded = {1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0};
            PULL_IN:
                decoded = {1'b1, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
            CAPTURE, CONFIRM:
                decoded = {1'b1, 1'b1, 1'b1, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0};
            LOCKED:
                decoded = {1'b1, 1'b1, 1'b1, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1};
            default:
                decoded = '0;
        endcase
    end

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            {en_bias, en_ring, en_divider, en_prescaler, en_fll, en_pump, wide,
             preset_low, preset_mid, preset_high, lock} <= '0;
            settle <= 1'b0;
        end else begin
            {en_bias, en_ring, en_divider, en_prescaler, en_fll, en_pump, wide,
             preset_low, preset_mid, preset_high, lock} <= decoded;

            // Bypass the fixed-line filters only through a bias step that finds the bias off.
            // A restart with the bias held finds them settled, and a bypass would then step
            // the fixed lines by the leakage drop across the filter resistor.
            settle <= state == BIAS && (!en_bias || settle);
        end
    end

    assign status = {state, lock, search_failed, start_failed, loss_toggle, band, trim,
                     count_band, count_upper, count_low, count_high};

endmodule
