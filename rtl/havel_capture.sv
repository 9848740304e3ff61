// ---------------------------------------------------------------------------
// havel_capture.sv  Flag capture into sticky bit and counter
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module havel_capture (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       flag,
    input  logic       clear,
    output logic       sticky,
    output logic [7:0] count
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] flag_sync;
    logic       flag_last;
    logic       rise;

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

endmodule
