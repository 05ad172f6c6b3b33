// PLL controller

module pll_controller #(
    parameter int TRIM_K      = 168,
    parameter int TRIM_WINDOW = 1024
) (
    input  logic        clk125,
    input  logic        rst_n,

    input  logic [2:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,

    input  logic [12:0] count,
    input  logic        vctrl_high,
    input  logic        vctrl_low,

    output logic        bias_en,
    output logic        reg_en,
    output logic        reg_bypass,
    output logic        pfd_hold,
    output logic        force_low,
    output logic        force_mid,
    output logic        force_high,
    output logic [4:0]  band,
    output logic [4:0]  pump_code,
    output logic [3:0]  ratio_p,
    output logic        single_bias,
    output logic        count_select,
    output logic        count_gate,
    output logic        count_clear,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        busy
);

    // Times in clk125 cycles
    localparam int SETTLE_CYCLES   = 125;
    localparam int STEP_CYCLES     = 32;
    localparam int IGNORE_CYCLES   = 250;
    localparam int PERSIST_CYCLES  = 125;
    localparam int REPEAT_CYCLES   = 2500;

    // Count windows and targets
    localparam int SEARCH_WINDOW   = 128;
    localparam int LOCK_WINDOW     = 2048;
    localparam int LOCK_COUNT      = 2 * LOCK_WINDOW;
    localparam int ACQUIRE_WINDOWS = 4;
    localparam int DIVIDE_BITS     = 18;

    // Wait from reg_en, or from a reg_bypass change, to the search settle. It is the rail's settle at the
    // worst corner plus at least 20 %, and never less than the bias and oscillator start (250 cycles).
    // The reg bench's settle is 4.92 us at slow, the worst corner, so 750 cycles (6 us).
    localparam int REG_WAIT        = 750;
    localparam int TIMER_BITS      = $clog2(REG_WAIT);

    typedef enum logic [3:0] {
        RAIL_WAIT, SEARCH_SETTLE, SEARCH_STEP, SEARCH_COUNT,
        TRIM_LOW, TRIM_LOW_COUNT, TRIM_HIGH, TRIM_HIGH_COUNT,
        TRIM_CHECK, TRIM_DIVIDE, RELEASE, TRACK, FAILED
    } state_t;

    logic rst_sync_n;

    reset_sync reset_sync (
        .clk        (clk125),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // Registers
    logic       start_pulse;
    logic       manual;
    logic [3:0] ratio_reg;
    logic       bypass_field;
    logic       band_write, pump_write;
    logic [4:0] write_code;
    logic       falling;

    control_registers registers (
        .clk         (clk125),
        .rst_n       (rst_sync_n),
        .addr        (addr),
        .wdata       (wdata),
        .we          (we),
        .rdata       (rdata),
        .band        (band),
        .pump_code   (pump_code),
        .status      ({falling, busy, cal_fail, cal_done, locked}),
        .start       (start_pulse),
        .single_bias (single_bias),
        .manual      (manual),
        .ratio       (ratio_reg),
        .reg_bypass  (bypass_field),
        .band_write  (band_write),
        .pump_write  (pump_write),
        .write_code  (write_code)
    );

    // Counter windows
    logic        count_start;
    logic [11:0] count_length;
    logic        count_done;
    logic [12:0] count_value;
    logic        count_cancel;

    count_window counter (
        .clk         (clk125),
        .rst_n       (rst_sync_n),
        .start       (count_start),
        .cancel      (count_cancel),
        .window      (count_length),
        .count       (count),
        .count_clear (count_clear),
        .count_gate  (count_gate),
        .done        (count_done),
        .value       (count_value)
    );

    // Trim division
    logic                   divide_start;
    logic                   divide_done;
    logic [DIVIDE_BITS-1:0] dividend, divisor, quotient;

    serial_divider #(.WIDTH(DIVIDE_BITS)) trim_divider (
        .clk      (clk125),
        .rst_n    (rst_sync_n),
        .start    (divide_start),
        .dividend (dividend),
        .divisor  (divisor),
        .done     (divide_done),
        .quotient (quotient)
    );

    // Monitor flags
    state_t      state;
    logic [11:0] ignore_timer;
    logic [11:0] repeat_timer;
    logic        monitor_enable;
    logic        act_high, act_low;

    assign monitor_enable = (state == TRACK) && locked && !manual && (ignore_timer == '0);

    monitor_filter #(.PERSIST(PERSIST_CYCLES)) monitor (
        .clk        (clk125),
        .rst_n      (rst_sync_n),
        .enable     (monitor_enable),
        .vctrl_high (vctrl_high),
        .vctrl_low  (vctrl_low),
        .act_high   (act_high),
        .act_low    (act_low)
    );

    // Sequencer state
    logic [TIMER_BITS-1:0] timer;
    logic [4:0]  ratio_n;
    logic [4:0]  trial_bit;
    logic        extra_step;
    logic [4:0]  best_band;
    logic [12:0] best_error;
    logic [12:0] best_count;
    logic [12:0] count_low, count_high;
    logic [1:0]  good_windows;
    logic [2:0]  acquire_windows;

    // Targets for the tap at fvco/4
    logic [12:0] search_target, trim_target;

    assign search_target = 13'(ratio_n * (SEARCH_WINDOW / 2));
    assign trim_target   = 13'(ratio_n * (TRIM_WINDOW / 2));

    // Search error and the kept code
    logic [12:0] search_error;
    logic [4:0]  kept;
    logic        first_window;

    assign first_window = trial_bit == 5'b10000;

    assign kept = (count_value > search_target) ? band : (band & ~trial_bit);

    assign search_error = (count_value > search_target) ? count_value - search_target
                                                        : search_target - count_value;

    // Trim counts, modulo the 13-bit counter
    logic signed [12:0] below_low, below_high, delta;
    logic        [12:0] magnitude;
    logic               bracketed;

    assign below_low  = $signed(trim_target - count_low);
    assign below_high = $signed(trim_target - count_high);
    assign delta      = $signed(count_high - count_low);
    assign magnitude  = delta[12] ? 13'(-delta) : 13'(delta);
    assign bracketed  = (below_low[12] != below_high[12]) || (below_low == '0) || (below_high == '0);
    assign dividend   = DIVIDE_BITS'(2 * TRIM_K * ratio_n) + DIVIDE_BITS'(magnitude);
    assign divisor    = DIVIDE_BITS'({magnitude, 1'b0});

    // Lock window error
    logic [12:0] lock_error;
    logic        lock_good, lock_bad;

    assign lock_error = (count_value > 13'(LOCK_COUNT)) ? count_value - 13'(LOCK_COUNT)
                                                        : 13'(LOCK_COUNT) - count_value;
    assign lock_good  = lock_error <= 13'd1;
    assign lock_bad   = lock_error > 13'd4;

    // Events that restart the sequence
    logic window_end, acquire_timeout, monitor_act, step_down, step_blocked;
    logic wait_done, calibrate, manual_release, bypass_change;

    assign window_end      = (state == TRACK) && count_done;
    assign acquire_timeout = !locked && !(lock_good && good_windows == 2'd1)
                             && (acquire_windows == 3'(ACQUIRE_WINDOWS - 1));
    assign monitor_act     = act_high || act_low;
    assign step_down       = act_high ^ falling;
    assign step_blocked    = step_down ? (band == 5'd0) : (band == 5'd31);

    assign wait_done = (state == RAIL_WAIT) && (timer == '0);

    assign calibrate = !manual && (
           (start_pulse && state != RAIL_WAIT)
        || wait_done
        || (window_end && locked && lock_bad)
        || (window_end && acquire_timeout)
        || (monitor_act && (repeat_timer != '0 || step_blocked)));

    assign manual_release = manual && ((start_pulse && state != RAIL_WAIT) || wait_done);

    assign bypass_change = (calibrate || manual_release) && !wait_done && (bypass_field != reg_bypass);

    assign count_cancel = calibrate || manual_release;

    always_ff @(posedge clk125 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state           <= RAIL_WAIT;
            timer           <= TIMER_BITS'(REG_WAIT - 1);
            bias_en         <= 1'b0;
            reg_en          <= 1'b0;
            reg_bypass      <= 1'b0;
            pfd_hold        <= 1'b1;
            force_low       <= 1'b0;
            force_mid       <= 1'b1;
            force_high      <= 1'b0;
            band            <= 5'd16;
            pump_code       <= 5'd16;
            ratio_p         <= 4'd0;
            count_select    <= 1'b0;
            locked          <= 1'b0;
            cal_done        <= 1'b0;
            cal_fail        <= 1'b0;
            busy            <= 1'b1;
            falling         <= 1'b0;
            ratio_n         <= 5'd24;
            trial_bit       <= 5'b10000;
            extra_step      <= 1'b0;
            best_band       <= 5'd16;
            best_error      <= '1;
            best_count      <= '0;
            count_low       <= '0;
            count_high      <= '0;
            count_start     <= 1'b0;
            count_length    <= 12'(SEARCH_WINDOW);
            divide_start    <= 1'b0;
            good_windows    <= '0;
            acquire_windows <= '0;
            ignore_timer    <= '0;
            repeat_timer    <= '0;
        end else begin
            // Enable the regulator one edge after the bias
            bias_en      <= 1'b1;
            reg_en       <= bias_en;
            count_start  <= 1'b0;
            divide_start <= 1'b0;

            // Count the rail wait from reg_en
            if (timer != '0 && (reg_en || state != RAIL_WAIT)) timer <= timer - 1'b1;
            if (ignore_timer != '0) ignore_timer <= ignore_timer - 12'd1;
            if (repeat_timer != '0) repeat_timer <= repeat_timer - 12'd1;

            case (state)
                RAIL_WAIT: ;

                // Settle the middle tap at the first trial band
                SEARCH_SETTLE: if (timer == '0) begin
                    state <= SEARCH_STEP;
                end

                SEARCH_STEP: if (timer == '0) begin
                    state        <= SEARCH_COUNT;
                    count_start  <= 1'b1;
                    count_length <= 12'(SEARCH_WINDOW);
                end

                // Fail on a first count of zero, as from a rail that is not up
                SEARCH_COUNT: if (count_done && first_window && count_value == '0) begin
                    state    <= FAILED;
                    busy     <= 1'b0;
                    cal_fail <= 1'b1;
                end else if (count_done) begin
                    // Keep a trial bit while the count lies above target
                    if (search_error < best_error) begin
                        best_error <= search_error;
                        best_band  <= band;
                        best_count <= count_value;
                    end

                    if (!extra_step && trial_bit != 5'b00001) begin
                        trial_bit <= trial_bit >> 1;
                        band      <= kept | (trial_bit >> 1);
                        timer     <= TIMER_BITS'(STEP_CYCLES - 1);
                        state     <= SEARCH_STEP;
                    end else if (!extra_step && kept == 5'd0) begin
                        // Band 0 is never a trial, so count it before choosing
                        extra_step <= 1'b1;
                        band       <= 5'd0;
                        timer      <= TIMER_BITS'(STEP_CYCLES - 1);
                        state      <= SEARCH_STEP;
                    end else begin
                        state <= TRIM_LOW;
                    end
                end

                // Count at the low tap
                TRIM_LOW: begin
                    if (best_count == '0) begin
                        state     <= FAILED;
                        busy      <= 1'b0;
                        cal_fail  <= 1'b1;
                    end else begin
                        band      <= best_band;
                        force_mid <= 1'b0;
                        force_low <= 1'b1;
                        timer     <= TIMER_BITS'(SETTLE_CYCLES - 1);
                        state     <= TRIM_LOW_COUNT;
                    end
                end

                TRIM_LOW_COUNT: begin
                    if (timer == TIMER_BITS'(1)) begin
                        count_start  <= 1'b1;
                        count_length <= 12'(TRIM_WINDOW);
                    end
                    if (count_done) begin
                        count_low  <= count_value;
                        force_low  <= 1'b0;
                        force_high <= 1'b1;
                        timer      <= TIMER_BITS'(SETTLE_CYCLES - 1);
                        state      <= TRIM_HIGH_COUNT;
                    end
                end

                // Count at the high tap
                TRIM_HIGH_COUNT: begin
                    if (timer == TIMER_BITS'(1)) begin
                        count_start  <= 1'b1;
                        count_length <= 12'(TRIM_WINDOW);
                    end
                    if (count_done) begin
                        count_high <= count_value;
                        force_high <= 1'b0;
                        force_mid  <= 1'b1;
                        state      <= TRIM_CHECK;
                    end
                end

                // Fail unless the band reaches the target
                TRIM_CHECK: begin
                    falling <= delta[12];
                    if (!bracketed || magnitude == '0) begin
                        state    <= FAILED;
                        busy     <= 1'b0;
                        cal_fail <= 1'b1;
                    end else begin
                        divide_start <= 1'b1;
                        state        <= TRIM_DIVIDE;
                    end
                end

                // Set the pump code from the rounded quotient
                TRIM_DIVIDE: if (divide_done) begin
                    if (quotient < DIVIDE_BITS'(8)) begin
                        pump_code <= 5'd0;
                    end else if (quotient > DIVIDE_BITS'(39)) begin
                        pump_code <= 5'd31;
                    end else begin
                        pump_code <= 5'(quotient - DIVIDE_BITS'(8));
                    end
                    ratio_p <= 4'(ratio_n - 5'd16);
                    timer   <= TIMER_BITS'(SETTLE_CYCLES - 1);
                    state   <= RELEASE;
                end

                // Hold 0.60 V at the final ratio, then close the loop
                RELEASE: if (timer == '0) begin
                    force_mid       <= 1'b0;
                    pfd_hold        <= 1'b0;
                    count_select    <= 1'b1;
                    busy            <= 1'b0;
                    cal_done        <= !manual;
                    good_windows    <= '0;
                    acquire_windows <= '0;
                    count_start     <= 1'b1;
                    count_length    <= 12'(LOCK_WINDOW);
                    state           <= TRACK;
                end

                TRACK: begin
                    // Judge each lock window and open the next
                    if (count_done) begin
                        count_start  <= 1'b1;
                        count_length <= 12'(LOCK_WINDOW);
                        if (locked) begin
                            if (lock_bad) begin
                                locked          <= 1'b0;
                                good_windows    <= '0;
                                acquire_windows <= '0;
                            end
                        end else if (lock_good) begin
                            good_windows <= good_windows + 2'd1;
                            if (good_windows == 2'd1) locked <= 1'b1;
                        end else begin
                            good_windows <= '0;
                        end
                        if (!locked && acquire_windows != 3'(ACQUIRE_WINDOWS - 1)) begin
                            acquire_windows <= acquire_windows + 3'd1;
                        end
                    end

                    // Step the band toward the middle of the tuning range
                    if (monitor_act) begin
                        band         <= step_down ? band - 5'd1 : band + 5'd1;
                        ignore_timer <= 12'(IGNORE_CYCLES - 1);
                        repeat_timer <= 12'(REPEAT_CYCLES - 1);
                    end
                end

                FAILED: ;

                default: state <= FAILED;
            endcase

            // Take manual writes
            if (manual && band_write) band <= write_code;
            if (manual && pump_write) pump_code <= write_code;

            // Restart the search from the middle tap
            if (calibrate) begin
                state        <= SEARCH_SETTLE;
                count_start  <= 1'b0;
                timer        <= TIMER_BITS'(SETTLE_CYCLES - 1);
                pfd_hold     <= 1'b1;
                force_low    <= 1'b0;
                force_mid    <= 1'b1;
                force_high   <= 1'b0;
                ratio_p      <= 4'd0;
                count_select <= 1'b0;
                band         <= 5'd16;
                trial_bit    <= 5'b10000;
                extra_step   <= 1'b0;
                best_error   <= '1;
                best_count   <= '0;
                ratio_n      <= {1'b1, ratio_reg};
                locked       <= 1'b0;
                cal_done     <= 1'b0;
                cal_fail     <= 1'b0;
                busy         <= 1'b1;
                ignore_timer <= '0;
                repeat_timer <= '0;
            end

            // Release at the register settings
            if (manual_release) begin
                state        <= RELEASE;
                count_start  <= 1'b0;
                timer        <= TIMER_BITS'(SETTLE_CYCLES - 1);
                pfd_hold     <= 1'b1;
                force_low    <= 1'b0;
                force_mid    <= 1'b1;
                force_high   <= 1'b0;
                ratio_n      <= {1'b1, ratio_reg};
                ratio_p      <= ratio_reg;
                count_select <= 1'b0;
                locked       <= 1'b0;
                cal_done     <= 1'b0;
                cal_fail     <= 1'b0;
                busy         <= 1'b1;
                ignore_timer <= '0;
                repeat_timer <= '0;
            end

            // Take a new reg_bypass at a start and wait for the rail again
            if (bypass_change) begin
                reg_bypass <= bypass_field;
                state      <= RAIL_WAIT;
                timer      <= TIMER_BITS'(REG_WAIT - 1);
            end
        end
    end

endmodule
