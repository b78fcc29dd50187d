// Preset release test for coilclk_ctrl

`timescale 1ns / 1ps

module preset_tb;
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

    coilclk_ctrl #(.BIAS_WAIT(BIAS_WAIT)) dut (.*);

    int failures = 0;
    int div_rst_falls = 0;
    bit det_seen = 1'b0;

    always #5.0 clk_logic = ~clk_logic;
    always #4.99 fb_div2 = ~fb_div2;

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

    // Watch the release edge
    always @(posedge clk_logic) begin
        if (det_en === 1'b1)
            det_seen <= 1'b1;
    end

    always @(negedge div_rst) begin
        div_rst_falls++;
        #0.001;
        expect_true("hold falls with div_rst", hold === 1'b0);
        expect_true("pump enabled with div_rst", cp_en === 1'b1);
    end

    initial begin
        #12 rst_n = 1'b1;
        repeat (4) @(posedge clk_logic);

        // Preset band 9 and tail 30, then release without calibration
        write_register(4'h5, 8'd30);
        write_register(4'h1, 8'd9);
        expect_true("chain held before release", div_rst === 1'b1 && hold === 1'b1);
        write_register(4'h0, 8'b0000_0101);
        expect_true("held through the bias wait", div_rst === 1'b1 && hold === 1'b1);
        repeat (BIAS_WAIT) @(posedge clk_logic);

        expect_true("band preset", band === 4'd9);
        expect_true("tail preset", tail === 6'd30);
        expect_true("one release", div_rst_falls == 1);
        expect_true("running", hold === 1'b0 && cp_en === 1'b1 && div_rst === 1'b0);
        expect_true("no calibration", !det_seen && cal_done === 1'b0);

        // A new tail code applies while running, and a new band releases again
        write_register(4'h5, 8'd20);
        repeat (6) @(posedge clk_logic);
        expect_true("tail rewritten", tail === 6'd20);
        expect_true("no release for a tail write", div_rst_falls == 1 && hold === 1'b0);
        write_register(4'h2, 8'd5);
        repeat (6) @(posedge clk_logic);
        expect_true("no release for an amplitude write", div_rst_falls == 1 && hold === 1'b0);
        write_register(4'h1, 8'd10);
        repeat (6) @(posedge clk_logic);
        expect_true("band rewritten", band === 4'd10);
        expect_true("second release for a band write", div_rst_falls == 2);

        $display("preset_failures = %0d", failures);
        $finish;
    end
endmodule
