//------------------------------------------------------------------------------
// ilcm_watchdog.sv  Reference-loss watchdog clocked by cnt
//------------------------------------------------------------------------------

`timescale 1ps / 1ps

module ilcm_watchdog #(
    parameter int SILENT_CYCLES = 4,
    parameter int ALIVE_CYCLES  = 4
) (
    input  logic clk,
    input  logic cnt,
    input  logic rst_n,
    output logic ref_lost
);

    //--------------------------------------------------------------------------
    // Reference edge counter
    //--------------------------------------------------------------------------

    // A Gray count of ref edges crosses into the cnt domain one bit at a time.
    // Four bits keep it from aliasing: about four ref edges pass in one cnt
    // period, and the count would have to wrap exactly to look unchanged.
    logic [3:0] ref_count_q;
    logic [3:0] ref_gray;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            ref_count_q <= 4'd0;
        else
            ref_count_q <= ref_count_q + 4'd1;

    assign ref_gray = ref_count_q ^ (ref_count_q >> 1);

    //--------------------------------------------------------------------------
    // cnt domain
    //--------------------------------------------------------------------------

    logic [3:0] gray_meta_q;
    logic [3:0] gray_sync_q;
    logic [3:0] gray_last_q;
    logic [2:0] silent_q;
    logic [2:0] alive_q;
    logic       ref_lost_q;
    logic       ref_seen;

    assign ref_seen = gray_sync_q != gray_last_q;

    always_ff @(posedge cnt or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta_q <= 4'd0;
            gray_sync_q <= 4'd0;
            gray_last_q <= 4'd0;
            silent_q    <= 3'd0;
            alive_q     <= 3'd0;
            ref_lost_q  <= 1'b0;
        end else begin
            gray_meta_q <= ref_gray;
            gray_sync_q <= gray_meta_q;
            gray_last_q <= gray_sync_q;

            if (ref_seen) begin
                silent_q <= 3'd0;
                if (ref_lost_q) begin
                    alive_q <= alive_q + 3'd1;
                    if (alive_q == 3'(ALIVE_CYCLES - 1))
                        ref_lost_q <= 1'b0;
                end
            end else begin
                alive_q <= 3'd0;
                if (silent_q != 3'(SILENT_CYCLES))
                    silent_q <= silent_q + 3'd1;
                if (silent_q == 3'(SILENT_CYCLES - 1))
                    ref_lost_q <= 1'b1;
            end
        end
    end

    assign ref_lost = ref_lost_q;

endmodule
