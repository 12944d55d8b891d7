// Lock detector that counts rx_clk divided by four over windows of 256 ref_clk cycles.
`timescale 1ps/1fs
module lock_detector (
    input  logic ref_clk,
    input  logic rx_clk,
    input  logic rst_n,
    output logic lock
);

    // LOCK RULE
    localparam int unsigned LOCK_MIN = 63;
    localparam int unsigned LOCK_MAX = 65;

    // The edge count is a 7-bit XNOR LFSR (x^7 + x^6 + 1), so no carry chain runs at full rate. It resets
    // to all zeros, and all ones is its lock-up state. A window holds 128 edges at most, which wraps the
    // 127-state sequence once at most and never onto 63 to 65.
    localparam int unsigned LFSR_WIDTH = 7;

    function automatic logic [LFSR_WIDTH-1:0] lfsr_step(input logic [LFSR_WIDTH-1:0] state);
        return {state[LFSR_WIDTH-2:0], ~(state[6] ^ state[5])};
    endfunction

    function automatic logic [LFSR_WIDTH-1:0] lfsr_after(input int unsigned count);
        logic [LFSR_WIDTH-1:0] state;
        state = '0;
        for (int unsigned i = 0; i < count; i++) state = lfsr_step(state);
        return state;
    endfunction

    localparam logic [LFSR_WIDTH-1:0] LFSR_ONE = lfsr_after(1);

    // RX DOMAIN RESET
    logic [1:0] rx_reset_sync;
    logic       rx_rst_n;

    always_ff @(posedge rx_clk or negedge rst_n)
        if (!rst_n) rx_reset_sync <= '0;
        else        rx_reset_sync <= {rx_reset_sync[0], 1'b1};

    assign rx_rst_n = rx_reset_sync[1];

    // DIVIDE BY FOUR
    logic [1:0] rx_divider;  // Johnson count 00, 01, 11, 10

    always_ff @(posedge rx_clk or negedge rx_rst_n)
        if (!rx_rst_n) rx_divider <= '0;
        else           rx_divider <= {rx_divider[0], ~rx_divider[1]};

    // REF DOMAIN RESET
    logic [1:0] ref_reset_sync;
    logic       ref_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];

    // SYNCHRONISER AND EDGE DETECT
    logic divided_meta;   // first stage, the only flop that samples the rx_clk domain
    logic divided_sync;
    logic divided_last;
    logic divided_rise;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            divided_meta <= 1'b0;
            divided_sync <= 1'b0;
            divided_last <= 1'b0;
        end else begin
            divided_meta <= rx_divider[1];
            divided_sync <= divided_meta;
            divided_last <= divided_sync;
        end

    assign divided_rise = divided_sync & ~divided_last;

    // WINDOW COUNTER
    // Four Johnson pairs of four states each, every pair stepped by a registered carry from the one
    // below. The carries ripple one stage a cycle, and window_end still comes every 256 cycles.
    logic [7:0] window_count;
    logic [4:1] window_carry;
    logic [3:0] window_step;
    logic       window_closing;  // window_end in the next cycle
    logic       window_end;

    assign window_step = {window_carry[3:1], 1'b1};

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            window_count <= '0;
            window_carry <= '0;
        end else begin
            for (int stage = 0; stage < 4; stage++) begin
                if (window_step[stage])
                    window_count[2*stage +: 2] <= {window_count[2*stage], ~window_count[2*stage+1]};
                window_carry[stage+1] <= window_step[stage] & window_count[2*stage+1] & ~window_count[2*stage];
            end
        end

    assign window_closing = window_carry[4];

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) window_end <= 1'b0;
        else            window_end <= window_closing;

    // EDGE COUNTER
    // The controls are decoded a cycle ahead into one-hot flops, so that each count bit is an AND-OR of
    // flops. With none of them set, at a window end without an edge, the count clears.
    logic                  count_step;
    logic                  count_hold;
    logic                  count_first;  // window end with an edge, which opens the next window
    logic [LFSR_WIDTH-1:0] edge_count;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            count_step  <= 1'b0;
            count_hold  <= 1'b0;
            count_first <= 1'b0;
            edge_count  <= '0;
        end else begin
            count_step  <=  divided_rise & ~window_closing;
            count_hold  <= ~divided_rise & ~window_closing;
            count_first <=  divided_rise &  window_closing;
            edge_count  <= ({LFSR_WIDTH{count_step}}  & lfsr_step(edge_count))
                         | ({LFSR_WIDTH{count_hold}}  & edge_count)
                         | ({LFSR_WIDTH{count_first}} & LFSR_ONE);
        end

    // WINDOW COMPARE
    // The count is matched in two registered halves, and lock is loaded two cycles after window_end.
    localparam int unsigned TARGETS = LOCK_MAX - LOCK_MIN + 1;

    logic [TARGETS-1:0] low_match;
    logic [TARGETS-1:0] high_match;
    logic               count_in_range;
    logic [1:0]         report;

    for (genvar target = 0; target < TARGETS; target++) begin : g_match
        localparam logic [LFSR_WIDTH-1:0] STATE = lfsr_after(LOCK_MIN + target);

        always_ff @(posedge ref_clk or negedge ref_rst_n)
            if (!ref_rst_n) begin
                low_match[target]  <= 1'b0;
                high_match[target] <= 1'b0;
            end else begin
                low_match[target]  <= edge_count[3:0] == STATE[3:0];
                high_match[target] <= edge_count[LFSR_WIDTH-1:4] == STATE[LFSR_WIDTH-1:4];
            end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            count_in_range <= 1'b0;
            report         <= '0;
            lock           <= 1'b0;
        end else begin
            count_in_range <= |(low_match & high_match);
            report         <= {report[0], window_end};
            if (report[1]) lock <= count_in_range;
        end

endmodule
