// Recovery test for coilclk_ctrl

`timescale 1ns / 1ps

module recovery_tb;
    logic       clk_logic = 1'b0;
    logic       rst_n     = 1'b0;
    logic       fb_div2   = 1'b0;
    logic       cmp_out   = 1'b0;
    logic       win_bad   = 1'b1;
    logic [3:0] reg_addr  = 4'h4;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_write = 1'b0;

    logic [3:0] band;
    logic [5:0] tail;
    logic [1:0] icp_sel;
    logic       hold;
    logic       cp_en;
    logic       det_en;
    logic [3:0] amp_code;
    logic [1:0] out_sel;
    logic       div_rst;
    logic       ldo_en;
    logic [7:0] reg_rdata;
    logic       locked;
    logic       cal_done;
    logic       cal_fail;

    localparam int BIAS_WAIT = 16;

    // Product rules the test holds the logic to
    localparam int LOCK_CYCLES  = 128;
    localparam int COUNT_WINDOW = 512;
    localparam int TAIL_RESET   = 23;
    // win_bad passes two synchroniser flops before the lock counter sees it
    localparam int SYNC_CYCLES  = 2;

    // Sequencer states as read from the status register
    localparam logic [2:0] S_WAIT  = 3'd0;
    localparam logic [2:0] S_CAL   = 3'd2;
    localparam logic [2:0] S_RUN   = 3'd5;
    localparam logic [2:0] S_RANGE = 3'd6;

    coilclk_ctrl #(.BIAS_WAIT(BIAS_WAIT)) dut (.*);

    int failures = 0;

    // Oscillator model
    // With the loop held, fb_div2 runs at held_ratio() times clk_logic. One band step is 1.25%
    // and a higher band is slower. Every band calibrates to code 24, where the tail does not
    // move the oscillator, so position is the reference in bands.
    localparam real BAND_STEP       = 0.0125;
    localparam real AMPLITUDE_SHIFT = 2.5;
    localparam int  TAIL_CENTRE     = 24;
    localparam int  TRIP_CODE       = 24;
    // Bands the loop can pull from vpreset either way
    localparam real REACH           = 1.0;
    // Reference cycles of phase settling after release
    localparam int  SETTLE_CYCLES   = 20;
    // Share of a cycle slip spent inside the lock window, 0.56 us of 5.26 us in the model run
    // 0.095% beyond reach
    localparam real INSIDE          = 0.56 / 5.26;

    real position = 5.3;

    function automatic real offset(input int band_code, input int tail_code);
        offset = position - band_code
                 - AMPLITUDE_SHIFT * (tail_code - TAIL_CENTRE) / (63.0 - TAIL_CENTRE);
    endfunction

    // Loop model
    // A released loop that can reach the reference runs at the reference. One beyond reach
    // rails and slips at the frequency error left over, inside the lock window for INSIDE of
    // every slipped reference cycle.
    int  released_cycles = 0;
    real slip_phase = 0.0;
    // Test controls: win_bad held set, win_bad held clear, a one-off delay of the fb_div2
    // edges, and fb_div2 edges scattered about the sampling edge
    bit  force_bad = 1'b0;
    bit  force_clean = 1'b0;
    real fb_delay = 0.0;
    bit  jitter = 1'b0;
    int  seed = 7;

    function automatic bit running();
        running = (hold === 1'b0) && (cp_en === 1'b1) && (div_rst === 1'b0);
    endfunction

    function automatic real beyond();
        real error;
        error = offset(band, tail);
        if (error > REACH)
            beyond = error - REACH;
        else if (error < -REACH)
            beyond = error + REACH;
        else
            beyond = 0.0;
    endfunction

    function automatic real ratio();
        if (!running())
            ratio = 1.0 + BAND_STEP * offset(band, tail);
        else
            ratio = 1.0 + BAND_STEP * beyond();
    endfunction

    always @(posedge clk_logic) begin
        bit outside;
        released_cycles <= running() ? released_cycles + 1 : 0;
        if (running() && beyond() != 0.0)
            slip_phase = slip_phase + 2.0 * BAND_STEP * (beyond() > 0.0 ? beyond() : -beyond());
        else
            slip_phase = 0.0;
        outside = (beyond() != 0.0) && (slip_phase - $floor(slip_phase) >= INSIDE);
        if (force_bad)
            win_bad <= 1'b1;
        else if (force_clean)
            win_bad <= 1'b0;
        else
            win_bad <= !running() || (released_cycles < SETTLE_CYCLES) || outside;
    end

    always #5.0 clk_logic = ~clk_logic;

    // fb_div2 rises 2.5 ns before clk_logic while the loop runs at the reference. In jitter
    // mode each edge lands up to 20 ps either side of its nominal time, and the errors do not
    // add up.
    initial begin
        real scatter;
        real last_scatter;
        real half_period;
        last_scatter = 0.0;
        #2.5;
        forever begin
            scatter      = jitter ? (int'($urandom(seed) % 41) - 20) * 0.001 : 0.0;
            half_period  = 5.0 / ratio() + fb_delay + scatter - last_scatter;
            fb_delay     = 0.0;
            last_scatter = scatter;
            #(half_period);
            fb_div2 = ~fb_div2;
        end
    end

    // Move the fb_div2 rising edges to a time after the clk_logic rising edge
    realtime clk_rise = 0;

    always @(posedge clk_logic) clk_rise = $realtime;

    task automatic align_fb(input real after_clk);
        real late;
        @(posedge fb_div2);
        late = after_clk - ($realtime - clk_rise);
        fb_delay = late - 10.0 * $floor(late / 10.0);
        repeat (2) @(posedge fb_div2);
    endtask

    always @(negedge clk_logic) begin
        if (det_en === 1'b1)
            cmp_out <= (int'(tail) >= TRIP_CODE);
        else
            cmp_out <= 1'b0;
    end

    task automatic expect_true(input string name, input bit condition);
        if (!condition) begin
            failures++;
            $display("  FAIL  %s", name);
        end else
            $display("  pass  %s", name);
    endtask

    // Cycle record
    longint cycle = 0;
    longint lock_rise = 0;
    longint lock_fall = 0;
    longint run_start = 0;
    longint run_end = 0;
    longint clean_start = 0;
    int     lock_rises = 0;
    int     searches = 0;
    int     releases = 0;
    int     calibrations = 0;
    logic   locked_at_run_end = 1'b0;
    logic   locked_before = 1'b0;
    logic   win_bad_before = 1'b1;
    logic   det_before = 1'b0;
    logic   hold_before = 1'b1;
    logic [2:0] state;
    logic [2:0] state_before = S_WAIT;

    assign state = dut.state;

    always @(posedge clk_logic) begin
        #0.1;
        cycle++;
        if (locked === 1'b1 && locked_before !== 1'b1) begin
            lock_rise = cycle;
            lock_rises++;
        end
        if (locked !== 1'b1 && locked_before === 1'b1)
            lock_fall = cycle;
        if (win_bad === 1'b0 && win_bad_before !== 1'b0)
            clean_start = cycle;
        if (state == S_RUN && state_before != S_RUN)
            run_start = cycle;
        if (state != S_RUN && state_before == S_RUN) begin
            run_end           = cycle;
            locked_at_run_end = locked_before;
        end
        if (state == 3'd1 && state_before != 3'd1)
            searches++;
        if (det_en === 1'b1 && det_before !== 1'b1)
            calibrations++;
        if (hold === 1'b0 && hold_before !== 1'b0)
            releases++;
        locked_before  = locked;
        win_bad_before = win_bad;
        det_before     = det_en;
        hold_before    = hold;
        state_before   = state;
    end

    task automatic clear_record();
        lock_rises   = 0;
        searches     = 0;
        releases     = 0;
        calibrations = 0;
    endtask

    // Register port
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_logic);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk_logic);
        reg_write = 1'b0;
        reg_addr  = 4'h4;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk_logic);
        reg_addr = address;
        #1 data = reg_rdata;
        reg_addr = 4'h4;
    endtask

    task automatic wait_locked(input int limit);
        fork
            wait (locked === 1'b1);
            repeat (limit) @(posedge clk_logic);
        join_any
        disable fork;
        @(posedge clk_logic);
    endtask

    task automatic wait_state(input logic [2:0] wanted, input int limit);
        fork
            wait (state === wanted);
            repeat (limit) @(posedge clk_logic);
        join_any
        disable fork;
        @(posedge clk_logic);
    endtask

    task automatic wait_leave_run(input int limit);
        fork
            wait (state !== S_RUN);
            repeat (limit) @(posedge clk_logic);
        join_any
        disable fork;
        @(posedge clk_logic);
    endtask

    // Let win_bad go clear for a number of its updates, then set for one
    task automatic clean_for(input int cycles);
        @(negedge clk_logic);
        force_bad = 1'b0;
        repeat (cycles) @(posedge clk_logic);
        @(negedge clk_logic);
        force_bad = 1'b1;
        @(posedge clk_logic);
    endtask

    // Step the reference so that the loop in its band is a share beyond its reach
    task automatic step_beyond(input real share);
        position = band + REACH + share / BAND_STEP;
    endtask

    // A reference beyond reach, as a share of the frequency: a new search, no lock on the way,
    // and lock in the next band
    task automatic check_slip(input string name, input real share, input int limit);
        int     start_band;
        longint stepped;
        start_band = band;
        clear_record();
        step_beyond(share);
        stepped = cycle;
        wait_leave_run(limit);
        $display("  %s: new search %0d cycles after the step, %0d lock rises on the way",
                 name, cycle - stepped, lock_rises);
        expect_true($sformatf("slip: %s searches again within %0d cycles", name, limit),
                    state != S_RUN && cycle - stepped <= limit);
        expect_true($sformatf("slip: %s declares no lock while slipping", name), lock_rises == 0);
        wait_locked(8000);
        expect_true($sformatf("slip: %s ends locked in band %0d", name, start_band + 1),
                    locked === 1'b1 && band == start_band + 1);
    endtask

    // Lock after LOCK_CYCLES clean cycles
    task automatic check_lock_rule();
        $display("lock rule");
        $display("  locked %0d cycles after win_bad cleared, %0d after release",
                 lock_rise - clean_start, lock_rise - run_start);
        expect_true($sformatf("lock: declared %0d cycles after win_bad clears", LOCK_CYCLES + SYNC_CYCLES),
                    lock_rise - clean_start == LOCK_CYCLES + SYNC_CYCLES);
        force_bad = 1'b1;
        repeat (10) @(posedge clk_logic);
        expect_true("lock: lost after win_bad", locked === 1'b0);
        begin
            bit early;
            early = 1'b0;
            fork
                begin
                    clean_for(LOCK_CYCLES - 1);
                    clean_for(LOCK_CYCLES - 1);
                end
                forever @(posedge clk_logic) if (locked === 1'b1) early = 1'b1;
            join_any
            disable fork;
            expect_true($sformatf("lock: not declared after %0d clean cycles", LOCK_CYCLES - 1), !early);
        end
        @(negedge clk_logic);
        force_bad = 1'b0;
        wait_locked(400);
        expect_true($sformatf("lock: declared again %0d cycles after win_bad clears", LOCK_CYCLES + SYNC_CYCLES),
                    locked === 1'b1 && lock_rise - clean_start == LOCK_CYCLES + SYNC_CYCLES);
    endtask

    // New search after a whole count window without lock
    task automatic check_window_rule();
        $display("window rule");
        clear_record();
        force_bad = 1'b1;
        wait_leave_run(2000);
        $display("  lock lost %0d cycles before the new search", run_end - lock_fall);
        expect_true($sformatf("window: new search %0d cycles after lock is lost", COUNT_WINDOW),
                    state == S_CAL && run_end - lock_fall == COUNT_WINDOW);
        wait_state(S_RUN, 8000);
        $display("  released in band %0d, never locked", band);
        wait_leave_run(2000);
        expect_true($sformatf("window: new search %0d cycles after a release that never locks", COUNT_WINDOW),
                    state == S_CAL && run_end - run_start == COUNT_WINDOW);
        force_bad = 1'b0;
        wait_locked(8000);
        expect_true("window: locked again in band 5", locked === 1'b1 && band == 5);

        // Losses that each end within the window, with lock between them, start no search
        clear_record();
        for (int i = 0; i < 2; i++) begin
            longint lost;
            @(negedge clk_logic);
            force_bad = 1'b1;
            wait (locked === 1'b0);
            lost = cycle;
            repeat (170) @(posedge clk_logic);
            @(negedge clk_logic);
            force_bad = 1'b0;
            wait_locked(400);
            $display("  unlocked for %0d cycles", lock_rise - lost);
            repeat (20) @(posedge clk_logic);
        end
        begin
            longint lost;
            @(negedge clk_logic);
            force_bad = 1'b1;
            wait (locked === 1'b0);
            lost = cycle;
            repeat (370) @(posedge clk_logic);
            @(negedge clk_logic);
            force_bad = 1'b0;
            wait_locked(400);
            $display("  unlocked for %0d cycles", lock_rise - lost);
        end
        expect_true("window: no search after losses shorter than the window", searches == 0 && locked === 1'b1);
    endtask

    // New search after two counts off the same way. win_bad is held clear, so the loop stays
    task automatic check_count_rule();
        // locked and only the counts can start it.
        $display("count rule");
        for (int direction = 0; direction < 2; direction++) begin
            longint stepped;
            clear_record();
            force_clean = 1'b1;
            position = direction == 0 ? band + REACH + 0.0025 / BAND_STEP
                                      : band - REACH - 0.0025 / BAND_STEP;
            stepped = cycle;
            wait_leave_run(4 * COUNT_WINDOW);
            $display("  0.25%% %s: new search %0d cycles after the step, locked until then %b",
                     direction == 0 ? "fast" : "slow", run_end - stepped, locked_at_run_end);
            expect_true($sformatf("count: two counts %s start a search within three windows",
                                  direction == 0 ? "above" : "below"),
                        state != S_RUN && run_end - stepped <= 3 * COUNT_WINDOW && locked_at_run_end);
            force_clean = 1'b0;
            position = 5.3;
            repeat (2) @(posedge clk_logic);
            wait_locked(8000);
        end

        // Single counts off by one, and two off opposite ways, start no search
        clear_record();
        force_clean = 1'b1;
        align_fb(7.5);
        repeat (2 * COUNT_WINDOW) @(posedge clk_logic);
        fb_delay = 5.0;
        repeat (3 * COUNT_WINDOW) @(posedge clk_logic);
        fb_delay = -5.0;
        repeat (3 * COUNT_WINDOW) @(posedge clk_logic);
        expect_true("count: a single count one edge off starts no search", searches == 0 && state == S_RUN);
        fb_delay = 5.0;
        repeat (COUNT_WINDOW) @(posedge clk_logic);
        fb_delay = -5.0;
        repeat (3 * COUNT_WINDOW) @(posedge clk_logic);
        expect_true("count: counts one edge below, then one above, start no search",
                    searches == 0 && state == S_RUN);

        // fb_div2 edges on the sampling edge make counts of 511 and 513 on jitter alone
        align_fb(0.0);
        jitter = 1'b1;
        repeat (40 * COUNT_WINDOW) @(posedge clk_logic);
        jitter = 1'b0;
        expect_true("count: jitter across the sampling edge starts no search in 40 windows",
                    searches == 0 && state == S_RUN && locked === 1'b1);
        align_fb(7.5);
        force_clean = 1'b0;
        repeat (COUNT_WINDOW) @(posedge clk_logic);
    endtask

    // Slips just beyond reach
    task automatic check_slips();
        $display("slip cases");
        check_slip("0.095% beyond reach", 0.00095, 1100);
        check_slip("0.25% beyond reach", 0.0025, 1100);
        check_slip("0.375% beyond reach", 0.00375, 1100);
    endtask

    // A reference outside every band stops with the loop held until a register write
    task automatic check_out_of_range();
        logic [7:0] data;
        $display("out of range");
        for (int direction = 0; direction < 2; direction++) begin
            int end_band;
            end_band = direction == 0 ? 15 : 0;
            clear_record();
            position = direction == 0 ? 17.5 : -2.5;
            if (state == S_RANGE) begin
                write_register(4'h0, 8'b0000_0010);
                wait (state !== S_RANGE);
            end
            force_bad = 1'b1;
            wait_state(S_RANGE, 20000);
            force_bad = 1'b0;
            read_register(4'h4, data);
            $display("  stopped in band %0d with tail %0d, STATUS %08b, %0d searches", band, tail, data, searches);
            expect_true($sformatf("range: stops in band %0d with STATUS bit 7 set", end_band),
                        state == S_RANGE && band == end_band && data[7] === 1'b1);
            expect_true("range: tail at its reset code", tail == TAIL_RESET);
            expect_true("range: detector off and the loop held",
                        det_en === 1'b0 && hold === 1'b1 && cp_en === 1'b0);
            clear_record();
            repeat (10000) @(posedge clk_logic);
            expect_true("range: no search, calibration or release in 10000 cycles",
                        state == S_RANGE && searches == 0 && calibrations == 0 && releases == 0
                        && tail == TAIL_RESET && hold === 1'b1 && cp_en === 1'b0);
            write_register(4'h2, 8'd11);
            repeat (4) @(posedge clk_logic);
            read_register(4'h4, data);
            expect_true("range: a register write starts the sequence again",
                        state != S_RANGE && data[7] === 1'b0);
            wait_state(S_RANGE, 20000);
            expect_true("range: stops again while the reference is out of range",
                        state == S_RANGE && searches == 1);
        end
        position = 5.3;
        write_register(4'h0, 8'b0000_0010);
        wait_locked(8000);
        read_register(4'h4, data);
        expect_true("range: a restart in range locks in band 5 with STATUS bit 7 clear",
                    locked === 1'b1 && band == 5 && data[7] === 1'b0);
    endtask

    // TAIL reads back what was written, address 8 the tail in use
    task automatic check_tail_readback();
        logic [7:0] data;
        $display("tail read-back");
        write_register(4'h5, 8'd45);
        read_register(4'h5, data);
        expect_true($sformatf("tail: TAIL reads back 45 (read %0d)", data), data == 8'd45);
        read_register(4'h8, data);
        expect_true($sformatf("tail: address 8 reads the tail in use, 24 (read %0d)", data),
                    data == 8'd24 && tail == 24);
        write_register(4'h5, 8'd23);
        read_register(4'h5, data);
        expect_true($sformatf("tail: TAIL reads back 23 (read %0d)", data), data == 8'd23);
    endtask

    // Run every group, or the one named by +group=NAME
    string group = "all";

    initial begin
        void'($value$plusargs("group=%s", group));
        if (group != "all" && group != "lock" && group != "window" && group != "count"
            && group != "slip" && group != "range" && group != "tail") begin
            $display("  FAIL  no group named %s", group);
            $display("recovery_failures = 1");
            $finish;
        end
        #12 rst_n = 1'b1;

        // Lock after the cold start
        wait_locked(8000);
        expect_true("start: locked in band 5 at code 24", locked === 1'b1 && band == 5 && tail == 24);
        if (group == "all" || group == "lock") check_lock_rule();
        if (group == "all" || group == "window") check_window_rule();
        if (group == "all" || group == "count") check_count_rule();
        if (group == "all" || group == "slip") check_slips();
        if (group == "all" || group == "range") check_out_of_range();
        if (group == "all" || group == "tail") check_tail_readback();

        $display("recovery_failures = %0d", failures);
        $finish;
    end

    // Stop a sequence that never finishes
    initial begin
        #3000000;
        $display("  FAIL  timeout");
        $display("recovery_failures = %0d", failures + 1);
        $finish;
    end
endmodule
