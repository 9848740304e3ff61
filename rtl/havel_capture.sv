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

    // Sticky bit and saturating count
    // A rise in the clear cycle is kept, so that no flag is lost to a
    // firmware write.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sticky <= 1'b0;
            count  <= 8'd0;
        end else if (clear) begin
            sticky <= rise;
            count  <= {7'd0, rise};
        end else if (rise) begin
            sticky <= 1'b1;
            if (count != 8'hff)
                count <= count + 8'd1;
        end
    end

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
