//------------------------------------------------------------------------------
// reset_test.sv  Unknown output bits of the logic after reset
//------------------------------------------------------------------------------

`timescale 1ps / 1ps

module reset_test;

    localparam time PERIOD     = 8000;
    localparam int  RUN_CYCLES = 64;

    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        early = 1'bx;
    logic        cnt = 1'bx;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_address = 5'd0;
    logic [15:0] reg_write_data = 16'd0;
    bit          clock_on = 1'b0;

    always #(PERIOD / 2) if (clock_on) clk = !clk;

    //--------------------------------------------------------------------------
    // Product configuration
    //--------------------------------------------------------------------------

    logic [15:0] read_data;
    logic [14:0] band;
    logic [9:0]  dac;
    logic [9:0]  dtc;
    logic [1:0]  wcode;
    logic        inj_en;
    logic        slip;
    logic        div_rst;
    logic        en;
    logic        lock;
    logic        cal_fail;

    ilcm_ctrl dut (
        .clk            (clk),
        .rst_n          (rst_n),
        .early          (early),
        .cnt            (cnt),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (read_data),
        .band           (band),
        .dac            (dac),
        .dtc            (dtc),
        .wcode          (wcode),
        .inj_en         (inj_en),
        .slip           (slip),
        .div_rst        (div_rst),
        .en             (en),
        .lock           (lock),
        .cal_fail       (cal_fail)
    );

    //--------------------------------------------------------------------------
    // Loop-run wrapper
    //--------------------------------------------------------------------------

    // The wrapper resets itself at time 0 and runs from its own presets
    logic [14:0] loop_band;
    logic [9:0]  loop_dac;
    logic [9:0]  loop_dtc;
    logic [1:0]  loop_wcode;
    logic        loop_inj_en;
    logic        loop_slip;
    logic        loop_div_rst;
    logic        loop_en;
    logic        loop_early;

    assign loop_early = (early === 1'b0 || early === 1'b1) ? early : 1'b0;

    loop_logic #(
        .TRACE ("reset_test_trace.txt")
    ) wrapper (
        .clk     (clk),
        .early   (loop_early),
        .band    (loop_band),
        .dac     (loop_dac),
        .dtc     (loop_dtc),
        .wcode   (loop_wcode),
        .inj_en  (loop_inj_en),
        .slip    (loop_slip),
        .div_rst (loop_div_rst),
        .en      (loop_en)
    );

    //--------------------------------------------------------------------------
    // Counting
    //--------------------------------------------------------------------------

    int unknowns = 0;
    int checked  = 0;

    // Bit by bit, because Icarus can report a known concatenation as unknown
    task automatic count(input string name, input logic [15:0] value, input int width, input string when);
        int found = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                found++;
        checked += width;
        if (found != 0) begin
            unknowns += found;
            $display("unknown: %0s has %0d unknown bits %0s (%b)", name, found, when, value);
        end
    endtask

    task automatic count_outputs(input string when);
        count("band",         16'(band),         15, when);
        count("dac",          16'(dac),          10, when);
        count("dtc",          16'(dtc),          10, when);
        count("wcode",        16'(wcode),         2, when);
        count("inj_en",       16'(inj_en),        1, when);
        count("slip",         16'(slip),          1, when);
        count("div_rst",      16'(div_rst),       1, when);
        count("en",           16'(en),            1, when);
        count("lock",         16'(lock),          1, when);
        count("cal_fail",     16'(cal_fail),      1, when);
        count("loop band",    16'(loop_band),    15, when);
        count("loop dac",     16'(loop_dac),     10, when);
        count("loop dtc",     16'(loop_dtc),     10, when);
        count("loop wcode",   16'(loop_wcode),    2, when);
        count("loop inj_en",  16'(loop_inj_en),   1, when);
        count("loop slip",    16'(loop_slip),     1, when);
        count("loop div_rst", 16'(loop_div_rst),  1, when);
        count("loop en",      16'(loop_en),       1, when);
    endtask

    task automatic count_registers(input string when);
        for (int address = 0; address < 32; address++) begin
            reg_address = 5'(address);
            #1;
            count($sformatf("register %0d", address), read_data, 16, when);
        end
        reg_address = 5'd0;
    endtask

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------

    int seed = 5;

    initial begin
        // reset with the clock stopped and the analog inputs unknown
        #2 rst_n = 1'b0;
        #1;
        count_outputs("in reset, clock stopped");
        count_registers("in reset, clock stopped");

        // reset held through running clock edges
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        count_outputs("in reset, clock running");
        count_registers("in reset, clock running");

        // release in the low phase, then the detector and cnt come alive
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        early = 1'b0;
        cnt   = 1'b0;
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(posedge clk);
            #1;
            count_outputs($sformatf("cycle %0d after release", cycle));
            early = 1'($random(seed));
            if (cycle % 2 == 0)
                cnt = !cnt;
        end
        count_registers("after release");

        $display("reset_checked = %0d", checked);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
