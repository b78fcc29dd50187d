// Reset test for coilclk_ctrl

`timescale 1ns / 1ps

module reset_tb;
    logic       clk_logic = 1'b0;
    logic       rst_n     = 1'b1;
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

    coilclk_ctrl dut (.*);

    localparam int OUTPUT_BITS = 34;
    localparam int TAIL_THRESHOLD = 37;
    // About twice the longest run of the design as written
    localparam realtime TIMEOUT = 250us;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown_mask = '0;
    bit     checking = 1'b0;
    longint cycle = 0;

    // Every register of the design, listed from its netlist by scripts/logic_reset.tcl:
    // REGISTER_COUNT, register_name() and the flags register_unknown[]
    `include "reset_registers.svh"

    bit [REGISTER_COUNT-1:0] unknown_registers = '0;

    assign outputs = {band, tail, icp_sel, hold, cp_en, det_en, amp_code, out_sel,
                      div_rst, ldo_en, reg_rdata, locked, cal_done, cal_fail};

    // Clocks
    always #5.0 clk_logic = ~clk_logic;
    always #4.987 fb_div2 = ~fb_div2;

    always @(posedge clk_logic) cycle <= cycle + 1;

    // Comparator model fires on the falling edge
    always @(negedge clk_logic) begin
        if (det_en === 1'b1)
            cmp_out <= (tail >= 6'(TAIL_THRESHOLD));
    end

    // Sweep the read address while the port is idle
    always @(negedge clk_logic) begin
        if (!reg_write)
            reg_addr <= 4'(cycle);
    end

    function automatic string bit_name(input int index);
        case (index)
            33: bit_name = "band[3]";
            32: bit_name = "band[2]";
            31: bit_name = "band[1]";
            30: bit_name = "band[0]";
            29: bit_name = "tail[5]";
            28: bit_name = "tail[4]";
            27: bit_name = "tail[3]";
            26: bit_name = "tail[2]";
            25: bit_name = "tail[1]";
            24: bit_name = "tail[0]";
            23: bit_name = "icp_sel[1]";
            22: bit_name = "icp_sel[0]";
            21: bit_name = "hold";
            20: bit_name = "cp_en";
            19: bit_name = "det_en";
            18: bit_name = "amp_code[3]";
            17: bit_name = "amp_code[2]";
            16: bit_name = "amp_code[1]";
            15: bit_name = "amp_code[0]";
            14: bit_name = "out_sel[1]";
            13: bit_name = "out_sel[0]";
            12: bit_name = "div_rst";
            11: bit_name = "ldo_en";
            10: bit_name = "reg_rdata[7]";
            9: bit_name = "reg_rdata[6]";
            8: bit_name = "reg_rdata[5]";
            7: bit_name = "reg_rdata[4]";
            6: bit_name = "reg_rdata[3]";
            5: bit_name = "reg_rdata[2]";
            4: bit_name = "reg_rdata[1]";
            3: bit_name = "reg_rdata[0]";
            2: bit_name = "locked";
            1: bit_name = "cal_done";
            0: bit_name = "cal_fail";
            default: bit_name = "?";
        endcase
    endfunction

    // Check every output and register shortly after each clock edge
    task automatic sample_outputs();
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if ($isunknown(outputs[i]) && !unknown_mask[i]) begin
                unknown_mask[i] = 1'b1;
                $display("  unknown output %s at %0t (cycle %0d)", bit_name(i), $time, cycle);
            end
        end
    endtask

    task automatic sample_registers();
        if (!(|(register_unknown & ~unknown_registers)))
            return;
        for (int i = 0; i < REGISTER_COUNT; i++) begin
            if (register_unknown[i] && !unknown_registers[i]) begin
                unknown_registers[i] = 1'b1;
                $display("  unknown register %s at %0t (cycle %0d)", register_name(i), $time, cycle);
            end
        end
    endtask

    always @(clk_logic) begin
        #0.1;
        if (checking) begin
            sample_outputs();
            sample_registers();
        end
    end

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_logic);
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge clk_logic);
        reg_write = 1'b0;
    endtask

    function automatic int count_unknown();
        count_unknown = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown_mask[i]) count_unknown++;
    endfunction

    function automatic int count_unknown_registers();
        count_unknown_registers = 0;
        for (int i = 0; i < REGISTER_COUNT; i++)
            if (unknown_registers[i]) count_unknown_registers++;
    endfunction

    task automatic report();
        $display("registers_checked = %0d", REGISTER_COUNT);
        $display("unknown_outputs = %0d", count_unknown());
        $display("unknown_registers = %0d", count_unknown_registers());
    endtask

    // Fail a run that hangs, for example at a wait that a register left unknown never ends
    initial begin
        #(TIMEOUT);
        $display("reset_timeout at %0t (cycle %0d)", $time, cycle);
        report();
        $finish;
    end

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Power up with the clock running and no reset
        repeat (4) @(posedge clk_logic);
        #2.3 rst_n = 1'b0;
        $display("reset asserted at %0t", $time);

        // Check from the first clock edge after reset
        @(posedge clk_logic);
        checking = 1'b1;
        repeat (8) @(posedge clk_logic);
        #3.1 rst_n = 1'b1;
        $display("reset released at %0t", $time);

        // Run the automatic sequence to lock
        fork
            wait (locked === 1'b1);
            repeat (12000) @(posedge clk_logic);
        join_any
        disable fork;
        $display("automatic sequence: locked %b, band %0d, tail %0d at cycle %0d", locked, band, tail, cycle);

        // Change the amplitude target after lock
        write_register(4'h2, 8'd6);
        wait (det_en === 1'b1);
        wait (cal_done === 1'b1 && cp_en === 1'b1);
        $display("recalibrated: tail %0d at cycle %0d", tail, cycle);

        // Switch to manual band mode and restart
        write_register(4'h1, 8'd3);
        write_register(4'h0, 8'h03);
        wait (det_en === 1'b1);
        repeat (3) @(posedge clk_logic);
        $display("manual calibration running: det_en %b, band %0d, tail %0d", det_en, band, tail);

        // Reset again in the middle of the calibration
        #1.7 rst_n = 1'b0;
        $display("reset asserted at %0t", $time);
        repeat (5) @(posedge clk_logic);
        #2.9 rst_n = 1'b1;
        $display("reset released at %0t", $time);
        repeat (200) @(posedge clk_logic);

        report();
        $finish;
    end
endmodule
