// ---------------------------------------------------------------------------
// havel_capture_reset_tb.sv  Unknown outputs after reset release
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module havel_capture_reset_tb;

    localparam int WATCH_CYCLES = 10;

    // Two copies of the block run side by side. The first is released with
    // its inputs at 0 and then at 1, the second in the other order, because
    // a synchroniser left without reset shows X only on a release at 1
    // that comes first.
    logic       clk = 1'b0;
    logic [1:0] rst_n;
    logic [1:0] flag;
    logic [1:0] clear;
    logic [2:0] up [2];
    logic [2:0] dn [2];
    logic [1:0] sticky;
    logic [7:0] count [2];
    logic [2:0] level_up [2];
    logic [2:0] level_dn [2];

    for (genvar i = 0; i < 2; i++) begin : copy
        havel_capture dut (
            .clk      (clk),
            .rst_n    (rst_n[i]),
            .flag     (flag[i]),
            .clear    (clear[i]),
            .up       (up[i]),
            .dn       (dn[i]),
            .sticky   (sticky[i]),
            .count    (count[i]),
            .level_up (level_up[i]),
            .level_dn (level_dn[i])
        );
    end

    always #10 clk = ~clk;

    int unknown_outputs = 0;

    task automatic sample_outputs(int copy_index);
        logic [14:0] outputs;

        outputs = {sticky[copy_index], count[copy_index],
                   level_up[copy_index], level_dn[copy_index]};
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                unknown_outputs++;
    endtask

    // Inputs are unknown only while reset is asserted. They take their
    // level 3 ns before the release, which falls 7 ns after a rising edge.
    task automatic reset_and_release(int copy_index, logic level);
        rst_n[copy_index] = 1'b0;
        flag[copy_index]  = 1'bx;
        clear[copy_index] = 1'bx;
        up[copy_index]    = 3'bxxx;
        dn[copy_index]    = 3'bxxx;
        repeat (5) @(posedge clk);
        #4;
        flag[copy_index]  = level;
        clear[copy_index] = level;
        up[copy_index]    = {3{level}};
        dn[copy_index]    = {3{level}};
        #3;
        rst_n[copy_index] = 1'b1;
        sample_outputs(copy_index);
        repeat (WATCH_CYCLES) begin
            @(negedge clk);
            sample_outputs(copy_index);
        end
    endtask

    task automatic two_resets(int copy_index, logic first_level);
        reset_and_release(copy_index, first_level);

        // one flag and code pulse between the two resets
        @(posedge clk);
        #5;
        clear[copy_index] = 1'b0;
        flag[copy_index]  = 1'b0;
        up[copy_index]    = 3'b000;
        dn[copy_index]    = 3'b000;
        repeat (3) @(posedge clk);
        #5;
        flag[copy_index] = 1'b1;
        up[copy_index]   = 3'b111;
        dn[copy_index]   = 3'b111;
        repeat (3) @(posedge clk);
        #5;
        flag[copy_index] = 1'b0;
        up[copy_index]   = 3'b000;
        dn[copy_index]   = 3'b000;
        repeat (4) @(posedge clk);

        #5 reset_and_release(copy_index, !first_level);
    endtask

    initial begin
        fork
            two_resets(0, 1'b0);
            two_resets(1, 1'b1);
        join
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
