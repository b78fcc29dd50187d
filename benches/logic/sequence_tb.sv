// Sequence test for coilclk_ctrl

`timescale 1ns / 1ps

module sequence_tb;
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

    // Product timing the test holds the logic to
    localparam int BAND_WAIT    = 100;
    localparam int COUNT_WINDOW = 512;
    localparam int COUNT_SETTLE = 8;
    // From one band change to the next in the search: the request, the settle, the window
    // and the cycle that reads its result
    localparam int TRIAL_CYCLES = COUNT_SETTLE + COUNT_WINDOW + 2;

    // Sequencer states as read from the status register
    localparam logic [2:0] S_WAIT    = 3'd0;
    localparam logic [2:0] S_SEARCH  = 3'd1;
    localparam logic [2:0] S_CAL     = 3'd2;
    localparam logic [2:0] S_RECOUNT = 3'd3;
    localparam logic [2:0] S_RUN     = 3'd5;

    coilclk_ctrl #(.BIAS_WAIT(BIAS_WAIT)) dut (.*);

    int failures = 0;

    // Oscillator model
    // With the loop held, fb_div2 runs at ratio() times clk_logic. One band step is 1.25%, a
    // higher band is slower, and the tail shifts the oscillator by AMPLITUDE_SHIFT bands from
    // TAIL_CENTRE to full scale. position is the reference in bands at TAIL_CENTRE.
    localparam real BAND_STEP       = 0.0125;
    localparam real AMPLITUDE_SHIFT = 2.5;
    localparam int  TAIL_CENTRE     = 24;
    // Bands the loop can pull from vpreset either way
    localparam real REACH           = 1.0;
    // Reference cycles of phase settling after release
    localparam int  SETTLE_CYCLES   = 20;

    real position = 5.3;
    int  trip_code [16];

    function automatic real offset(input int band_code, input int tail_code);
        offset = position - band_code
                 - AMPLITUDE_SHIFT * (tail_code - TAIL_CENTRE) / (63.0 - TAIL_CENTRE);
    endfunction

    function automatic real held_ratio(input int band_code, input int tail_code);
        held_ratio = 1.0 + BAND_STEP * offset(band_code, tail_code);
    endfunction

    // Loop model
    // A released loop locks when the band can reach the reference and otherwise rails and
    // slips with win_bad set.
    int  released_cycles = 0;
    bit  extra_win_bad = 1'b0;
    // Holds win_bad clear, so that only a count can start a new search
    bit  clean_win_bad = 1'b0;

    function automatic bit running();
        running = (hold === 1'b0) && (cp_en === 1'b1) && (div_rst === 1'b0);
    endfunction

    function automatic bit reachable();
        real error;
        error     = offset(band, tail);
        reachable = (error <= REACH) && (error >= -REACH);
    endfunction

    function automatic real ratio();
        real error;
        error = offset(band, tail);
        if (!running())
            ratio = held_ratio(band, tail);
        else if (reachable())
            ratio = 1.0;
        else if (error > 0)
            ratio = 1.0 + BAND_STEP * (error - REACH);
        else
            ratio = 1.0 + BAND_STEP * (error + REACH);
    endfunction

    always @(posedge clk_logic) begin
        released_cycles <= running() ? released_cycles + 1 : 0;
        win_bad <= !clean_win_bad
                   && (!running() || !reachable() || (released_cycles < SETTLE_CYCLES) || extra_win_bad);
    end

    always #5.0 clk_logic = ~clk_logic;

    initial begin
        #2.5;
        forever #(5.0 / ratio()) fb_div2 = ~fb_div2;
    end

    // Comparator trips at the test's code, two codes a target step
    function automatic int trip(input int band_code, input int amp);
        trip = trip_code[band_code] + 2 * (amp - 11);
    endfunction

    always @(negedge clk_logic) begin
        if (det_en === 1'b1)
            cmp_out <= (int'(tail) >= trip(band, amp_code));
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

    // Sequence record
    // events reads, for example, " cal 8=24 search at 24: 8 4 6 5 6 cal 5/100=24 recount run 5/24":
    // a calibration in band 8 that ended at code 24, a search at code 24 through bands 8, 4,
    // 6, 5 and 6, a calibration in band 5 that started 100 cycles after its band change, a
    // recount, and the loop released in band 5 at code 24.
    longint    cycle = 0;
    longint    band_changed = -100000;
    longint    last_calibration = -100000;
    logic [2:0] state = S_WAIT;
    logic [2:0] state_before = S_WAIT;
    logic       det_before = 1'b0;
    logic [3:0] band_before = 4'd8;
    logic [3:0] amp_before = 4'd11;
    string     events = "";
    int        calibrations = 0;
    int        searches = 0;
    int        recounts = 0;
    int        wait_errors = 0;
    int        trial_errors = 0;
    int        search_code_errors = 0;
    int        done_errors = 0;
    int        target_errors = 0;
    int        search_code = -1;
    longint    last_trial = 0;
    bit        first_trial = 1'b0;

    always @(posedge clk_logic) begin
        #0.1;
        cycle++;
        if (reg_addr == 4'h4)
            state = reg_rdata[6:4];
        if (rst_n === 1'b1) begin
            // Band changes, and the trial lengths of the search
            if (band !== band_before) begin
                if (state == S_SEARCH) begin
                    if (cycle - last_trial != (first_trial ? TRIAL_CYCLES : BAND_WAIT + TRIAL_CYCLES)) begin
                        trial_errors++;
                        $display("  trial in band %0d lasted %0d cycles", band_before, cycle - last_trial);
                    end
                    first_trial = 1'b0;
                    last_trial  = cycle;
                    events      = {events, $sformatf(" %0d", band)};
                end
                band_changed = cycle;
            end

            if (det_en !== 1'b1 && det_before === 1'b1)
                events = {events, $sformatf("=%0d", tail)};

            // Search start, at the code of the calibration before it
            if (state == S_SEARCH && state_before != S_SEARCH) begin
                searches++;
                search_code = tail;
                first_trial = 1'b1;
                last_trial  = cycle;
                events      = {events, $sformatf(" search at %0d: %0d", tail, band)};
            end
            if (state == S_SEARCH && tail != search_code)
                search_code_errors++;
            if (state == S_SEARCH && cal_done !== 1'b0)
                done_errors++;

            // Calibration start, at least BAND_WAIT cycles after a band change
            if (det_en === 1'b1 && det_before !== 1'b1) begin
                calibrations++;
                if (band_changed > last_calibration && cycle - band_changed < TRIAL_CYCLES)
                    events = {events, $sformatf(" cal %0d/%0d", band, cycle - band_changed)};
                else
                    events = {events, $sformatf(" cal %0d", band)};
                if (cycle - band_changed < BAND_WAIT) begin
                    wait_errors++;
                    $display("  calibration in band %0d started %0d cycles after the band change",
                             band, cycle - band_changed);
                end
                last_calibration = cycle;
            end

            // The target never moves inside a calibration
            if (det_en === 1'b1 && det_before === 1'b1 && amp_code !== amp_before) begin
                target_errors++;
                $display("  amp_code changed to %0d during a calibration", amp_code);
            end

            if (state == S_RECOUNT && state_before != S_RECOUNT) begin
                recounts++;
                events = {events, " recount"};
            end
            if (state == S_RUN && state_before != S_RUN)
                events = {events, $sformatf(" run %0d/%0d", band, tail)};

            state_before = state;
            det_before   = det_en;
            band_before  = band;
            amp_before   = amp_code;
        end
    end

    // Write one register between clock edges, then read the status again
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_logic);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk_logic);
        reg_write = 1'b0;
        reg_addr  = 4'h4;
    endtask

    task automatic clear_record();
        events             = "";
        calibrations       = 0;
        searches           = 0;
        recounts           = 0;
        wait_errors        = 0;
        trial_errors       = 0;
        search_code_errors = 0;
        done_errors        = 0;
    endtask

    // Wait for the loop to run locked, or give up
    task automatic wait_locked(input int limit);
        fork
            wait (locked === 1'b1);
            repeat (limit) @(posedge clk_logic);
        join_any
        disable fork;
    endtask

    // Restart the sequence in a mode (CTRL bits 0 and 2)
    task automatic restart(input logic [7:0] mode);
        write_register(4'h0, mode | 8'b0000_0010);
        repeat (2) @(posedge clk_logic);
    endtask

    task automatic wait_state(input logic [2:0] wanted, input int limit);
        fork
            wait (state === wanted);
            repeat (limit) @(posedge clk_logic);
        join_any
        disable fork;
        @(posedge clk_logic);
    endtask

    // Check one automatic sequence from its record
    task automatic check_sequence(input string name, input string expected, input int final_band,
                                  input int final_code, input int cals, input int recount_count);
        $display("  case %s:%s", name, events);
        expect_true($sformatf("%s sequence%s", name, expected), events == expected);
        expect_true($sformatf("%s locked", name), locked === 1'b1);
        expect_true($sformatf("%s band %0d", name, final_band), band == final_band);
        expect_true($sformatf("%s tail %0d", name, final_code), tail == final_code);
        expect_true($sformatf("%s cal_done, no cal_fail", name), cal_done === 1'b1 && cal_fail === 1'b0);
        expect_true($sformatf("%s %0d calibrations", name, cals), calibrations == cals);
        expect_true($sformatf("%s %0d recounts", name, recount_count), recounts == recount_count);
        expect_true($sformatf("%s waits %0d cycles after each band change", name, BAND_WAIT),
                    wait_errors == 0 && trial_errors == 0);
        expect_true($sformatf("%s search at the calibrated code", name), search_code_errors == 0);
        expect_true($sformatf("%s cal_done low through the search", name), done_errors == 0);
    endtask

    initial begin
        for (int i = 0; i < 16; i++)
            trip_code[i] = 24;
        #12 rst_n = 1'b1;

        // Cold start: reset band, search at its code, chosen band, recount, release
        wait_locked(8000);
        check_sequence("cold start", " cal 8=24 search at 24: 8 4 6 5 6 cal 5/100=24 recount run 5/24",
                       5, 24, 2, 1);
        expect_true("cold start searched once", searches == 1);

        // A count off by more than two searches again without the bias wait
        clear_record();
        position = 8.2;
        wait (locked === 1'b0);
        wait_locked(8000);
        check_sequence("count lost in band 5",
                       " cal 8/100=24 search at 24: 8 12 10 9 8 cal 8=24 recount run 8/24", 8, 24, 2, 1);

        // The reset band and the chosen band calibrate to codes 2.3 bands apart, so the recount
        // moves by one, and a second recount would move back
        clear_record();
        trip_code[8] = 40;
        trip_code[5] = 10;
        trip_code[6] = 40;
        position = 6.2;
        restart(8'b0000_0000);
        wait_locked(8000);
        check_sequence("recount move",
                       " cal 8=40 search at 40: 8 4 6 5 6 cal 5/100=10 recount cal 6/100=40 run 6/40",
                       6, 40, 3, 1);

        // The first window after release counts, with win_bad clear so that the loop locks
        for (int i = 0; i < 16; i++)
            trip_code[i] = 24;
        restart(8'b0000_0000);
        wait_state(S_RUN, 8000);
        clean_win_bad = 1'b1;
        position = 10.3;
        clear_record();
        begin
            longint released;
            released = cycle;
            wait_state(S_CAL, 2000);
            clean_win_bad = 1'b0;
            $display("  search again %0d cycles after release", cycle - released);
            expect_true("first window after release counts",
                        state == S_CAL && cycle - released <= TRIAL_CYCLES + 4);
        end
        wait_locked(8000);
        check_sequence("first window",
                       " cal 8/100=24 search at 24: 8 12 10 11 10 cal 10=24 recount run 10/24", 10, 24, 2, 1);

        // win_bad alone drops locked and leaves the band
        clear_record();
        extra_win_bad = 1'b1;
        repeat (10) @(posedge clk_logic);
        extra_win_bad = 1'b0;
        expect_true("win_bad drops locked", locked === 1'b0);
        repeat (3 * (COUNT_WINDOW + COUNT_SETTLE)) @(posedge clk_logic);
        expect_true("win_bad loss relocks in its band", locked === 1'b1 && band == 10 && events == "");

        // A target written during the search waits for the calibration in the chosen band
        clear_record();
        restart(8'b0000_0000);
        wait_state(S_SEARCH, 2000);
        write_register(4'h2, 8'd13);
        repeat (2) @(posedge clk_logic);
        expect_true("target write held during the search", amp_code == 11 && reg_rdata[3] === 1'b1);
        wait_locked(8000);
        check_sequence("target written in the search",
                       " cal 8/100=24 search at 24: 8 12 10 11 10 cal 10=28 recount run 10/28", 10, 28, 2, 1);

        // The same during a search after the count was lost
        clear_record();
        position = 5.026;
        wait_state(S_SEARCH, 2000);
        write_register(4'h2, 8'd11);
        wait_locked(8000);
        check_sequence("target written in the new search",
                       " cal 8/100=28 search at 28: 8 4 6 5 4 cal 5/100=24 recount run 5/24", 5, 24, 2, 1);

        // Manual calibration in the band already applied starts at once
        clear_record();
        write_register(4'h1, 8'd5);
        restart(8'b0000_0001);
        wait_locked(2000);
        expect_true($sformatf("manual restart in the applied band%s", events), events == " cal 5=24 run 5/24");

        // A band write after lock calibrates in the new band after the wait, a target write at once
        clear_record();
        position = 5.6;
        write_register(4'h1, 8'd6);
        wait (locked === 1'b0);
        wait_locked(2000);
        write_register(4'h2, 8'd13);
        wait (locked === 1'b0);
        wait_locked(2000);
        expect_true($sformatf("manual band and target writes%s", events),
                    events == " cal 6/100=24 run 6/24 cal 6=28 run 6/28" && locked === 1'b1);

        // A manual loop whose count is lost drops locked and stays in its band
        clear_record();
        position = 9.0;
        repeat (3 * (COUNT_WINDOW + COUNT_SETTLE)) @(posedge clk_logic);
        expect_true($sformatf("manual count loss, no restart%s", events),
                    events == "" && locked === 1'b0 && state == S_RUN && band == 6);

        // A preset loop likewise
        restart(8'b0000_0101);
        wait_state(S_RUN, 100);
        clear_record();
        repeat (3 * (COUNT_WINDOW + COUNT_SETTLE)) @(posedge clk_logic);
        expect_true($sformatf("preset count loss, no restart%s", events),
                    events == "" && locked === 1'b0 && state == S_RUN && band == 6);

        expect_true("amp_code never moved in a calibration", target_errors == 0);
        $display("sequence_failures = %0d", failures);
        $finish;
    end

    // Stop a sequence that never finishes
    initial begin
        #500000;
        $display("  FAIL  timeout");
        $display("sequence_failures = %0d", failures + 1);
        $finish;
    end
endmodule
