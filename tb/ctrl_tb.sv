//------------------------------------------------------------------------------
// ctrl_tb.sv  Self-checking testbench of ilcm_ctrl
//------------------------------------------------------------------------------

`timescale 1ps / 1ps

module ctrl_tb;

    localparam int  FRAC_BITS = 6;
    localparam time PERIOD    = 8000;

    //--------------------------------------------------------------------------
    // Device under test
    //--------------------------------------------------------------------------

    logic                 clk = 1'b0;
    logic                 rst_n = 1'b1;
    logic                 early = 1'b0;

    logic [3:0]           preset_band;
    logic [9:0]           preset_dac;
    logic [FRAC_BITS-1:0] preset_frac;
    logic [9:0]           preset_dtc;
    logic [1:0]           preset_wcode;
    logic [7:0]           preset_lfsr;
    logic [7:0]           preset_div_release;
    logic [9:0]           preset_slip_codes;
    logic [9:0]           preset_slip_margin;
    logic [7:0]           preset_track_cycle;
    logic                 align_en;
    logic                 ftl_en;
    logic                 skip_en;
    logic                 slip_en;

    logic                 cnt = 1'b0;
    logic                 reg_write = 1'b0;
    logic [4:0]           reg_address = 5'd0;
    logic [15:0]          reg_write_data = 16'd0;
    logic [15:0]          reg_read_data;

    logic [14:0]          band;
    logic [9:0]           dac;
    logic [9:0]           dtc;
    logic [1:0]           wcode;
    logic                 inj_en;
    logic                 slip;
    logic                 div_rst;
    logic                 en;
    logic                 lock;
    logic                 cal_fail;

    ilcm_ctrl #(.FRAC_BITS(FRAC_BITS)) dut (
        .clk            (clk),
        .rst_n          (rst_n),
        .early          (early),
        .cnt            (cnt),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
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

    always #(PERIOD / 2) clk = !clk;

    //--------------------------------------------------------------------------
    // Scoring
    //--------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // The DTC pins may move only on a falling edge of ref
    time last_fall = 0;
    int  dtc_off_edge = 0;

    always @(negedge clk)
        last_fall = $time;

    always @(dtc)
        if ($time > 0 && rst_n && $time != last_fall)
            dtc_off_edge++;

    //--------------------------------------------------------------------------
    // Helpers
    //--------------------------------------------------------------------------

    function automatic logic [7:0] lfsr_step(input logic [7:0] state);
        return {state[6:0], state[7] ^ state[5] ^ state[4] ^ state[3]};
    endfunction

    // Skipped cycle of window w for a given seed
    function automatic int skip_cycle(input logic [7:0] seed, input int w);
        logic [7:0] state = seed;
        for (int i = 0; i < w; i++)
            state = lfsr_step(state);
        return 16 * w + state[3:0];
    endfunction

    function automatic bit is_skip(input logic [7:0] seed, input int c);
        return c >= 0 && c == skip_cycle(seed, c / 16);
    endfunction

    // Icarus 13 can return 1 from $isunknown on a concatenation of nets whose
    // bits are all known, so the reduction XOR is used instead
    function automatic bit outputs_known();
        logic [42:0] all = {band, dac, dtc, wcode, inj_en, slip, div_rst, en, lock, cal_fail};
        return (^all) !== 1'bx;
    endfunction

    task automatic defaults();
        preset_band        = 4'd8;
        preset_dac         = 10'd512;
        preset_frac        = '0;
        preset_dtc         = 10'd512;
        preset_wcode       = 2'd1;
        preset_lfsr        = 8'h53;
        preset_div_release = 8'd2;
        preset_slip_codes  = 10'd770;
        preset_slip_margin = 10'd77;
        preset_track_cycle = 8'd0;
        align_en           = 1'b1;
        ftl_en             = 1'b1;
        skip_en            = 1'b1;
        slip_en            = 1'b0;
    endtask

    // One write, taken on the next rising edge
    task automatic write_register(input int address, input int data);
        @(negedge clk);
        reg_write      = 1'b1;
        reg_address    = 5'(address);
        reg_write_data = 16'(data);
        @(posedge clk);
        #1;
        reg_write = 1'b0;
    endtask

    function automatic int control_word(input bit restart);
        return int'(restart) | 1 << 2 | int'(align_en) << 3 | int'(ftl_en) << 4 | int'(skip_en) << 5
               | int'(slip_en) << 6;
    endfunction

    // Reset in the middle of a high phase, the presets written, and a
    // bring-up restart. On return the next rising edge is active edge 0.
    task automatic reset_dut();
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        check(outputs_known(), "no unknown output in reset");
        check(dac == 10'd512 && dtc == 10'd512 && wcode == 2'd0, "codes at their reset values in reset");
        check(band == 15'h00ff, "band thermometer in reset");
        check(div_rst && !slip && !en && !inj_en && !lock && !cal_fail,
              "div_rst high and everything else low in reset");
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check(outputs_known(), "no unknown output after release");

        write_register(2, preset_band);
        write_register(3, preset_dac);
        write_register(4, preset_frac);
        write_register(5, preset_dtc);
        write_register(6, preset_wcode);
        write_register(7, preset_lfsr);
        write_register(8, preset_slip_codes);
        write_register(9, preset_slip_margin);
        write_register(10, preset_div_release);
        write_register(11, preset_track_cycle);
        write_register(12, 0);
        write_register(0, control_word(1'b0));
        write_register(0, control_word(1'b1));
        @(posedge clk);
        #1;
        check(outputs_known(), "no unknown output after the bring-up start");
        check(dac == preset_dac && wcode == preset_wcode && band == 15'((1 << preset_band) - 1),
              "codes follow their registers at the bring-up start");
        check(div_rst && !slip && en, "div_rst high, slip low, en high at the bring-up start");
        @(negedge clk);
        #1;
        check(dtc == preset_dtc, "DTC pins take the register's code");
    endtask

    //--------------------------------------------------------------------------
    // Tests
    //--------------------------------------------------------------------------

    // Skip slots, decision routing and signs with a random early
    task automatic test_loops();
        int   seed_early = 7;
        int   skips      = 0;
        int   ftl_steps  = 0;
        logic [9:0] code_before;
        logic [FRAC_BITS+9:0] acc_before;
        bit   skipped;

        defaults();
        reset_dut();
        for (int c = 0; c < 100; c++) begin
            early = $random(seed_early);
            @(posedge clk);
            skipped    = !inj_en;
            code_before = dut.dtc_code;
            acc_before = dut.acc;
            #1;
            check(skipped == is_skip(preset_lfsr, c),
                  $sformatf("pulse of cycle %0d skipped exactly when the LFSR picks it", c));
            if (skipped)
                skips++;
            if (is_skip(preset_lfsr, c - 1)) begin
                ftl_steps++;
                check(dut.dtc_code == code_before, $sformatf("FTL decision %0d leaves the DTC", c));
                check(dut.acc == (early ? acc_before - 1 : acc_before + 1),
                      $sformatf("FTL decision %0d: early lowers the accumulator", c));
            end else begin
                check(dut.acc == acc_before, $sformatf("align decision %0d leaves the FTL", c));
                check(dut.dtc_code == (early ? code_before - 1 : code_before + 1),
                      $sformatf("align decision %0d: early lowers the DTC code", c));
            end
            @(negedge clk);
            #1;
            check(dtc == dut.dtc_code, $sformatf("DTC pins take the code on the falling edge %0d", c));
        end
        check(skips == 6 && ftl_steps == 6,
              $sformatf("six skips and FTL decisions in 100 cycles, saw %0d and %0d", skips, ftl_steps));
    endtask

    // Nothing skips or moves before the tracking cycle
    task automatic test_track_start();
        int   seed_early = 11;
        int   start      = 20;
        bit   skipped;
        logic [9:0] code_before;
        logic [FRAC_BITS+9:0] acc_before;

        defaults();
        preset_lfsr        = 8'h35;
        preset_track_cycle = 8'(start);
        reset_dut();
        for (int c = 0; c < 48; c++) begin
            early = $random(seed_early);
            @(posedge clk);
            skipped     = !inj_en;
            code_before = dut.dtc_code;
            acc_before  = dut.acc;
            #1;
            check(skipped == (c >= start && is_skip(preset_lfsr, c)),
                  $sformatf("track start %0d: pulse of cycle %0d skipped only when tracking", start, c));
            if (c < start)
                check(dut.dtc_code == code_before && dut.acc == acc_before,
                      $sformatf("no decision used before tracking, cycle %0d", c));
            else if (!is_skip(preset_lfsr, c - 1))
                check(dut.dtc_code == (early ? code_before - 1 : code_before + 1),
                      $sformatf("align decisions run once tracking, cycle %0d", c));
        end
    endtask

    // inj_en is low for exactly one cycle before the skipped pulse
    task automatic test_skip_window();
        time fall_at = 0;
        time rise_at = 0;
        int  s;

        defaults();
        preset_lfsr = 8'h35;
        reset_dut();
        s = skip_cycle(preset_lfsr, 0);
        repeat (s) @(posedge clk);
        #1;
        check(!inj_en, "inj_en low after edge s-1");
        fall_at = $time - 1;
        @(inj_en);
        rise_at = $time;
        check(rise_at - fall_at == PERIOD, "inj_en low for one ref cycle");
        check(skip_cycle(preset_lfsr, 0) == 5, "window 0 slot is the seed's low nibble");
    endtask

    // Enables gate their own loop only
    task automatic test_enables();
        logic [9:0] code_start;
        logic [FRAC_BITS+9:0] acc_start;

        defaults();
        align_en = 1'b0;
        skip_en  = 1'b0;
        reset_dut();
        early = 1'b1;
        repeat (40) @(posedge clk);
        #1;
        check(dut.dtc_code == preset_dtc, "align_en low holds the DTC");
        check(inj_en, "skip_en low keeps every pulse");
        check(dut.acc == {preset_dac, preset_frac}, "no skip, no FTL decision");

        defaults();
        ftl_en = 1'b0;
        reset_dut();
        early = 1'b1;
        repeat (40) @(posedge clk);
        #1;
        check(dut.acc == {preset_dac, preset_frac}, "ftl_en low holds the accumulator");
        check(dut.dtc_code == preset_dtc - 38, "align runs with ftl_en low");
    endtask

    // An FTL code at a DAC end recalibrates
    task automatic test_dac_end();
        bit reached;

        defaults();
        preset_dac  = 10'd1022;
        preset_frac = '1;
        align_en    = 1'b0;
        reset_dut();
        early   = 1'b0;
        reached = 1'b0;
        repeat (40) begin
            @(posedge clk);
            #1;
            reached |= dac == 10'd1023;
        end
        check(reached, "the FTL reaches code 1023");
        check(dut.state_q == 4'd1 && dac == preset_dac, "code 1023 enters BAND at the dac register");
        check(dut.registers.recal_q && !dut.registers.lost_q, "recalibrated bit set, lost bit clear without lock");

        defaults();
        preset_dac = 10'd1;
        align_en   = 1'b0;
        reset_dut();
        early   = 1'b1;
        reached = 1'b0;
        repeat (40) begin
            @(posedge clk);
            #1;
            reached |= dac == 10'd0;
        end
        check(reached, "the FTL reaches code 0");
        check(dut.state_q == 4'd1, "code 0 enters BAND");

        defaults();
        preset_dac = 10'd1023;
        ftl_en     = 1'b0;
        reset_dut();
        early = 1'b0;
        repeat (40) @(posedge clk);
        #1;
        check(dut.state_q == 4'd5 && dac == 10'd1023, "a preset code at the end stays in TRACK with ftl_en low");
    endtask

    // div_rst falls on the falling edge after active edge P
    task automatic test_div_release();
        time edge_p;

        defaults();
        preset_div_release = 8'd5;
        reset_dut();
        repeat (6) @(posedge clk);
        edge_p = $time;
        check(div_rst, "div_rst still high at edge P");
        @(div_rst);
        check($time == edge_p, "div_rst falls on edge P");
    endtask

    // One slip and a code jump up at the low end
    task automatic test_slip_low();
        int highs = 0;

        defaults();
        skip_en    = 1'b0;
        slip_en    = 1'b1;
        preset_dtc = 10'd80;
        reset_dut();
        early = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check(slip && dut.dtc_code == 10'd847, "low end: slip and a jump of slip_codes");
        @(posedge clk);
        #1;
        check(!slip, "slip lasts one ref cycle");
        @(posedge clk);
        #1;
        check(dut.dtc_code == 10'd847, "decisions ignored while the slip settles");
        @(posedge clk);
        #1;
        check(dut.dtc_code == 10'd846, "decisions resume on the third edge");
        repeat (20) begin
            @(posedge clk);
            #1;
            highs += slip;
        end
        check(highs == 0, "no further slip");
    endtask

    // Fifteen slips and a code jump down at the high end
    task automatic test_slip_high();
        int rises = 0;
        bit last  = 0;

        defaults();
        skip_en    = 1'b0;
        slip_en    = 1'b1;
        preset_dtc = 10'd944;
        reset_dut();
        early = 1'b0;
        for (int c = 0; c < 34; c++) begin
            @(posedge clk);
            #1;
            if (slip && !last)
                rises++;
            last = slip;
            if (c >= 2 && c < 30)
                check(dut.dtc_code == 10'd946, $sformatf("code frozen during the slips, cycle %0d", c));
        end
        check(rises == 15, $sformatf("high end: 15 slips, saw %0d", rises));
        check(dut.dtc_code == 10'd177, "jump down by slip_codes, then decisions resume");
    endtask

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------

    initial begin
        defaults();
        test_loops();
        test_track_start();
        test_skip_window();
        test_enables();
        test_dac_end();
        test_div_release();
        test_slip_low();
        test_slip_high();
        check(dtc_off_edge == 0, $sformatf("DTC pins moved off a falling edge %0d times", dtc_off_edge));
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
