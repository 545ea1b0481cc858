//------------------------------------------------------------------------------
// loop_logic.sv  ilcm_ctrl wrapper for d_cosim in the loop deck
//------------------------------------------------------------------------------

`timescale 1ps / 1ps

// d_cosim takes the port order below as is: the input vector is [clk early] and
// the output vector lists each bus MSB first.
module loop_logic #(
    parameter int BAND        = 8,
    parameter int DAC         = 512,
    parameter int FRAC        = 0,
    parameter int DTC         = 512,
    parameter int WCODE       = 1,
    parameter int LFSR        = 8'h53,
    parameter int DIV_RELEASE = 2,
    parameter int SLIP_CODES  = 770,
    parameter int SLIP_MARGIN = 77,
    parameter int TRACK_CYCLE = 0,
    parameter int ALIGN_EN    = 1,
    parameter int FTL_EN      = 1,
    parameter int SKIP_EN     = 1,
    parameter int SLIP_EN     = 1,
    parameter     TRACE       = "logic_trace.txt"
) (
    input  wire         clk,
    input  wire         early,
    output wire  [14:0] band,
    output wire  [9:0]  dac,
    output wire  [9:0]  dtc,
    output wire  [1:0]  wcode,
    output wire         inj_en,
    output wire         slip,
    output wire         div_rst,
    output wire         en
);

    localparam int FRAC_BITS = 6;

    // A bring-up start from the registers' codes. The loop runs last tens of
    // cycles, so the relock timer stays off, and cnt is tied low, which keeps
    // the watchdog quiet and lock low.
    localparam int CONTROL = (ALIGN_EN != 0) << 3 | (FTL_EN != 0) << 4 | (SKIP_EN != 0) << 5
                             | (SLIP_EN != 0) << 6 | 1 << 2;

    //--------------------------------------------------------------------------
    // Power-on reset
    //--------------------------------------------------------------------------

    // The #0 makes the fall an event that the reset flops see at time 0. The
    // release comes 1 ps later, and the synchroniser then holds ref rising
    // edges 0 and 1, so the first active edge is ref rising edge 2.
    logic rst_n;

    initial begin
        #0 rst_n = 1'b0;
        #1 rst_n = 1'b1;
    end

    //--------------------------------------------------------------------------
    // Control
    //--------------------------------------------------------------------------

    logic [15:0] read_data;
    logic        lock;
    logic        cal_fail;

    ilcm_ctrl #(
        .FRAC_BITS          (FRAC_BITS),
        .RESET_CONTROL      (CONTROL),
        .RESET_BAND         (BAND),
        .RESET_DAC          (DAC),
        .RESET_FRAC         (FRAC),
        .RESET_DTC          (DTC),
        .RESET_WCODE        (WCODE),
        .RESET_LFSR         (LFSR),
        .RESET_SLIP_CODES   (SLIP_CODES),
        .RESET_SLIP_MARGIN  (SLIP_MARGIN),
        .RESET_DIV_RELEASE  (DIV_RELEASE),
        .RESET_TRACK_CYCLE  (TRACK_CYCLE),
        .RESET_RELOCK_LIMIT (0)
    ) ctrl (
        .clk            (clk),
        .rst_n          (rst_n),
        .early          (early),
        .cnt            (1'b0),
        .reg_write      (1'b0),
        .reg_address    (5'd0),
        .reg_write_data (16'd0),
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
    // Trace of every ref rising edge
    //--------------------------------------------------------------------------

    integer trace_fd;
    integer edge_count  = 0;
    integer cycle_count = -1;
    logic   early_seen;
    logic   held;
    logic   pulse_skipped;
    string  kind;

    initial begin
        trace_fd = $fopen(TRACE, "w");
        $fdisplay(trace_fd, "time_ps edge cycle early kind dtc_code dac frac pulse_skipped next_skipped slip div_rst");
        $fflush(trace_fd);
    end

    // Values at the edge are taken before the registers move, and the codes
    // are written 1 ps later, once they have.
    always @(posedge clk) begin
        early_seen    = early;
        held          = ctrl.hold;
        pulse_skipped = !ctrl.inj_en;
        if (held)
            kind = "hold";
        else if (!ctrl.decide)
            kind = "blank";
        else if (ctrl.slip_en && (ctrl.near_low || ctrl.near_high))
            kind = "slip";
        else if (ctrl.ftl_decision)
            kind = ctrl.ftl_en ? "ftl" : "off";
        else
            kind = ctrl.align_en ? "align" : "off";
        if (!held)
            cycle_count = cycle_count + 1;

        #1;
        $fdisplay(trace_fd, "%0d %0d %0d %0d %0s %0d %0d %0d %0d %0d %0d %0d",
                  $time - 1, edge_count, held ? -1 : cycle_count, early_seen, kind,
                  ctrl.dtc_code, ctrl.acc[FRAC_BITS +: 10], ctrl.acc[FRAC_BITS-1:0],
                  pulse_skipped, !ctrl.inj_en, slip, div_rst);
        $fflush(trace_fd);
        edge_count = edge_count + 1;
    end

endmodule
