//------------------------------------------------------------------------------
// ilcm_regs.sv  Register block of the ilcm control
//------------------------------------------------------------------------------

`timescale 1ps / 1ps

module ilcm_regs #(
    parameter int FRAC_BITS           = 6,
    parameter int RESET_CONTROL       = 'h0078,
    parameter int RESET_BAND          = 8,
    parameter int RESET_DAC           = 512,
    parameter int RESET_FRAC          = 0,
    parameter int RESET_DTC           = 512,
    parameter int RESET_WCODE         = 0,
    parameter int RESET_LFSR          = 'h53,
    parameter int RESET_SLIP_CODES    = 770,
    parameter int RESET_SLIP_MARGIN   = 77,
    parameter int RESET_DIV_RELEASE   = 2,
    parameter int RESET_TRACK_CYCLE   = 0,
    parameter int RESET_RELOCK_LIMIT  = 16
) (
    input  logic                 clk,
    input  logic                 rst_n,

    // port
    input  logic                 write,
    input  logic [4:0]           address,
    input  logic [15:0]          write_data,
    output logic [15:0]          read_data,

    // controls
    output logic                 restart,
    output logic                 standby,
    output logic                 bringup,
    output logic                 align_en,
    output logic                 ftl_en,
    output logic                 skip_en,
    output logic                 slip_en,

    // presets
    output logic [3:0]           band_preset,
    output logic [9:0]           dac_preset,
    output logic [FRAC_BITS-1:0] frac_preset,
    output logic [9:0]           dtc_preset,
    output logic [1:0]           wcode,
    output logic [7:0]           lfsr_preset,
    output logic [9:0]           slip_codes,
    output logic [9:0]           slip_margin,
    output logic [7:0]           div_release,
    output logic [7:0]           track_cycle,
    output logic [7:0]           relock_limit,

    // status and live codes
    input  logic                 lock,
    input  logic                 cal_fail,
    input  logic                 ref_lost,
    input  logic [3:0]           state,
    input  logic                 lost_event,
    input  logic                 recal_event,
    input  logic [3:0]           band_live,
    input  logic [9:0]           dac_live,
    input  logic [FRAC_BITS-1:0] frac_live,
    input  logic [9:0]           dtc_live,
    input  logic [12:0]          count_live
);

    //--------------------------------------------------------------------------
    // Address map
    //--------------------------------------------------------------------------

    localparam logic [4:0] ADDRESS_CONTROL      = 5'd0;
    localparam logic [4:0] ADDRESS_STATUS       = 5'd1;
    localparam logic [4:0] ADDRESS_BAND         = 5'd2;
    localparam logic [4:0] ADDRESS_DAC          = 5'd3;
    localparam logic [4:0] ADDRESS_FRAC         = 5'd4;
    localparam logic [4:0] ADDRESS_DTC          = 5'd5;
    localparam logic [4:0] ADDRESS_WCODE        = 5'd6;
    localparam logic [4:0] ADDRESS_LFSR         = 5'd7;
    localparam logic [4:0] ADDRESS_SLIP_CODES   = 5'd8;
    localparam logic [4:0] ADDRESS_SLIP_MARGIN  = 5'd9;
    localparam logic [4:0] ADDRESS_DIV_RELEASE  = 5'd10;
    localparam logic [4:0] ADDRESS_TRACK_CYCLE  = 5'd11;
    localparam logic [4:0] ADDRESS_RELOCK_LIMIT = 5'd12;
    localparam logic [4:0] ADDRESS_BAND_LIVE    = 5'd16;
    localparam logic [4:0] ADDRESS_DAC_LIVE     = 5'd17;
    localparam logic [4:0] ADDRESS_FRAC_LIVE    = 5'd18;
    localparam logic [4:0] ADDRESS_DTC_LIVE     = 5'd19;
    localparam logic [4:0] ADDRESS_COUNT_LIVE   = 5'd20;

    //--------------------------------------------------------------------------
    // Writable registers
    //--------------------------------------------------------------------------

    logic [6:1]           control_q;
    logic                 restart_q;
    logic                 lost_q;
    logic                 recal_q;
    logic [3:0]           band_q;
    logic [9:0]           dac_q;
    logic [FRAC_BITS-1:0] frac_q;
    logic [9:0]           dtc_q;
    logic [1:0]           wcode_q;
    logic [7:0]           lfsr_q;
    logic [9:0]           slip_codes_q;
    logic [9:0]           slip_margin_q;
    logic [7:0]           div_release_q;
    logic [7:0]           track_cycle_q;
    logic [7:0]           relock_limit_q;

    logic write_status;

    assign write_status = write && address == ADDRESS_STATUS;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control_q      <= 6'(RESET_CONTROL >> 1);
            restart_q      <= 1'b0;
            band_q         <= 4'(RESET_BAND);
            dac_q          <= 10'(RESET_DAC);
            frac_q         <= FRAC_BITS'(RESET_FRAC);
            dtc_q          <= 10'(RESET_DTC);
            wcode_q        <= 2'(RESET_WCODE);
            lfsr_q         <= 8'(RESET_LFSR);
            slip_codes_q   <= 10'(RESET_SLIP_CODES);
            slip_margin_q  <= 10'(RESET_SLIP_MARGIN);
            div_release_q  <= 8'(RESET_DIV_RELEASE);
            track_cycle_q  <= 8'(RESET_TRACK_CYCLE);
            relock_limit_q <= 8'(RESET_RELOCK_LIMIT);
        end else begin
            restart_q <= write && address == ADDRESS_CONTROL && write_data[0];

            if (write) begin
                case (address)
                    ADDRESS_CONTROL:      control_q      <= write_data[6:1];
                    ADDRESS_BAND:         band_q         <= write_data[3:0];
                    ADDRESS_DAC:          dac_q          <= write_data[9:0];
                    ADDRESS_FRAC:         frac_q         <= write_data[FRAC_BITS-1:0];
                    ADDRESS_DTC:          dtc_q          <= write_data[9:0];
                    ADDRESS_WCODE:        wcode_q        <= write_data[1:0];
                    ADDRESS_LFSR:         lfsr_q         <= write_data[7:0];
                    ADDRESS_SLIP_CODES:   slip_codes_q   <= write_data[9:0];
                    ADDRESS_SLIP_MARGIN:  slip_margin_q  <= write_data[9:0];
                    ADDRESS_DIV_RELEASE:  div_release_q  <= write_data[7:0];
                    ADDRESS_TRACK_CYCLE:  track_cycle_q  <= write_data[7:0];
                    ADDRESS_RELOCK_LIMIT: relock_limit_q <= write_data[7:0];
                    default: begin
                    end
                endcase
            end
        end
    end

    //--------------------------------------------------------------------------
    // Sticky status, cleared by writing one
    //--------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lost_q  <= 1'b0;
            recal_q <= 1'b0;
        end else begin
            if (lost_event)
                lost_q <= 1'b1;
            else if (write_status && write_data[1])
                lost_q <= 1'b0;

            if (recal_event)
                recal_q <= 1'b1;
            else if (write_status && write_data[4])
                recal_q <= 1'b0;
        end
    end

    //--------------------------------------------------------------------------
    // Read port
    //--------------------------------------------------------------------------

    always_comb begin
        read_data = 16'd0;
        case (address)
            ADDRESS_CONTROL:      read_data[6:1] = control_q;
            ADDRESS_STATUS:       read_data      = {4'd0, state, 3'd0, recal_q, ref_lost, cal_fail, lost_q, lock};
            ADDRESS_BAND:         read_data[3:0] = band_q;
            ADDRESS_DAC:          read_data[9:0] = dac_q;
            ADDRESS_FRAC:         read_data[FRAC_BITS-1:0] = frac_q;
            ADDRESS_DTC:          read_data[9:0] = dtc_q;
            ADDRESS_WCODE:        read_data[1:0] = wcode_q;
            ADDRESS_LFSR:         read_data[7:0] = lfsr_q;
            ADDRESS_SLIP_CODES:   read_data[9:0] = slip_codes_q;
            ADDRESS_SLIP_MARGIN:  read_data[9:0] = slip_margin_q;
            ADDRESS_DIV_RELEASE:  read_data[7:0] = div_release_q;
            ADDRESS_TRACK_CYCLE:  read_data[7:0] = track_cycle_q;
            ADDRESS_RELOCK_LIMIT: read_data[7:0] = relock_limit_q;
            ADDRESS_BAND_LIVE:    read_data[3:0] = band_live;
            ADDRESS_DAC_LIVE:     read_data[9:0] = dac_live;
            ADDRESS_FRAC_LIVE:    read_data[FRAC_BITS-1:0] = frac_live;
            ADDRESS_DTC_LIVE:     read_data[9:0] = dtc_live;
            ADDRESS_COUNT_LIVE:   read_data[12:0] = count_live;
            default: begin
            end
        endcase
    end

    //--------------------------------------------------------------------------
    // Fields
    //--------------------------------------------------------------------------

    assign restart      = restart_q;
    assign standby      = control_q[1];
    assign bringup      = control_q[2];
    assign align_en     = control_q[3];
    assign ftl_en       = control_q[4];
    assign skip_en      = control_q[5];
    assign slip_en      = control_q[6];

    assign band_preset  = band_q;
    assign dac_preset   = dac_q;
    assign frac_preset  = frac_q;
    assign dtc_preset   = dtc_q;
    assign wcode        = wcode_q;
    assign lfsr_preset  = lfsr_q;
    assign slip_codes   = slip_codes_q;
    assign slip_margin  = slip_margin_q;
    assign div_release  = div_release_q;
    assign track_cycle  = track_cycle_q;
    assign relock_limit = relock_limit_q;

endmodule
