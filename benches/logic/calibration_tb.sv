// Amplitude calibration test for coilclk_ctrl

`timescale 1ns / 1ps

module calibration_tb;
    logic       clk_logic = 1'b0;
    logic       rst_n     = 1'b0;
    logic       fb_div2   = 1'b0;
    logic       cmp_out   = 1'b0;
    logic       win_bad   = 1'b0;
    logic [3:0] reg_addr  = 4'd0;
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

    // Unsettled detector: for one decision after a fall of more than FALL_SETTLED codes
    // the reading stands OVERREAD codes higher, never above the code before the fall.
    localparam int FALL_SETTLED = 3;
    localparam int OVERREAD     = 1;

    // Full-scale cycles before the first decision
    localparam int FULL_SCALE_CYCLES = 2;

    coilclk_ctrl #(.BIAS_WAIT(BIAS_WAIT)) dut (.*);

    int failures = 0;

    // Lowest code that reads high once settled, before and after the first decision
    int trip_first    = 64;
    int trip_later    = 64;
    bit first_reading = 1'b1;
    int previous_code = 0;
    int tail_before   = 0;

    always #5.0 clk_logic = ~clk_logic;

    // Comparator decides on the falling edge
    always @(negedge clk_logic) begin
        int judged;
        int trip;
        judged = tail;
        if (previous_code - int'(tail) > FALL_SETTLED)
            judged = (int'(tail) + OVERREAD < previous_code) ? int'(tail) + OVERREAD : previous_code;
        trip = first_reading ? trip_first : trip_later;
        if (det_en === 1'b1)
            cmp_out <= (judged >= trip);
        else
            cmp_out <= 1'b0;
        previous_code = tail;
    end

    // Code held before det_en
    always @(posedge clk_logic) begin
        if (det_en !== 1'b1)
            tail_before = tail;
    end

    // Write one register between clock edges
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_logic);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk_logic);
        reg_write = 1'b0;
    endtask

    task automatic expect_true(input string name, input bit condition);
        if (!condition) begin
            failures++;
            $display("  FAIL  %s", name);
        end else
            $display("  pass  %s", name);
    endtask

    // Follow one calibration from det_en to cal_done
    task automatic follow(input string name, input int first, input int later,
                          input int final_code, input bit failed, input int cycles_expected,
                          input string codes_expected);
        int    cycles;
        int    start_code;
        int    wait_cycles;
        int    full_cycles;
        int    held;
        bit    left_full;
        string codes;

        trip_first    = first;
        trip_later    = later;
        first_reading = 1'b1;
        wait (det_en === 1'b1);
        #1;
        start_code  = tail;
        held        = tail;
        codes       = $sformatf("%0d", tail);
        cycles      = 0;
        wait_cycles = 0;
        full_cycles = 0;
        left_full   = 1'b0;

        // Count the cycles at the previous code and at full scale before the first step down
        if (tail == 6'd63)
            full_cycles = 1;
        else
            wait_cycles = 1;
        while (cal_done !== 1'b1 && cycles < 40) begin
            @(posedge clk_logic);
            #1;
            cycles++;
            if (cal_done === 1'b1)
                break;
            if (tail != held) begin
                codes = {codes, $sformatf(" %0d", tail)};
                held  = tail;
            end
            if (tail != 6'd63 && full_cycles > 0) begin
                left_full     = 1'b1;
                first_reading = 1'b0;
            end
            if (!left_full && tail == 6'd63)
                full_cycles++;
            else if (!left_full && full_cycles == 0)
                wait_cycles++;
        end
        if (tail != held)
            codes = {codes, $sformatf(" %0d", tail)};

        $display("  case %s: codes %s, final %0d, cal_fail %0d, %0d cycles", name, codes, tail,
                 cal_fail, cycles);
        expect_true($sformatf("%s final code %0d", name, final_code), tail == final_code);
        expect_true($sformatf("%s cal_fail %0d", name, failed), cal_fail === failed);
        expect_true($sformatf("%s cycles %0d", name, cycles_expected), cycles == cycles_expected);
        expect_true($sformatf("%s codes %s", name, codes_expected), codes == codes_expected);
        expect_true($sformatf("%s starts at the previous code %0d", name, tail_before),
                    start_code == tail_before);
        if (tail_before != 63) begin
            expect_true($sformatf("%s previous code held %0d cycles", name, FULL_SCALE_CYCLES),
                        wait_cycles == FULL_SCALE_CYCLES);
            expect_true($sformatf("%s full scale for %0d cycles", name, FULL_SCALE_CYCLES),
                        full_cycles == FULL_SCALE_CYCLES);
        end else
            expect_true($sformatf("%s full scale through the wait", name),
                        full_cycles == 2 * FULL_SCALE_CYCLES);
        @(posedge clk_logic);
    endtask

    // Calibrate again in the same band
    task automatic restart();
        write_register(4'h0, 8'b0000_0011);
    endtask

    initial begin
        #12 rst_n = 1'b1;
        repeat (4) @(posedge clk_logic);

        // Manual band 1, code 11
        write_register(4'h0, 8'b0000_0001);
        write_register(4'h1, 8'd1);
        write_register(4'h2, 8'd11);

        // The reset band's case at ss, with 23 read high just after the fall from 31
        follow("ss band 1", 24, 24, 24, 1'b0, 12, "23 63 55 47 39 31 23 15 22 23 24");

        restart();
        follow("between coarse codes", 36, 36, 36, 1'b0, 13, "24 63 55 47 39 31 38 37 36 35 36");

        restart();
        follow("at a coarse code", 47, 47, 47, 1'b0, 9, "36 63 55 47 39 46 47");

        restart();
        follow("at full scale", 63, 63, 63, 1'b0, 7, "47 63 55 62 63");

        restart();
        follow("full scale low on the second reading", 63, 64, 63, 1'b0, 7, "63 55 62 63");

        restart();
        follow("coarse code 7 read high after its fall", 8, 8, 8, 1'b0, 14,
               "63 55 47 39 31 23 15 7 0 6 7 8");

        restart();
        follow("one code above zero", 1, 1, 1, 1'b0, 20,
               "8 63 55 47 39 31 23 15 7 0 6 5 4 3 2 1 0 1");

        restart();
        follow("below code 0", -1, -1, 0, 1'b1, 19, "1 63 55 47 39 31 23 15 7 0 6 5 4 3 2 1 0");

        restart();
        follow("never high", 64, 64, 63, 1'b1, 4, "0 63");

        $display("calibration_failures = %0d", failures);
        $finish;
    end

    // Stop a sequence that never finishes
    initial begin
        #20000;
        $display("  FAIL  timeout");
        $display("calibration_failures = %0d", failures + 1);
        $finish;
    end
endmodule
