// ---------------------------------------------------------------------------
// havel_capture.sv  Flag and level-code capture for the firmware
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module havel_capture (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       flag,
    input  logic       clear,
    input  logic [2:0] up,
    input  logic [2:0] dn,
    output logic       sticky,
    output logic [7:0] count,
    output logic [2:0] level_up,
    output logic [2:0] level_dn
);

    // merge window, in cycles after an event
    localparam int MERGE_CYCLES = 3;
    localparam int WINDOW_BITS  = $clog2(MERGE_CYCLES + 1);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] flag_sync;
    logic       flag_last;
    logic       rise;
    logic [5:0] code;
    logic [5:0] code_meta;
    logic [5:0] code_sync;
    logic [5:0] code_last;
    logic [5:0] code_rise;
    logic [5:0] level;
    logic [6:0] rises;
    logic [6:0] risen;
    logic [WINDOW_BITS-1:0] window;
    logic                   window_open;
    logic                   event_rise;

    // Reset release synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Flag synchroniser and rise detector
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            flag_sync <= 2'b00;
            flag_last <= 1'b0;
        end else begin
            flag_sync <= {flag_sync[0], flag};
            flag_last <= flag_sync[1];
        end
    end

    assign rise = flag_sync[1] && !flag_last;

    // Code synchronisers and rise detectors, one per bit as for the flag
    assign code = {dn, up};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code_meta <= '0;
            code_sync <= '0;
            code_last <= '0;
        end else begin
            code_meta <= code;
            code_sync <= code_meta;
            code_last <= code_sync;
        end
    end

    assign code_rise = code_sync & ~code_last;

    // Event merge
    // The first rise of the flag or of any code bit opens a window of
    // MERGE_CYCLES cycles, in which the rises of the other inputs belong to
    // the same disturbance. An input that rises a second time has cleared and
    // set again, so it starts a new event even inside the window.
    assign rises       = {code_rise, rise};
    assign window_open = window != '0;
    assign event_rise  = (rises != '0) && (!window_open || (rises & risen) != '0);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            window <= '0;
            risen  <= '0;
        end else if (event_rise) begin
            window <= WINDOW_BITS'(MERGE_CYCLES);
            risen  <= rises;
        end else if (window_open) begin
            window <= window - 1'b1;
            risen  <= risen | rises;
        end
    end

    // Sticky bit and saturating count
    // An event in the clear cycle is kept, so that no disturbance is lost to
    // a firmware write.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sticky <= 1'b0;
            count  <= 8'd0;
        end else if (clear) begin
            sticky <= event_rise;
            count  <= {7'd0, event_rise};
        end else if (event_rise) begin
            sticky <= 1'b1;
            if (count != 8'hff)
                count <= count + 8'd1;
        end
    end

    // Level register
    // Bits are set by rises only, never by a code bit that is still high, so
    // that a clear written during a long code pulse stays cleared.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            level <= '0;
        else if (clear)
            level <= code_rise;
        else
            level <= level | code_rise;
    end

    assign level_up = level[2:0];
    assign level_dn = level[5:3];

endmodule
