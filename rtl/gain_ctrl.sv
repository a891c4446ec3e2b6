`timescale 1ns / 1ps

module gain_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic       rstn,
    input  logic       ready,
    input  logic       hi,
    input  logic       lo,
    output logic [3:0] g,
    output logic       fast,
    output logic [1:0] gain
);

    localparam int WakeClocks = 64;
    localparam int StepClocks = 8;
    localparam logic [1:0] GainMax = 2'd3;
    localparam logic [1:0] GainMin = 2'd0;

    // the flags are cleared two clocks ahead of each window, so that the
    // synchronised flags seen in a window carry exactly that window's events
    localparam int ClearCount = StepClocks - 2;

    // a high flag can end the wake-up with a step down from this clock of it on. Before it, the
    // ambient that the offset loop is still removing keeps outp - outn near the high threshold
    // (to clock 26 at ss_cold with 30 uA and a 5 uA signal), and three steps after it must still
    // end within 2 us of light that arrives at clock 8.
    localparam int ArmClocks = 28;

    logic gclk;
    logic reset_async_n, reset_meta, reset_n;
    logic ready_meta, ready_sync;
    logic hi_flag, lo_flag;
    logic hi_meta, hi_sync, lo_meta, lo_sync;

    // hold clears the flag synchronisers through reset and every freeze, and
    // through wake-up until the flags are armed
    logic       waking, waking_next;
    logic       fast_next;
    logic       flag_clear, flag_clear_next;
    logic       hold;
    logic [5:0] count, count_next;
    logic [1:0] gain_next;

    // clock gate
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(~pd),
        .GCLK(gclk)
    );

    // reset synchroniser
    assign reset_async_n = rstn & ~pd;

    always_ff @(posedge gclk or negedge reset_async_n)
        if (!reset_async_n) {reset_n, reset_meta} <= 2'b00;
        else                {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // ready synchroniser
    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) {ready_sync, ready_meta} <= 2'b00;
        else          {ready_sync, ready_meta} <= {ready_meta, ready};

    // sticky window flags
    always_ff @(posedge hi or posedge flag_clear)
        if (flag_clear) hi_flag <= 1'b0;
        else            hi_flag <= 1'b1;

    always_ff @(posedge lo or posedge flag_clear)
        if (flag_clear) lo_flag <= 1'b0;
        else            lo_flag <= 1'b1;

    // flag synchronisers
    always_ff @(posedge gclk or posedge hold)
        if (hold) begin
            {hi_sync, hi_meta} <= 2'b00;
            {lo_sync, lo_meta} <= 2'b00;
        end else begin
            {hi_sync, hi_meta} <= {hi_meta, hi_flag};
            {lo_sync, lo_meta} <= {lo_meta, lo_flag};
        end

    // sequencer
    always_comb begin
        waking_next     = waking;
        fast_next       = fast;
        flag_clear_next = flag_clear;
        count_next      = count + 6'd1;
        gain_next       = gain;

        if (fast) begin
            if (waking && !ready_sync) begin
                flag_clear_next = 1'b1;
                count_next      = '0;
            end else if (waking && hi_sync) begin
                waking_next = 1'b0;
                gain_next   = gain - 2'd1;
            end else if (count == (waking ? 6'(WakeClocks - 1) : 6'(StepClocks - 1))) begin
                waking_next     = 1'b0;
                fast_next       = 1'b0;
                flag_clear_next = 1'b0;
                count_next      = '0;
            end else if (waking && count_next == 6'(ArmClocks)) begin
                flag_clear_next = 1'b0;
            end
        end else begin
            flag_clear_next = (count_next == 6'(ClearCount));

            // the low flag is sticky, so its synchronised value at the last
            // clock covers the whole window. A flag at either end of the range
            // gives neither step nor freeze, so fast stays low at saturation.
            if (hi_sync && gain != GainMin) begin
                gain_next = gain - 2'd1;
            end else if (count == 6'(StepClocks - 1)) begin
                count_next = '0;
                if (!lo_sync && gain != GainMax)
                    gain_next = gain + 2'd1;
            end
        end

        if (gain_next != gain) begin
            fast_next       = 1'b1;
            flag_clear_next = 1'b1;
            count_next      = '0;
        end
    end

    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) begin
            waking     <= 1'b1;
            fast       <= 1'b1;
            flag_clear <= 1'b1;
            hold       <= 1'b1;
            count      <= '0;
            gain       <= GainMax;
            g          <= 4'b1000;
        end else begin
            waking     <= waking_next;
            fast       <= fast_next;
            flag_clear <= flag_clear_next;
            hold       <= fast_next & flag_clear_next;
            count      <= count_next;
            gain       <= gain_next;
            g          <= 4'b0001 << gain_next;
        end

endmodule
