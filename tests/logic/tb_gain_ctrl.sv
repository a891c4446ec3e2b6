`timescale 1ns / 1ps

module gain_ctrl_model (
    input  logic clk,
    input  logic pd,
    input  logic rstn,
    input  logic ready,
    input  logic hi,
    input  logic lo,
    output int   gain,
    output bit   fast
);

    localparam int WakeClocks = 64;
    localparam int StepClocks = 8;
    localparam int ArmClocks  = 28;

    typedef enum {WAKE, FREEZE, RUN} phase_t;

    phase_t   phase;
    int       clocks;
    int       reset_age;
    bit [1:0] ready_pipe, hi_pipe, lo_pipe;
    bit       hi_flag, lo_flag;
    bit       hold, clear_flags, lo_in_window;

    task automatic enter_reset();
        phase        = WAKE;
        clocks       = 0;
        reset_age    = 0;
        ready_pipe   = 2'b00;
        hi_pipe      = 2'b00;
        lo_pipe      = 2'b00;
        hi_flag      = 1'b0;
        lo_flag      = 1'b0;
        hold         = 1'b1;
        clear_flags  = 1'b1;
        lo_in_window = 1'b0;
        gain         = 3;
        fast         = 1'b1;
    endtask

    task automatic open_window();
        phase        = RUN;
        clocks       = 0;
        fast         = 1'b0;
        hold         = 1'b0;
        clear_flags  = 1'b0;
        lo_in_window = 1'b0;
    endtask

    task automatic step_to(input int target);
        gain         = target;
        phase        = FREEZE;
        clocks       = 0;
        fast         = 1'b1;
        hold         = 1'b1;
        clear_flags  = 1'b1;
        lo_in_window = 1'b0;
    endtask

    task automatic gated_edge();
        bit ready_seen, hi_seen, lo_seen;

        ready_seen = ready_pipe[1];
        hi_seen    = hi_pipe[1];
        lo_seen    = lo_pipe[1];
        ready_pipe = {ready_pipe[0], ready};
        if (!hold) begin
            hi_pipe = {hi_pipe[0], hi_flag};
            lo_pipe = {lo_pipe[0], lo_flag};
        end

        case (phase)
            WAKE:
                if (!ready_seen) begin
                    clocks      = 0;
                    hold        = 1'b1;
                    clear_flags = 1'b1;
                end else if (hi_seen) begin
                    step_to(gain - 1);
                end else if (clocks == WakeClocks - 1) begin
                    open_window();
                end else begin
                    clocks++;
                    if (clocks == ArmClocks) begin
                        hold        = 1'b0;
                        clear_flags = 1'b0;
                    end
                end
            FREEZE:
                if (clocks == StepClocks - 1) open_window();
                else                          clocks++;
            RUN: begin
                lo_in_window |= lo_seen;
                if (hi_seen && gain > 0) begin
                    step_to(gain - 1);
                end else if (clocks == StepClocks - 1) begin
                    if (!lo_in_window && gain < 3) begin
                        step_to(gain + 1);
                    end else begin
                        clocks       = 0;
                        lo_in_window = 1'b0;
                    end
                end else begin
                    clocks++;
                end
                if (phase == RUN) clear_flags = (clocks == StepClocks - 2);
            end
        endcase

        if (hold) begin
            hi_pipe = 2'b00;
            lo_pipe = 2'b00;
        end
        if (clear_flags) begin
            hi_flag = 1'b0;
            lo_flag = 1'b0;
        end
    endtask

    initial enter_reset();

    always @(posedge pd or negedge rstn) enter_reset();

    always @(posedge hi) if (!clear_flags) hi_flag = 1'b1;
    always @(posedge lo) if (!clear_flags) lo_flag = 1'b1;

    // the clock gate passes an edge when pd is low at the rising edge
    always @(posedge clk)
        if (pd || !rstn)     enter_reset();
        else if (reset_age < 2) reset_age++;
        else                 gated_edge();

endmodule


module tb_gain_ctrl;

    localparam real HalfPeriod = 20.0;
    localparam int  PeriodPs   = 40000;
    localparam int  StepClocks = 8;
    localparam int  WakeClocks = 64;
    localparam int  ArmClocks  = 28;

    logic       clk = 1'b0;
    logic       pd;
    logic       rstn = 1'b1;
    logic       ready = 1'b0;
    logic       plant_hi = 1'b0, plant_lo = 1'b0;
    logic       stray_hi = 1'b0, stray_lo = 1'b0;
    wire        hi = plant_hi | stray_hi;
    wire        lo = plant_lo | stray_lo;
    wire  [3:0] g;
    wire        fast;
    wire  [1:0] gain;

    int  expected_gain;
    bit  expected_fast;

    int  seed = 1;
    int  failures = 0;
    int  checks = 0;
    real amplitude_ua = 0.0;
    longint gated_edges = 0;
    bit  tracking = 1'b0;

    always #(HalfPeriod) clk = ~clk;

    gain_ctrl dut (
        .clk  (clk),
        .pd   (pd),
        .rstn (rstn),
        .ready(ready),
        .hi   (hi),
        .lo   (lo),
        .g    (g),
        .fast (fast),
        .gain (gain)
    );

    gain_ctrl_model model (
        .clk  (clk),
        .pd   (pd),
        .rstn (rstn),
        .ready(ready),
        .hi   (hi),
        .lo   (lo),
        .gain (expected_gain),
        .fast (expected_fast)
    );

    // helpers
    function automatic int urange(input int low, input int high);
        int value;
        value = $random(seed);
        if (value < 0) value = -value;
        return low + value % (high - low + 1);
    endfunction

    function automatic longint now_ps();
        return longint'($realtime * 1000.0 + 0.5);
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 25) $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    task automatic expect_int(input string name, input longint got, input longint want);
        checks++;
        if (got != want) fail($sformatf("%s is %0d, expected %0d", name, got, want));
    endtask

    task automatic expect_range(input string name, input longint got, input longint low, input longint high);
        checks++;
        if (got < low || got > high) fail($sformatf("%s is %0d, expected %0d to %0d", name, got, low, high));
    endtask

    // wait until offset_ps after the next rising clock edge
    task automatic align(input int offset_ps);
        longint phase_ps;
        phase_ps = (now_ps() - PeriodPs / 2) % PeriodPs;
        if (phase_ps < 0) phase_ps += PeriodPs;
        if (phase_ps < offset_ps) #((offset_ps - phase_ps) / 1000.0);
        else                      #((PeriodPs - phase_ps + offset_ps) / 1000.0);
    endtask

    task automatic clocks_then(input int count, input int offset_ps);
        repeat (count) @(posedge clk);
        align(offset_ps);
    endtask

    function automatic real ohms(input logic [1:0] code);
        case (code)
            2'd0:    return 1000.0;
            2'd1:    return 1995.3;
            2'd2:    return 3981.1;
            default: return 7943.3;
        endcase
    endfunction

    // comparator flags from a random 100 Mb/s signal at the present gain
    initial begin : plant
        int start_ps, width_ps, used_ps;
        real swing_mv;
        forever begin
            swing_mv = (^gain === 1'bx) ? 0.0 : amplitude_ua * ohms(gain) / 1000.0;
            used_ps = 0;
            if (swing_mv > 80.0 && urange(0, 1) == 1) begin
                start_ps = 1003 + 100 * urange(0, 40);
                width_ps = 3000 + 100 * urange(0, 9);
                #(start_ps / 1000.0) plant_lo = 1'b1;
                if (swing_mv > 250.0) begin
                    #0.5 plant_hi = 1'b1;
                    #(width_ps / 1000.0) plant_hi = 1'b0;
                    #0.5 plant_lo = 1'b0;
                    used_ps = start_ps + width_ps + 1000;
                end else begin
                    #((width_ps + 1000) / 1000.0) plant_lo = 1'b0;
                    used_ps = start_ps + width_ps + 1000;
                end
            end
            #((10000 - used_ps) / 1000.0);
        end
    end

    task automatic stray_pulse(input bit high, input int width_ps);
        if (high) stray_hi = 1'b1;
        else      stray_lo = 1'b1;
        #(width_ps / 1000.0);
        stray_hi = 1'b0;
        stray_lo = 1'b0;
    endtask

    // reference comparison at mid-cycle and right after asynchronous resets
    task automatic compare(input string where);
        checks++;
        if (gain !== 2'(expected_gain) || fast !== expected_fast || g !== (4'b0001 << expected_gain))
            fail($sformatf("%s: gain %b fast %b g %b, model gain %0d fast %0d",
                           where, gain, fast, g, expected_gain, expected_fast));
    endtask

    // the gate netlist takes two unit delays to reset its outputs, so a reset
    // that lands just ahead of mid-cycle is compared 5 ns after it instead
    realtime reset_edge = -100.0;
    always @(posedge pd or negedge rstn) reset_edge = $realtime;
    always @(negedge clk) if (tracking && $realtime - reset_edge >= 5.0) compare("mid-cycle");
    always @(posedge pd)  if (tracking) #5 compare("pd asserted");
    always @(negedge rstn) if (tracking) #5 compare("rstn asserted");

    // gated clock must have no runt pulse, whatever the phase of pd
    realtime gclk_rise = 0.0, gclk_fall = 0.0;
    always @(posedge dut.gclk) begin
        if (tracking && pd === 1'b1) fail("gated clock runs in power-down");
        if (tracking && gclk_fall > 0.0 && $realtime - gclk_fall < HalfPeriod - 0.5)
            fail($sformatf("gated clock low for %0.3f ns", $realtime - gclk_fall));
        gclk_rise = $realtime;
    end
    always @(negedge dut.gclk) begin
        if (tracking && $realtime - gclk_rise < HalfPeriod - 0.5)
            fail($sformatf("gated clock high for %0.3f ns", $realtime - gclk_rise));
        gclk_fall = $realtime;
    end

    // every gain step is one code, asserts fast for 8 clocks and is followed by a freeze
    int  since_step = 1000;
    logic [1:0] last_gain = 2'd3;
    int  steps_up = 0, steps_down = 0;
    always @(posedge clk) if (!pd) gated_edges++;
    always @(posedge clk) if (!pd && rstn) since_step++;
    always @(posedge pd or negedge rstn) begin
        since_step = 1000;
        last_gain  = 2'd3;
    end
    always @(negedge clk) if (tracking && !pd && rstn && ^gain !== 1'bx) begin
        if (gain != last_gain) begin
            checks++;
            if (gain != last_gain + 2'd1 && gain != last_gain - 2'd1)
                fail($sformatf("gain jumped from %0d to %0d", last_gain, gain));
            if (since_step < StepClocks + 3)
                fail($sformatf("gain stepped %0d clocks after the previous step", since_step));
            if (gain > last_gain) steps_up++;
            else                  steps_down++;
            since_step = 0;
            last_gain  = gain;
        end
        if (since_step < StepClocks && !fast) fail($sformatf("fast low %0d clocks after a step", since_step));
    end

    // clocks from an event to the end of wake-up
    task automatic wake_clocks(output longint count);
        longint start;
        start = gated_edges;
        wait (fast === 1'b0);
        count = gated_edges - start;
    endtask

    task automatic settle(input logic [1:0] target, input int limit_clocks, output longint count);
        longint start;
        start = gated_edges;
        fork
            wait (gain === target);
            repeat (limit_clocks + 40) @(posedge clk);
        join_any
        disable fork;
        count = gated_edges - start;
        @(negedge clk);
        #1;
    endtask

    task automatic power_down();
        align(13000);
        pd = 1'b1;
        #3 ready = 1'b0;
    endtask

    int      phase_high = 0, phase_low = 0;
    longint  count;
    int      events;
    longint  settle_clocks;
    int      steps_before;

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        $display("seed = %0d", seed);

        // reset values, with pd asserted after time zero so that the flops see its edge
        amplitude_ua = 0.0;
        #1 pd = 1'b1;
        #9;
        tracking = 1'b1;
        compare("power-up with pd high");
        expect_int("gain in power-down", gain, 3);
        expect_int("g in power-down", g, 4'b1000);
        expect_int("fast in power-down", fast, 1);

        // pd released in the low clock phase, ready 0.5 us later
        clocks_then(3, 27000);
        pd = 1'b0;
        phase_low++;
        clocks_then(12, 9000);
        ready = 1'b1;
        wake_clocks(count);
        expect_int("wake clocks after ready", count, WakeClocks + 2);

        // no signal: the gain holds at 78 dBohm with fast low
        expect_int("gain after wake-up", gain, 3);
        clocks_then(40, 5000);
        expect_int("gain with no signal", gain, 3);
        expect_int("fast with no signal", fast, 0);

        // flags that fire in wake-up before the arm are ignored, pd released in the high phase
        power_down();
        clocks_then(5, 9000);
        pd = 1'b0;
        phase_high++;
        clocks_then(4, 9000);
        ready = 1'b1;
        fork
            wake_clocks(count);
            begin
                clocks_then(6, 3100);
                repeat (6) begin
                    stray_pulse(1'b1, 3000);
                    clocks_then(2, 11300);
                    stray_pulse(1'b0, 3000);
                    clocks_then(1, 4100);
                end

                // a high level across the arm sets no flag, a low flag after it gives no step
                clocks_then(1, 8000);
                stray_hi = 1'b1;
                clocks_then(6, 8000);
                stray_hi = 1'b0;
                clocks_then(4, 3100);
                repeat (6) begin
                    stray_pulse(1'b0, 3000);
                    clocks_then(2, 3100);
                end
            end
        join
        expect_int("wake clocks with flags firing", count, WakeClocks + 2);
        clocks_then(30, 5000);
        expect_int("gain after flags in wake-up", gain, 3);
        expect_int("steps after flags in wake-up", steps_down, 0);

        // large signal: 78 down to 60 dBohm in three steps
        amplitude_ua = 450.0;
        settle(2'd0, 30, settle_clocks);
        expect_range("settling clocks 78 to 60 dBohm", settle_clocks, 20, 30);
        $display("settle_78_to_60_clocks = %0d", settle_clocks);
        expect_int("steps down in the burst", steps_down, 3);

        // saturation at 60 dBohm: hi keeps firing, no step and no fast
        clocks_then(80, 5000);
        expect_int("gain saturated low", gain, 0);
        expect_int("fast saturated low", fast, 0);
        expect_int("steps down at saturation", steps_down, 3);

        // small signal after the burst: the low flag clears and the gain rises again
        amplitude_ua = 5.0;
        settle(2'd3, 4 * (2 * StepClocks + 3), settle_clocks);
        expect_int("gain after the burst", gain, 3);
        expect_range("clocks back to 78 dBohm", settle_clocks, 5 * StepClocks, 6 * StepClocks + 2);
        expect_int("steps up after the burst", steps_up, 3);
        clocks_then(80, 5000);
        expect_int("gain saturated high", gain, 3);
        expect_int("fast saturated high", fast, 0);

        // flags that fire in a freeze are ignored
        amplitude_ua = 60.0;
        wait (gain === 2'd2);
        amplitude_ua = 0.0;
        clocks_then(1, 3500);
        repeat (6) begin
            stray_pulse(1'b1, 3000);
            clocks_then(1, 3500);
        end
        wait (fast === 1'b0);
        expect_int("gain after flags in a freeze", gain, 2);
        settle(2'd3, 3 * StepClocks, settle_clocks);
        expect_int("gain rises after a clean window", gain, 3);
        expect_int("down steps after flags in a freeze", steps_down, 4);

        // medium signal settles at 72 dBohm and stays
        amplitude_ua = 60.0;
        clocks_then(200, 5000);
        expect_int("gain for 60 uA", gain, 2);
        amplitude_ua = 0.0;
        clocks_then(60, 5000);

        // pd falls while rstn is low, rstn rises 1 us later
        power_down();
        clocks_then(4, 6000);
        rstn = 1'b0;
        clocks_then(6, 17000);
        pd = 1'b0;
        phase_high++;
        clocks_then(8, 9000);
        ready = 1'b1;
        clocks_then(25 - 8, 33000);
        expect_int("fast while rstn holds the logic", fast, 1);
        rstn = 1'b1;
        wake_clocks(count);
        expect_int("wake clocks after rstn", count, WakeClocks + 4);

        // rstn rises first while pd is still high
        power_down();
        clocks_then(4, 6000);
        rstn = 1'b0;
        clocks_then(5, 11000);
        rstn = 1'b1;
        clocks_then(5, 26000);
        pd = 1'b0;
        phase_low++;
        clocks_then(12, 9000);
        ready = 1'b1;
        wake_clocks(count);
        expect_int("wake clocks after pd and ready", count, WakeClocks + 2);

        // rstn alone while running
        clocks_then(30, 5000);
        rstn = 1'b0;
        clocks_then(3, 29000);
        rstn = 1'b1;
        wake_clocks(count);
        expect_int("wake clocks after rstn alone", count, WakeClocks + 4);

        // a ready drop restarts the count
        power_down();
        clocks_then(5, 27000);
        pd = 1'b0;
        phase_low++;
        clocks_then(6, 9000);
        ready = 1'b1;
        clocks_then(40, 9000);
        ready = 1'b0;
        clocks_then(5, 9000);
        ready = 1'b1;
        wake_clocks(count);
        expect_int("wake clocks after ready returns", count, WakeClocks + 2);

        // pd released in the high phase right after the edge and in the low phase right before it
        power_down();
        clocks_then(5, 500);
        pd = 1'b0;
        phase_high++;
        ready = 1'b1;
        wake_clocks(count);
        expect_int("wake clocks, pd released early in the high phase", count, WakeClocks + 4);
        power_down();
        clocks_then(5, 39500);
        pd = 1'b0;
        phase_low++;
        ready = 1'b1;
        wake_clocks(count);
        expect_int("wake clocks, pd released late in the low phase", count, WakeClocks + 4);

        // a high flag after the arm ends the wake-up with a step down and a freeze
        power_down();
        clocks_then(5, 27000);
        pd = 1'b0;
        phase_low++;
        clocks_then(3, 9000);
        ready = 1'b1;
        steps_before = steps_down;
        clocks_then(ArmClocks + 2, 3100);
        stray_pulse(1'b1, 3000);
        settle(2'd2, 4, settle_clocks);
        expect_int("clocks from a high flag after the arm to the step", settle_clocks, 3);
        expect_int("steps down in wake-up", steps_down - steps_before, 1);
        wake_clocks(count);
        expect_int("freeze clocks after a step in wake-up", count, StepClocks);
        settle(2'd3, 2 * StepClocks + 2, settle_clocks);
        expect_int("gain back up after a step in wake-up", gain, 3);

        // the same one clock earlier is still in the guard
        power_down();
        clocks_then(5, 27000);
        pd = 1'b0;
        phase_low++;
        clocks_then(3, 9000);
        ready = 1'b1;
        clocks_then(ArmClocks + 1, 3100);
        stray_pulse(1'b1, 3000);
        wake_clocks(count);
        expect_int("wake clocks, high flag one clock before the arm", count, WakeClocks + 2 - ArmClocks - 1);
        expect_int("steps down, high flag one clock before the arm", steps_down - steps_before, 1);

        // a burst that arrives in wake-up settles at 60 dBohm soon after the arm
        power_down();
        clocks_then(5, 27000);
        pd = 1'b0;
        phase_low++;
        clocks_then(3, 9000);
        ready = 1'b1;
        clocks_then(8, 5000);
        amplitude_ua = 450.0;
        settle(2'd0, ArmClocks + 40, settle_clocks);
        $display("settle_wake_to_60_clocks = %0d", settle_clocks);
        expect_range("clocks from a burst in wake-up to 60 dBohm", settle_clocks,
                     ArmClocks - 8 + 2 * (StepClocks + 2) + 3, ArmClocks - 8 + 2 * (StepClocks + 3) + 12);
        expect_int("steps down, burst in wake-up", steps_down - steps_before, 4);
        amplitude_ua = 0.0;
        settle(2'd3, 4 * (2 * StepClocks + 3), settle_clocks);
        expect_int("gain after the burst in wake-up", gain, 3);
        clocks_then(40, 5000);

        // seeded random run
        for (events = 0; events < 400; events++) begin
            case (urange(0, 9))
                0: begin
                    power_down();
                    clocks_then(urange(2, 60), urange(1, 39) * 1000 + urange(1, 999));
                    if ((now_ps() - PeriodPs / 2) % PeriodPs < PeriodPs / 2) phase_high++;
                    else                                                 phase_low++;
                    if (urange(0, 3) == 0) begin
                        rstn = 1'b0;
                        #2 pd = 1'b0;
                        clocks_then(urange(5, 40), urange(1, 39) * 1000 + 321);
                        ready = 1'b1;
                        clocks_then(urange(1, 40), urange(1, 39) * 1000 + 123);
                        rstn = 1'b1;
                    end else begin
                        pd = 1'b0;
                        clocks_then(urange(1, 30), urange(1, 39) * 1000 + 456);
                        ready = 1'b1;
                    end
                end
                1: begin
                    clocks_then(urange(0, 20), urange(1, 39) * 1000 + 77);
                    rstn = 1'b0;
                    clocks_then(urange(0, 30), urange(1, 39) * 1000 + 589);
                    rstn = 1'b1;
                end
                2: begin
                    clocks_then(urange(0, 20), urange(1, 39) * 1000 + 211);
                    ready = 1'b0;
                    clocks_then(urange(0, 10), urange(1, 39) * 1000 + 345);
                    ready = 1'b1;
                end
                3: begin
                    repeat (urange(1, 12)) begin
                        clocks_then(urange(0, 6), urange(1, 39) * 1000 + 503);
                        stray_pulse(urange(0, 1), 3000 + 100 * urange(0, 40));
                    end
                end
                default: begin
                    case (urange(0, 6))
                        0: amplitude_ua = 0.0;
                        1: amplitude_ua = 5.0;
                        2: amplitude_ua = 15.0;
                        3: amplitude_ua = 40.0;
                        4: amplitude_ua = 90.0;
                        5: amplitude_ua = 200.0;
                        default: amplitude_ua = 450.0;
                    endcase
                end
            endcase
            clocks_then(urange(10, 150), urange(1, 39) * 1000 + 250);
        end

        checks++;
        if (phase_high < 3 || phase_low < 3)
            fail($sformatf("pd releases: %0d in the high phase, %0d in the low phase", phase_high, phase_low));

        $display("checks = %0d", checks);
        $display("steps_down = %0d", steps_down);
        $display("steps_up = %0d", steps_up);
        $display("pd_releases_high_phase = %0d", phase_high);
        $display("pd_releases_low_phase = %0d", phase_low);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(20_000_000.0);
        $display("FAIL bench timed out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
