// coilclk control logic

`timescale 1ns / 1ps

// BIAS_WAIT and BAND_WAIT are overridden only in simulation. The transistor benches start from a
// settled operating point and write their band during the bias wait, and most cases of the logic
// bench shorten the bias wait that its cold start checks in full.
module coilclk_ctrl #(
    parameter int BIAS_WAIT = 6400,
    parameter int BAND_WAIT = 100
) (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       fb_div2,
    input  logic       cmp_out,
    input  logic       win_bad,
    output logic [3:0] band,
    output logic [5:0] tail,
    output logic [1:0] icp_sel,
    output logic       hold,
    output logic       cp_en,
    output logic       det_en,
    output logic [3:0] amp_code,
    output logic [1:0] out_sel,
    output logic       div_rst,
    output logic       ldo_en,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       locked,
    output logic       cal_done,
    output logic       cal_fail
);

    // Sequence timing in logic cycles
    localparam int COUNT_SETTLE   = 8;
    localparam int COUNT_WINDOW   = 512;
    localparam int AMP_SETTLE     = 4;
    localparam int AMP_FULL_SCALE = 2;
    localparam int LOCK_CYCLES    = 128;
    localparam int UNLOCK_CYCLES  = 4;

    // Codes and count limits
    localparam logic [5:0] TAIL_FULL   = 6'd63;
    localparam logic [5:0] COARSE_STEP = 6'd8;
    localparam logic [3:0] BAND_RESET  = 4'd8;
    localparam logic [3:0] AMP_RESET   = 4'd11;
    localparam logic [5:0] TAIL_RESET  = 6'd23;
    // One band step is about 6.4 counts in a 512-cycle window
    localparam int BAND_HALF_STEP = 3;
    localparam int LOCK_TOLERANCE = 2;

    // A higher band code switches in more bank capacitance. Flip this if the
    // bank is wired the other way round.
    localparam bit HIGHER_BAND_SLOWER = 1'b1;

    // Register map
    localparam logic [3:0] ADDR_CTRL   = 4'h0;
    localparam logic [3:0] ADDR_BAND   = 4'h1;
    localparam logic [3:0] ADDR_AMP    = 4'h2;
    localparam logic [3:0] ADDR_PUMP   = 4'h3;
    localparam logic [3:0] ADDR_STATUS = 4'h4;
    localparam logic [3:0] ADDR_TAIL   = 4'h5;
    localparam logic [3:0] ADDR_ACTIVE = 4'h6;
    localparam logic [3:0] ADDR_COUNT  = 4'h7;
    localparam logic [3:0] ADDR_USED   = 4'h8;

    typedef enum logic [2:0] {
        S_WAIT    = 3'd0,
        S_SEARCH  = 3'd1,
        S_CAL     = 3'd2,
        S_RECOUNT = 3'd3,
        S_RELEASE = 3'd4,
        S_RUN     = 3'd5,
        S_RANGE   = 3'd6
    } state_t;

    typedef enum logic [2:0] {
        CAL_SETTLE  = 3'd0,
        CAL_COARSE  = 3'd1,
        CAL_FINE    = 3'd2,
        CAL_CONFIRM = 3'd3,
        CAL_BAND    = 3'd4
    } cal_phase_t;

    // Step that follows a calibration
    typedef enum logic [1:0] {
        NEXT_RELEASE = 2'd0,
        NEXT_SEARCH  = 2'd1,
        NEXT_RECOUNT = 2'd2
    } cal_next_t;

    state_t     state;
    cal_phase_t cal_phase;
    cal_next_t  cal_next;

    assign ldo_en = 1'b1;

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Feedback Gray counter
    logic [1:0]  fb_reset_sync;
    logic [10:0] fb_binary;
    logic [10:0] fb_gray;

    always_ff @(posedge fb_div2 or negedge rst_n) begin
        if (!rst_n) fb_reset_sync <= 2'b00;
        else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};
    end

    always_ff @(posedge fb_div2 or negedge fb_reset_sync[1]) begin
        if (!fb_reset_sync[1]) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary + 11'd1;
            fb_gray   <= (fb_binary + 11'd1) ^ ((fb_binary + 11'd1) >> 1);
        end
    end

    // Input synchronisers. The Gray bus into gray_meta needs a max-delay
    // constraint under one fb_div2 period, not a false path, or bus skew can
    // break the one-bit-change property. cmp_out has no synchroniser because the
    // comparator fires on the falling edge, half a cycle before it is sampled.
    logic [10:0] gray_meta;
    logic [10:0] gray_sync;
    logic [10:0] gray_binary;
    logic [10:0] fb_count;
    logic [1:0]  win_bad_sync;

    always_ff @(posedge clk_logic or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta    <= '0;
            gray_sync    <= '0;
            fb_count     <= '0;
            win_bad_sync <= 2'b00;
        end else begin
            gray_meta    <= fb_gray;
            gray_sync    <= gray_meta;
            fb_count     <= gray_binary;
            win_bad_sync <= {win_bad_sync[0], win_bad};
        end
    end

    always_comb begin
        for (int i = 0; i < 11; i++)
            gray_binary[i] = ^(gray_sync >> i);
    end

    // Count window
    // Windows follow each other with no gap while the loop runs, so the edges of two counts in
    // a row add up. A locked loop whose fb_div2 edge sits on the sampling edge can read 511 or
    // 513 on jitter alone, but never twice the same way, because that would take a phase move
    // of a whole edge.
    logic        window_start;
    logic        window_busy;
    logic        window_done;
    logic        window_result;
    logic [9:0]  window_timer;
    logic [10:0] window_base;
    logic [10:0] window_count;
    logic        window_free_run;
    logic        run_window;

    always_ff @(posedge clk_logic or negedge reset_n) begin
        if (!reset_n) begin
            window_busy  <= 1'b0;
            window_done  <= 1'b0;
            window_timer <= '0;
            window_base  <= '0;
            window_count <= '0;
        end else begin
            window_done <= 1'b0;
            if (window_start || (window_free_run && !window_busy)) begin
                window_busy  <= 1'b1;
                window_timer <= '0;
            end else if (window_busy) begin
                window_timer <= window_timer + 10'd1;
                if (window_timer == 10'(COUNT_SETTLE - 1))
                    window_base <= fb_count;
                if (window_timer == 10'(COUNT_SETTLE + COUNT_WINDOW - 1)) begin
                    window_count <= fb_count - window_base;
                    window_done  <= 1'b1;
                    if (window_free_run && run_window) begin
                        window_base  <= fb_count;
                        window_timer <= 10'(COUNT_SETTLE);
                    end else
                        window_busy  <= 1'b0;
                end
            end
        end
    end

    // A result that lands on the cycle a new window is requested belongs to
    // the window before, so it is dropped.
    assign window_result = window_done && !window_start;

    // Count error
    logic [11:0] count_error;
    logic [10:0] count_distance;
    logic        too_fast;
    logic        too_slow;
    logic        band_up;

    assign count_error    = {1'b0, window_count} - 12'(COUNT_WINDOW);
    assign count_distance = count_error[11] ? 11'(-count_error) : count_error[10:0];
    assign too_fast       = !count_error[11] && (count_error != 12'd0);
    assign too_slow       = count_error[11];
    assign band_up        = HIGHER_BAND_SLOWER ? too_fast : too_slow;

    // Registers
    logic       manual;
    logic       preset;
    logic [3:0] band_reg;
    logic [3:0] amp_reg;
    logic [5:0] tail_reg;
    logic       restart;
    logic       restart_manual;
    logic       restart_preset;

    always_ff @(posedge clk_logic or negedge reset_n) begin
        if (!reset_n) begin
            manual   <= 1'b0;
            preset   <= 1'b0;
            band_reg <= BAND_RESET;
            amp_reg  <= AMP_RESET;
            tail_reg <= TAIL_RESET;
            icp_sel  <= 2'd1;
            out_sel  <= 2'd0;
        end else if (reg_write) begin
            case (reg_addr)
                ADDR_CTRL: begin
                    manual <= reg_wdata[0];
                    preset <= reg_wdata[0] && reg_wdata[2];
                end
                ADDR_BAND: band_reg <= reg_wdata[3:0];
                ADDR_AMP:  amp_reg  <= reg_wdata[3:0];
                ADDR_TAIL: tail_reg <= reg_wdata[5:0];
                ADDR_PUMP: begin
                    icp_sel <= reg_wdata[1:0];
                    out_sel <= reg_wdata[5:4];
                end
                default: ;
            endcase
        end
    end

    assign restart        = reg_write && (reg_addr == ADDR_CTRL) && reg_wdata[1];
    assign restart_manual = reg_wdata[0];
    assign restart_preset = reg_wdata[0] && reg_wdata[2];

    // Sequencer state
    logic [12:0] wait_timer;
    logic [1:0]  search_bit;
    logic        search_neighbour;
    logic [3:0]  best_band;
    logic [10:0] best_distance;
    logic        count_due;
    logic [2:0]  cal_timer;
    logic [5:0]  fine_upper;
    logic [10:0] last_count;

    // Calibration step. fine_upper is the last code that read above target,
    // so the fine pass starts one code below it.
    // The first code to read low is followed by one step back up and a second
    // judgement. The detector follows a one-code rise within the cycle, but still
    // reads about 2% high 5 ns after a coarse fall, so the code above may have
    // passed on an unsettled reading.
    logic       cal_sample;
    logic       cal_finish;
    logic       cal_failed;
    logic [5:0] tail_next;

    always_comb begin
        if (cal_phase == CAL_SETTLE)
            cal_sample = (cal_timer == 3'(AMP_SETTLE - 1));
        else
            cal_sample = (cal_phase != CAL_BAND);
        cal_finish = 1'b0;
        cal_failed = 1'b0;
        tail_next  = tail;

        case (cal_phase)
            CAL_SETTLE: begin
                if (cmp_out) begin
                    tail_next = TAIL_FULL - COARSE_STEP;
                end else begin
                    cal_finish = 1'b1;
                    cal_failed = 1'b1;
                end
            end
            // Judge code 0 in the fine pass. A coarse step that stops at code 0 reads the
            // detector 5 ns after a fall of up to eight codes, while it still reads high.
            CAL_COARSE: begin
                if (!cmp_out || tail == 6'd0)
                    tail_next = fine_upper - 6'd1;
                else
                    tail_next = (tail > COARSE_STEP) ? tail - COARSE_STEP : 6'd0;
            end
            CAL_FINE: begin
                if (!cmp_out)
                    tail_next = tail + 6'd1;
                else if (tail == 6'd0) begin
                    cal_finish = 1'b1;
                    cal_failed = 1'b1;
                end else
                    tail_next = tail - 6'd1;
            end
            CAL_CONFIRM: begin
                cal_finish = 1'b1;
                if (!cmp_out && tail != TAIL_FULL)
                    tail_next = tail + 6'd1;
            end
            default: ;
        endcase

        cal_finish = cal_finish && cal_sample;
    end

    // Sequencer transitions
    logic       pending;
    logic       wait_done;
    logic       sequence_end;
    logic       enter_search;
    logic       enter_cal;
    logic       enter_recount;
    logic       enter_release;
    logic       enter_preset;
    logic [3:0] cal_band;
    cal_next_t  cal_after;
    logic [3:0] band_next;
    logic       band_wait;
    logic [3:0] search_resolved;
    logic [3:0] search_other;
    logic       count_lost;
    logic [1:0] run_offset;
    logic [9:0] unlocked_timer;
    logic       count_drift;
    logic       lock_overdue;
    logic       new_search;
    logic       enter_range;

    // A preset loop runs uncalibrated, so its amplitude target waits, and its tail code is
    // applied while running without a new release.
    assign pending = (!preset && (amp_reg != amp_code)) || (manual && (band_reg != band));
    assign wait_done = (wait_timer == 13'(BIAS_WAIT - 1));

    // Every window that starts in S_RUN counts, the first after release too. The phase settles
    // within about 1 us of release, and a phase error that stays inside one reference period
    // moves a 512-cycle count by at most one edge, so only a loop that slips cycles reads more
    // than LOCK_TOLERANCE off.
    assign count_lost = window_done && run_window && (count_distance > 11'(LOCK_TOLERANCE));

    // Search again in automatic mode
    // A loop a little beyond its band's reach slips cycles with counts one or two edges off, all
    // the same way. One that slips faster than about 0.05% never stays inside the lock window for
    // LOCK_CYCLES, and a slower one stays outside it for more than a window at each slip.
    assign count_drift  = window_done && run_window
                          && ((too_fast && run_offset[1]) || (too_slow && run_offset[0]));
    assign lock_overdue = !locked && (unlocked_timer == 10'(COUNT_WINDOW - 1));
    assign new_search   = (count_lost || count_drift || lock_overdue) && !manual;

    always_comb begin
        search_resolved = band_up ? band : (band & ~(4'b0001 << search_bit));
        if (band != search_resolved)
            search_other = search_resolved;
        else if (search_resolved == 4'd15)
            search_other = 4'd14;
        else
            search_other = search_resolved + 4'd1;
    end

    // The automatic sequence calibrates in the reset band and searches at that tail code,
    // because the oscillator runs 2.6-2.8% faster at the calibrated amplitude than at full
    // scale, about 2.5 band steps.
    always_comb begin
        enter_search  = 1'b0;
        enter_cal     = 1'b0;
        enter_recount = 1'b0;
        enter_release = 1'b0;
        enter_preset  = 1'b0;
        enter_range   = 1'b0;
        sequence_end  = 1'b0;
        cal_band      = band;
        cal_after     = NEXT_RELEASE;

        if (restart && state != S_WAIT) begin
            if (restart_preset)
                enter_preset = 1'b1;
            else if (restart_manual) begin
                enter_cal = 1'b1;
                cal_band  = band_reg;
            end else begin
                enter_cal = 1'b1;
                cal_band  = BAND_RESET;
                cal_after = NEXT_SEARCH;
            end
        end else begin
            case (state)
                // Every mode waits for the bias and LDO before the oscillator is used.
                S_WAIT: begin
                    if (!wait_done)
                        ;
                    else if (preset)
                        enter_preset = 1'b1;
                    else if (manual) begin
                        enter_cal = 1'b1;
                        cal_band  = band_reg;
                    end else begin
                        enter_cal = 1'b1;
                        cal_band  = BAND_RESET;
                        cal_after = NEXT_SEARCH;
                    end
                end
                S_SEARCH: begin
                    if (preset)
                        enter_preset = 1'b1;
                    else if (manual) begin
                        enter_cal = 1'b1;
                        cal_band  = band_reg;
                    end else if (window_result && search_neighbour) begin
                        enter_cal = 1'b1;
                        cal_band  = (count_distance < best_distance) ? band : best_band;
                        cal_after = NEXT_RECOUNT;
                    end
                end
                S_CAL: begin
                    if (cal_finish) begin
                        if (cal_next == NEXT_SEARCH && !manual)
                            enter_search = 1'b1;
                        else if (cal_next == NEXT_RECOUNT && !manual)
                            enter_recount = 1'b1;
                        else
                            sequence_end = 1'b1;
                    end
                end
                // A move is calibrated once more and released without a second recount, so
                // the sequence ends even with the reference midway between two bands. A count
                // still off past band 0 or 15 stops the sequence, so that a reference outside
                // every band does not search for ever.
                S_RECOUNT: begin
                    if (window_result) begin
                        if (count_distance <= 11'(BAND_HALF_STEP))
                            sequence_end = 1'b1;
                        else if (band_up && band != 4'd15) begin
                            enter_cal = 1'b1;
                            cal_band  = band + 4'd1;
                        end else if (!band_up && band != 4'd0) begin
                            enter_cal = 1'b1;
                            cal_band  = band - 4'd1;
                        end else
                            enter_range = 1'b1;
                    end
                end
                // The automatic mode searches again without the bias wait. Manual and preset
                // loops never restart on their own.
                S_RUN: begin
                    if (new_search) begin
                        enter_cal = 1'b1;
                        cal_band  = BAND_RESET;
                        cal_after = NEXT_SEARCH;
                    end else if (pending && preset)
                        enter_preset = 1'b1;
                    else if (pending) begin
                        enter_cal = 1'b1;
                        cal_band  = manual ? band_reg : band;
                    end
                end
                default: ;
            endcase

            // Apply held register writes before releasing the loop
            if (sequence_end) begin
                if (pending) begin
                    enter_cal = 1'b1;
                    cal_band  = manual ? band_reg : band;
                end else
                    enter_release = 1'b1;
            end
        end
    end

    always_comb begin
        if (enter_search)
            band_next = 4'b1000;
        else if (enter_cal)
            band_next = cal_band;
        else if (enter_preset || state == S_WAIT)
            band_next = band_reg;
        else if (state == S_SEARCH && window_result && search_bit != 2'd0)
            band_next = search_resolved | (4'b0001 << (search_bit - 2'd1));
        else if (state == S_SEARCH && window_result)
            band_next = search_other;
        else
            band_next = band;
    end

    // Band switch settling
    // The switch terminals of a cleared bank bit float and self-bias over hundreds of ns (a time
    // constant of 100-150 ns at full scale in band 0), and the off switches load the tank
    // meanwhile. A calibration or count therefore starts BAND_WAIT cycles (1 us) after a band
    // change, about seven of those time constants and still three if the drift at the calibrated
    // amplitude is twice as slow. COUNT_SETTLE follows the wait and covers only the synchroniser
    // and a tail step.
    logic [$clog2(BAND_WAIT + 1) - 1:0] band_timer;
    logic                               band_settled;

    always_ff @(posedge clk_logic or negedge reset_n) begin
        if (!reset_n)
            band_timer <= '0;
        else if (band_next != band)
            band_timer <= $bits(band_timer)'(BAND_WAIT - 1);
        else if (band_timer != '0)
            band_timer <= band_timer - 1'b1;
    end

    assign band_settled = (band_timer == '0);
    assign band_wait    = (band_next != band) || !band_settled;

    // Sequencer
    always_ff @(posedge clk_logic or negedge reset_n) begin
        if (!reset_n) begin
            state            <= S_WAIT;
            band             <= BAND_RESET;
            amp_code         <= AMP_RESET;
            tail             <= TAIL_RESET;
            hold             <= 1'b1;
            cp_en            <= 1'b0;
            det_en           <= 1'b0;
            div_rst          <= 1'b1;
            cal_done         <= 1'b0;
            cal_fail         <= 1'b0;
            window_start     <= 1'b0;
            wait_timer       <= '0;
            search_bit       <= 2'd3;
            search_neighbour <= 1'b0;
            best_band        <= '0;
            best_distance    <= '0;
            cal_next         <= NEXT_RELEASE;
            count_due        <= 1'b0;
            cal_phase        <= CAL_SETTLE;
            cal_timer        <= '0;
            fine_upper       <= TAIL_FULL;
            last_count       <= 11'(COUNT_WINDOW);
        end else begin
            window_start <= 1'b0;
            band         <= band_next;

            if (window_done)
                last_count <= window_count;

            // Finish a calibration
            if (state == S_CAL && cal_finish) begin
                tail     <= tail_next;
                det_en   <= 1'b0;
                cal_done <= 1'b1;
                cal_fail <= cal_failed;
            end

            // Search at the tail code of the calibration just finished, whose status is
            // cleared because only the calibration in the chosen band reports.
            if (enter_search) begin
                state            <= S_SEARCH;
                search_bit       <= 2'd3;
                search_neighbour <= 1'b0;
                hold             <= 1'b1;
                cp_en            <= 1'b0;
                det_en           <= 1'b0;
                div_rst          <= 1'b0;
                cal_done         <= 1'b0;
                cal_fail         <= 1'b0;
                window_start     <= !band_wait;
                count_due        <= band_wait;
            end else if (enter_cal) begin
                state           <= S_CAL;
                amp_code        <= amp_reg;
                cal_next        <= cal_after;
                hold            <= 1'b1;
                cp_en           <= 1'b0;
                det_en          <= !band_wait;
                div_rst         <= 1'b0;
                cal_done        <= 1'b0;
                cal_fail        <= 1'b0;
                cal_timer       <= '0;
                fine_upper      <= TAIL_FULL;
                count_due       <= 1'b0;
                if (band_wait)
                    cal_phase <= CAL_BAND;
                else
                    cal_phase <= CAL_SETTLE;
            end else if (enter_recount) begin
                state           <= S_RECOUNT;
                window_start    <= !band_wait;
                count_due       <= band_wait;
            end else if (enter_preset) begin
                state     <= S_RELEASE;
                amp_code  <= amp_reg;
                tail      <= tail_reg;
                hold      <= 1'b1;
                cp_en     <= 1'b0;
                det_en    <= 1'b0;
                div_rst   <= 1'b1;
                cal_done  <= 1'b0;
                cal_fail  <= 1'b0;
                count_due <= 1'b0;
            end else if (enter_release) begin
                state   <= S_RELEASE;
                div_rst <= 1'b1;
            end else if (enter_range) begin
                state    <= S_RANGE;
                tail     <= TAIL_RESET;
                hold     <= 1'b1;
                cp_en    <= 1'b0;
                det_en   <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else begin
                case (state)
                    // Run the oscillator at the register codes while waiting, so that a preset
                    // release finds it settled. Calibration keeps this code until shortly before
                    // its first decision, which is made at full scale.
                    S_WAIT: begin
                        amp_code   <= amp_reg;
                        tail       <= tail_reg;
                        wait_timer <= wait_timer + 13'd1;
                    end

                    S_SEARCH: begin
                        if (window_result) begin
                            if (search_bit != 2'd0)
                                search_bit <= search_bit - 2'd1;
                            else begin
                                best_band        <= band;
                                best_distance    <= count_distance;
                                search_neighbour <= 1'b1;
                            end
                            window_start <= !band_wait;
                            count_due    <= band_wait;
                        end else if (count_due && band_settled) begin
                            window_start <= 1'b1;
                            count_due    <= 1'b0;
                        end
                    end

                    // Hold the previous code through the band wait and the detector's settling,
                    // and raise the tail to full scale only for the last cycles before the first
                    // decision. Full scale can take the tank above the oxide rating in the low
                    // bands at ff, and the tank and detector follow the rise within these cycles.
                    S_CAL: begin
                        if (cal_phase == CAL_BAND) begin
                            if (band_settled) begin
                                det_en    <= 1'b1;
                                cal_phase <= CAL_SETTLE;
                            end
                        end else if (cal_phase == CAL_SETTLE) begin
                            if (cal_sample) begin
                                tail      <= tail_next;
                                cal_phase <= CAL_COARSE;
                            end else begin
                                if (cal_timer == 3'(AMP_SETTLE - AMP_FULL_SCALE - 1))
                                    tail <= TAIL_FULL;
                                cal_timer <= cal_timer + 3'd1;
                            end
                        end else begin
                            tail      <= tail_next;
                            if (cal_phase == CAL_COARSE && cmp_out && tail != 6'd0)
                                fine_upper <= tail;
                            if (cal_phase == CAL_COARSE && (!cmp_out || tail == 6'd0))
                                cal_phase <= CAL_FINE;
                            if (cal_phase == CAL_FINE && !cmp_out)
                                cal_phase <= CAL_CONFIRM;
                        end
                    end

                    // The chain leaves reset at the next ref edge and the PFD is held until
                    // then, so the pump can start now, about 5 ns before the first pair.
                    S_RELEASE: begin
                        div_rst <= 1'b0;
                        hold    <= 1'b0;
                        cp_en   <= 1'b1;
                        state   <= S_RUN;
                    end

                    S_RECOUNT: begin
                        if (count_due && band_settled) begin
                            window_start <= 1'b1;
                            count_due    <= 1'b0;
                        end
                    end

                    S_RUN: begin
                        if (preset)
                            tail <= tail_reg;
                    end

                    // Start again from the wait, which is already over, so that the sequence
                    // takes the mode and codes just written
                    S_RANGE: begin
                        if (reg_write)
                            state <= S_WAIT;
                    end

                    default: ;
                endcase
            end
        end
    end

    assign window_free_run = (state == S_RUN) && band_settled;

    // Lock detection
    // Lock is declared only from win_bad. A count confirms nothing before 5.1-5.3 us after
    // release, which would hold every start unlocked for a whole window.
    logic [$clog2(LOCK_CYCLES) - 1:0] clean_count;
    logic [1:0]                       bad_count;

    always_ff @(posedge clk_logic or negedge reset_n) begin
        if (!reset_n) begin
            locked         <= 1'b0;
            clean_count    <= '0;
            bad_count      <= '0;
            run_window     <= 1'b0;
            run_offset     <= 2'b00;
            unlocked_timer <= '0;
        end else if (state != S_RUN) begin
            locked         <= 1'b0;
            clean_count    <= '0;
            bad_count      <= '0;
            run_window     <= 1'b0;
            run_offset     <= 2'b00;
            unlocked_timer <= '0;
        end else begin
            if (window_free_run && !window_busy)
                run_window <= 1'b1;
            if (window_done && run_window)
                run_offset <= {too_fast, too_slow};

            if (locked)
                unlocked_timer <= '0;
            else if (!lock_overdue)
                unlocked_timer <= unlocked_timer + 1'b1;

            if (count_lost) begin
                locked      <= 1'b0;
                clean_count <= '0;
            end else if (win_bad_sync[1]) begin
                clean_count <= '0;
                if (bad_count == 2'(UNLOCK_CYCLES - 1))
                    locked <= 1'b0;
                else
                    bad_count <= bad_count + 2'd1;
            end else begin
                bad_count <= '0;
                if (clean_count == $bits(clean_count)'(LOCK_CYCLES - 1))
                    locked <= 1'b1;
                else
                    clean_count <= clean_count + 1'b1;
            end
        end
    end

    // Read port
    logic [7:0] count_reading;

    always_comb begin
        if (last_count > 11'(COUNT_WINDOW + 127))
            count_reading = 8'h7f;
        else if (last_count < 11'(COUNT_WINDOW - 128))
            count_reading = 8'h80;
        else
            count_reading = 8'(last_count - 11'(COUNT_WINDOW));
    end

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {5'd0, preset, 1'b0, manual};
            ADDR_BAND:   reg_rdata = {4'd0, band_reg};
            ADDR_AMP:    reg_rdata = {4'd0, amp_reg};
            ADDR_PUMP:   reg_rdata = {2'd0, out_sel, 2'd0, icp_sel};
            ADDR_STATUS: reg_rdata = {state == S_RANGE, state, pending, cal_fail, cal_done, locked};
            ADDR_TAIL:   reg_rdata = {2'd0, tail_reg};
            ADDR_ACTIVE: reg_rdata = {amp_code, band};
            ADDR_COUNT:  reg_rdata = count_reading;
            ADDR_USED:   reg_rdata = {2'd0, tail};
            default:     reg_rdata = 8'd0;
        endcase
    end

endmodule
