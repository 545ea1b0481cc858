//------------------------------------------------------------------------------
// ilcm_ctrl.sv  Align loop, FTL, skip and slip control
//------------------------------------------------------------------------------

`timescale 1ps / 1ps

module ilcm_ctrl #(
    parameter int FRAC_BITS = 6
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 early,

    input  logic [3:0]           preset_band,
    input  logic [9:0]           preset_dac,
    input  logic [FRAC_BITS-1:0] preset_frac,
    input  logic [9:0]           preset_dtc,
    input  logic [1:0]           preset_wcode,
    input  logic [7:0]           preset_lfsr,
    input  logic [7:0]           preset_div_release,
    input  logic [9:0]           preset_slip_codes,
    input  logic [9:0]           preset_slip_margin,
    input  logic [7:0]           preset_track_cycle,

    input  logic                 align_en,
    input  logic                 ftl_en,
    input  logic                 skip_en,
    input  logic                 slip_en,

    output logic [14:0]          band,
    output logic [9:0]           dac,
    output logic [9:0]           dtc,
    output logic [1:0]           wcode,
    output logic                 inj_en,
    output logic                 slip,
    output logic                 div_rst,
    output logic                 en
);

    localparam int ACC_BITS  = 10 + FRAC_BITS;
    localparam int DTC_MAX   = 1023;
    localparam int SLIPS_UP  = 15;

    // The swallow reaches div within one ref cycle of the slip edge. One more
    // cycle of decisions is dropped in case tspc16 acts a cycle late.
    localparam int SLIP_SETTLE = 2;

    //--------------------------------------------------------------------------
    // Reset synchroniser
    //--------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       hold;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign hold = !reset_sync[1];

    //--------------------------------------------------------------------------
    // Skip slot selection
    //--------------------------------------------------------------------------

    // Registers below describe the cycle that follows the current ref edge, so
    // inj_en is low for exactly the cycle before a skipped pulse.
    logic [3:0]  index;
    logic [7:0]  lfsr;
    logic [2:0]  skip_pipe;
    logic        inj_en_q;

    logic        track;
    logic        track_next;

    logic [3:0]  index_next;
    logic [7:0]  lfsr_next;
    logic [7:0]  lfsr_seed;
    logic        skip_next;
    logic        skip_first;

    function automatic logic [7:0] lfsr_step(input logic [7:0] state);
        // x^8 + x^6 + x^5 + x^4 + 1, period 255
        return {state[6:0], state[7] ^ state[5] ^ state[4] ^ state[3]};
    endfunction

    // An all-zero seed would lock the LFSR, so it is replaced by 1
    assign lfsr_seed  = (preset_lfsr == 8'd0) ? 8'd1 : preset_lfsr;
    assign skip_first = skip_en && (preset_track_cycle == 8'd0) && (lfsr_seed[3:0] == 4'd0);

    assign index_next = index + 4'd1;
    assign lfsr_next  = (index == 4'd15) ? lfsr_step(lfsr) : lfsr;
    assign skip_next  = skip_en && track_next && (index_next == lfsr_next[3:0]);

    always_ff @(posedge clk) begin
        if (hold) begin
            index     <= 4'd0;
            lfsr      <= lfsr_seed;
            inj_en_q  <= !skip_first;
            skip_pipe <= {2'b00, skip_first};
        end else begin
            index     <= index_next;
            lfsr      <= lfsr_next;
            inj_en_q  <= !skip_next;
            skip_pipe <= {skip_pipe[1:0], skip_next};
        end
    end

    //--------------------------------------------------------------------------
    // Decision routing
    //--------------------------------------------------------------------------

    logic [3:0] slips_left;
    logic [1:0] blank;
    logic       slip_q;
    logic       decide;
    logic       ftl_decision;
    logic       align_decision;

    // The decision taken two edges after a skipped pulse carries the drift
    assign ftl_decision   = skip_pipe[2];
    assign decide         = !hold && track && (slips_left == 4'd0) && (blank == 2'd0);
    assign align_decision = decide && align_en && !ftl_decision;

    //--------------------------------------------------------------------------
    // FTL accumulator
    //--------------------------------------------------------------------------

    logic [ACC_BITS-1:0] acc;

    always_ff @(posedge clk) begin
        if (hold)
            acc <= {preset_dac, preset_frac};
        else if (decide && ftl_en && ftl_decision) begin
            if (early && acc != '0)
                acc <= acc - 1'b1;
            else if (!early && acc != '1)
                acc <= acc + 1'b1;
        end
    end

    //--------------------------------------------------------------------------
    // DTC code and slip
    //--------------------------------------------------------------------------

    logic [9:0]  dtc_code;
    logic [10:0] code_up;
    logic [10:0] code_down;
    logic        near_low;
    logic        near_high;

    assign code_up   = {1'b0, dtc_code} + {1'b0, preset_slip_codes};
    assign code_down = {1'b0, dtc_code} - {1'b0, preset_slip_codes};
    assign near_low  = dtc_code <= preset_slip_margin;
    assign near_high = {1'b0, dtc_code} + {1'b0, preset_slip_margin} >= 11'(DTC_MAX);

    // Low end takes one slip, div moving 500 ps later. High end takes fifteen,
    // which move div 500 ps earlier modulo the ref period.
    logic slip_trigger_low;
    logic slip_trigger_high;
    logic slip_last_high;

    assign slip_trigger_low  = decide && slip_en && near_low;
    assign slip_trigger_high = decide && slip_en && near_high && !near_low;
    assign slip_last_high    = (slips_left == 4'd1) && !slip_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slips_left <= 4'd0;
            blank      <= 2'd0;
            slip_q     <= 1'b0;
        end else begin
            slip_q <= 1'b0;
            if (blank != 2'd0)
                blank <= blank - 2'd1;

            // pulse train, one ref cycle high and one low
            if (slips_left != 4'd0) begin
                if (!slip_q) begin
                    slip_q     <= 1'b1;
                    slips_left <= slips_left - 4'd1;
                    if (slips_left == 4'd1)
                        blank <= 2'(SLIP_SETTLE);
                end
            end else if (slip_trigger_low) begin
                slip_q <= 1'b1;
                blank  <= 2'(SLIP_SETTLE);
            end else if (slip_trigger_high) begin
                slip_q     <= 1'b1;
                slips_left <= 4'(SLIPS_UP - 1);
            end
        end
    end

    always_ff @(posedge clk) begin
        if (hold)
            dtc_code <= preset_dtc;
        else if (slip_trigger_low)
            dtc_code <= code_up[10] ? 10'(DTC_MAX) : code_up[9:0];
        else if (slip_last_high)
            dtc_code <= code_down[10] ? 10'd0 : code_down[9:0];
        else if (align_decision && !slip_trigger_high) begin
            if (early && dtc_code != 10'd0)
                dtc_code <= dtc_code - 10'd1;
            else if (!early && dtc_code != 10'(DTC_MAX))
                dtc_code <= dtc_code + 10'd1;
        end
    end

    // The DTC must not change while the rising edge is still inside it
    logic [9:0] dtc_q;

    always_ff @(negedge clk)
        dtc_q <= dtc_code;

    //--------------------------------------------------------------------------
    // Divider reset release
    //--------------------------------------------------------------------------

    logic [7:0] cycle;
    logic       div_rst_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            cycle <= 8'd0;
        else if (!hold && cycle != 8'hff)
            cycle <= cycle + 8'd1;

    // Decisions and skips start at a preset cycle, once div runs and the DTC
    // has met its edge; the sequencer's TRACK state will set this later.
    assign track      = !hold && (cycle >= preset_track_cycle);
    assign track_next = {1'b0, cycle} + 9'd1 >= {1'b0, preset_track_cycle};

    // tspc16 launches div's first rising edge on the first 2 GHz edge after
    // release, so releasing on ref's rising edge puts div just after it.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            div_rst_q <= 1'b1;
        else if (!hold && cycle == preset_div_release)
            div_rst_q <= 1'b0;

    //--------------------------------------------------------------------------
    // Band and width registers
    //--------------------------------------------------------------------------

    logic [3:0] band_index;
    logic [1:0] wcode_q;

    always_ff @(posedge clk) begin
        if (hold) begin
            band_index <= preset_band;
            wcode_q    <= preset_wcode;
        end
    end

    function automatic logic [14:0] thermometer(input logic [3:0] count);
        for (int i = 0; i < 15; i++)
            thermometer[i] = (i < count);
    endfunction

    //--------------------------------------------------------------------------
    // Outputs
    //--------------------------------------------------------------------------

    // Code registers carry no reset. The presets drive the outputs straight
    // through while the synchroniser holds, and the registers load them on the
    // two edges before release, so no output is ever unknown.
    assign band    = thermometer(hold ? preset_band : band_index);
    assign dac     = hold ? preset_dac   : acc[ACC_BITS-1 -: 10];
    assign dtc     = hold ? preset_dtc   : dtc_q;
    assign wcode   = hold ? preset_wcode : wcode_q;
    assign inj_en  = hold ? !skip_first  : inj_en_q;
    assign slip    = slip_q;
    assign div_rst = div_rst_q;
    assign en      = 1'b1;

endmodule
