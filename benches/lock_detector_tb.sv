// Self-checking testbench of the lock detector behind the receiver model.
`timescale 1ps/1fs

module lock_detector_tb;

    localparam real PEAK          = 40.0e-6;
    localparam int  WINDOW        = 256;   // ref_clk cycles
    localparam int  SETTLE_CYCLES = 200;   // model relock after a change of input
    localparam int  CHECK_WINDOWS = 3;
    localparam int  RUN_LIMIT_NS  = 40000;

    // Input frequencies with a whole number of divided edges in each window (N / 64 GHz)
    localparam real EDGES_62 = 62.0 / 64.0 * 1.0e9;
    localparam real EDGES_63 = 63.0 / 64.0 * 1.0e9;
    localparam real EDGES_64 = 1.0e9;
    localparam real EDGES_65 = 65.0 / 64.0 * 1.0e9;
    localparam real EDGES_66 = 66.0 / 64.0 * 1.0e9;
    localparam real OFF_3PCT = 1.03e9;     // 65.92 edges a window on average

    // DEVICES
    real  frequency = EDGES_64;
    logic light     = 1'b0;
    logic enable    = 1'b0;
    real  photocurrent;
    logic pulse;
    real  vin;
    real  tune;

    logic ref_clk = 1'b0;
    logic rx_clk;
    logic rst_n   = 1'b1;
    logic lock;

    photocurrent_source source (
        .frequency(frequency), .peak(PEAK), .light(light), .current(photocurrent), .pulse(pulse)
    );

    clock_receiver_model receiver (
        .photocurrent(photocurrent), .en(enable), .out(rx_clk), .vin(vin), .tune(tune)
    );

    lock_detector dut (
        .ref_clk(ref_clk), .rx_clk(rx_clk), .rst_n(rst_n), .lock(lock)
    );

    // REFERENCE CLOCK
    // The model moves in 1 ps steps. ref_clk edges sit half a picosecond off that grid, so that no
    // received edge lands on a sampling edge.
    initial begin
        #250.5;
        forever #500 ref_clk = ~ref_clk;
    end

    // FAILURES
    int failures = 0;

    function automatic void fail(string message);
        failures++;
        $display("FAILED at %0.1f ns: %s", $realtime / 1000.0, message);
    endfunction

    // STIMULUS CHECK
    // rx_clk rising edges are binned by their index modulo four, one bin for each phase that the divider
    // can take after reset. Every bin must hold the expected count in every window of 256 ref_clk cycles
    // that ends while the check is on, so the count that the detector sees is not in doubt.
    int rx_edges [4];
    int history [WINDOW][4];
    int history_index = 0;
    int history_fill  = 0;
    int rx_index      = 0;

    bit stimulus_on  = 1'b0;
    int stimulus_min = 0;
    int stimulus_max = 0;
    int stimulus_low;
    int stimulus_high;
    int stimulus_windows;

    initial foreach (rx_edges[phase]) rx_edges[phase] = 0;

    always @(posedge rx_clk) begin
        rx_edges[rx_index]++;
        rx_index = (rx_index + 1) % 4;
    end

    always @(posedge ref_clk) begin
        int count;
        if (stimulus_on && history_fill == WINDOW) begin
            for (int phase = 0; phase < 4; phase++) begin
                count = rx_edges[phase] - history[history_index][phase];
                if (count < stimulus_low)  stimulus_low  = count;
                if (count > stimulus_high) stimulus_high = count;
            end
            stimulus_windows++;
        end
        for (int phase = 0; phase < 4; phase++) history[history_index][phase] = rx_edges[phase];
        history_index = (history_index + 1) % WINDOW;
        if (history_fill < WINDOW) history_fill++;
    end

    task automatic stimulus_start(int low_edges, int high_edges);
        stimulus_min     = low_edges;
        stimulus_max     = high_edges;
        stimulus_low     = 1 << 30;
        stimulus_high    = -1;
        stimulus_windows = 0;
        stimulus_on      = 1'b1;
    endtask

    task automatic stimulus_stop(string name);
        stimulus_on = 1'b0;
        if (stimulus_windows == 0)
            fail($sformatf("%s: no window of the input was counted", name));
        else if (stimulus_low < stimulus_min || stimulus_high > stimulus_max)
            fail($sformatf("%s: input gave %0d to %0d divided edges a window, %0d to %0d expected",
                           name, stimulus_low, stimulus_high, stimulus_min, stimulus_max));
        else
            $display("%s: input gave %0d to %0d divided edges in all %0d windows that ended in the check", name,
                     stimulus_low, stimulus_high, stimulus_windows);
    endtask

    // STEPS
    task automatic apply(real hertz, logic light_on);
        frequency = hertz;
        light     = light_on;
        repeat (SETTLE_CYCLES) @(posedge ref_clk);
    endtask

    // lock must hold one value over CHECK_WINDOWS windows, once the first whole window after the
    // change has been reported
    task automatic check_steady(string name, int edges, logic expected);
        int wrong;
        int first_wrong;
        int cycle;

        repeat (WINDOW) @(posedge ref_clk);
        stimulus_start(edges, edges);
        repeat (WINDOW + 8) @(posedge ref_clk);

        wrong = 0;
        first_wrong = 0;
        for (cycle = 0; cycle < CHECK_WINDOWS * WINDOW; cycle++) begin
            @(posedge ref_clk);
            if (lock !== expected) begin
                if (wrong == 0) first_wrong = cycle;
                wrong++;
            end
        end
        stimulus_stop(name);

        if (wrong != 0)
            fail($sformatf("%s: lock was not %b in %0d of %0d cycles, from cycle %0d of the check on",
                           name, expected, wrong, CHECK_WINDOWS * WINDOW, first_wrong));
        else
            $display("%s: lock %b as expected", name, expected);
    endtask

    // At 1.03 GHz a window holds 66 edges, or 65 about one time in twelve. A 65-edge window meets the
    // rule, so lock may rise for that one window. It must never hold for two windows running, nor for
    // more than a quarter of the time.
    task automatic check_off_frequency(string name, int windows);
        int high_cycles;
        int unknown_cycles;
        int run;
        int longest;

        repeat (WINDOW) @(posedge ref_clk);
        stimulus_start(65, 66);
        repeat (WINDOW + 8) @(posedge ref_clk);

        high_cycles = 0;
        unknown_cycles = 0;
        run = 0;
        longest = 0;
        for (int cycle = 0; cycle < windows * WINDOW; cycle++) begin
            @(posedge ref_clk);
            if (lock === 1'b1) begin
                high_cycles++;
                run++;
                if (run > longest) longest = run;
            end else begin
                run = 0;
                if (lock !== 1'b0) unknown_cycles++;
            end
        end
        stimulus_stop(name);

        if (unknown_cycles != 0)
            fail($sformatf("%s: lock unknown in %0d cycles", name, unknown_cycles));
        if (longest > WINDOW || 4 * high_cycles > windows * WINDOW)
            fail($sformatf("%s: lock held for %0d cycles at most and %0d of %0d cycles in all",
                           name, longest, high_cycles, windows * WINDOW));
        else
            $display("%s: lock held for %0d cycles at most and %0d of %0d cycles in all", name, longest,
                     high_cycles, windows * WINDOW);
    endtask

    // SEQUENCE
    initial begin
        #2000 rst_n = 1'b0;
        repeat (20) @(posedge ref_clk);
        if (lock !== 1'b0) fail($sformatf("reset: lock is %b while rst_n is low", lock));
        rst_n = 1'b1;
        enable = 1'b1;

        apply(EDGES_64, 1'b0);
        check_steady("absent input clock", 0, 1'b0);

        apply(EDGES_64, 1'b1);
        check_steady("64 edges, 1.0 GHz", 64, 1'b1);

        apply(EDGES_62, 1'b1);
        check_steady("62 edges, 0.96875 GHz", 62, 1'b0);

        apply(EDGES_63, 1'b1);
        check_steady("63 edges, 0.984375 GHz", 63, 1'b1);

        apply(EDGES_66, 1'b1);
        check_steady("66 edges, 1.03125 GHz", 66, 1'b0);

        apply(EDGES_65, 1'b1);
        check_steady("65 edges, 1.015625 GHz", 65, 1'b1);

        apply(OFF_3PCT, 1'b1);
        check_off_frequency("1.03 GHz, 3 % off", 12);

        apply(EDGES_64, 1'b1);
        check_steady("64 edges again, 1.0 GHz", 64, 1'b1);

        apply(EDGES_64, 1'b0);
        check_steady("input clock stopped", 0, 1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(RUN_LIMIT_NS * 1000.0);
        $fatal(1, "run limit of %0d ns reached", RUN_LIMIT_NS);
    end

endmodule
