// Reset test of the lock detector with both clocks running.
`timescale 1ps/1fs

module lock_detector_reset_tb;

    logic ref_clk = 1'b0;
    logic rx_clk  = 1'b0;
    logic rst_n   = 1'b1;
    logic lock;

    lock_detector dut (
        .ref_clk(ref_clk), .rx_clk(rx_clk), .rst_n(rst_n), .lock(lock)
    );

    // CLOCKS
    // rx_clk runs 1.5 % fast and out of phase with ref_clk
    always #500 ref_clk = ~ref_clk;

    initial begin
        #137;
        forever #492.6 rx_clk = ~rx_clk;
    end

    // CHECKS
    int unknown_outputs = 0;

    task automatic check_outputs(string when);
        if ($isunknown(lock)) begin
            unknown_outputs++;
            $display("FAILED at %0.1f ns: lock is %b %s", $realtime / 1000.0, lock, when);
        end
    endtask

    // SEQUENCE
    initial begin
        #10000;
        rst_n = 1'b0;
        #2000;
        check_outputs("2 ns into reset");
        #18000;
        check_outputs("at the end of reset");
        rst_n = 1'b1;

        #3000;
        check_outputs("3 ns after release");
        #50000;
        check_outputs("53 ns after release");
        #800000;
        check_outputs("after three windows");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
