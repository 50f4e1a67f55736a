`timescale 1ns/1ps

module sequencer_tb;

    localparam real HALF_PERIOD_NS = 10.0;
    localparam real VICM = 0.9;
    localparam real VREF = 0.9;
    localparam real SOURCE_VD = 0.375;
    localparam real BAND = 0.001;
    localparam real SAMPLE_NS = 0.5;
    localparam real EDGE_DELAY_NS = 0.01;
    localparam real WAKE_TIMEOUT_NS = 3000.0;
    localparam real WATCHDOG_NS = 300000.0;
    localparam int  MAX_RUNS = 256;

    // a synthesised sequencer drops READY some gate delays after pd rises or bias_ok falls,
    // so READY may stay high for this long into a reset before it counts as a failure
    localparam real RESET_ALLOWANCE_NS = 2.0;

    logic clk = 1'b0;
    logic clock_stopped = 1'b0;
    logic pd = 1'b0;
    logic bias_dropped = 1'b0;
    logic bias_ok;
    logic sequencer_bias_ok;
    logic clamp;
    logic ready;
    real  vsp = VICM + SOURCE_VD / 2.0;
    real  vsn = VICM - SOURCE_VD / 2.0;
    real  vref = VREF;
    real  vop;
    real  von;

    assign sequencer_bias_ok = bias_dropped ? 1'b0 : bias_ok;

    // noise off, so that the 0.1% band is judged on the settling alone and the same in every run
    cuediffdriver_model #(.SEED(0)) model (
        .vsp(vsp),
        .vsn(vsn),
        .vref(vref),
        .pd(pd),
        .clamp(clamp),
        .gain(1'b0),
        .vop(vop),
        .von(von),
        .bias_ok(bias_ok)
    );

    wake_sequencer sequencer (
        .clk(clk),
        .pd(pd),
        .bias_ok(sequencer_bias_ok),
        .clamp(clamp),
        .ready(ready)
    );

    // bench clock, held at its level while stopped
    always begin
        #(HALF_PERIOD_NS);
        if (!clock_stopped)
            clk = ~clk;
    end

    // reset as the sequencer sees it
    logic in_reset = 1'b0;
    logic reset_seen = 1'b0;
    real  reset_since = 0.0;
    real  first_reset = 0.0;

    task track_reset;
        if (pd === 1'b1 || sequencer_bias_ok === 1'b0) begin
            if (!in_reset) begin
                in_reset = 1'b1;
                reset_since = $realtime;
                if (!reset_seen)
                    first_reset = $realtime;
                reset_seen = 1'b1;
            end
        end else
            in_reset = 1'b0;
    endtask

    always @(pd, sequencer_bias_ok)
        track_reset();

    // failure counts
    int unknown_outputs = 0;
    int clamp_overlaps = 0;
    int ready_in_reset = 0;
    int unsettled_runs = 0;
    int pulse_mismatch = 0;
    int undecided = 0;
    int wakeups = 0;

    logic was_unknown = 1'b0;
    logic was_overlap = 1'b0;
    logic was_in_reset = 1'b0;

    // READY-high runs, judged at the end against the final value
    int   runs = 0;
    logic in_run = 1'b0;
    real  run_start [0:MAX_RUNS-1];
    real  run_low [0:MAX_RUNS-1];
    real  run_high [0:MAX_RUNS-1];
    logic run_invalid [0:MAX_RUNS-1];

    // $isunknown of a concatenation reads 1 for known bits in some Icarus expressions
    function logic known(input logic value);
        known = value === 1'b0 || value === 1'b1;
    endfunction

    task check;
        real  vd;
        logic excused;
        logic ready_high;
        logic unknown;
        logic overlap;
        logic high_in_reset;

        track_reset();
        vd = vop - von;
        excused = in_reset && $realtime - reset_since <= RESET_ALLOWANCE_NS;
        ready_high = ready === 1'b1 && !excused;

        unknown = reset_seen && $realtime - first_reset > RESET_ALLOWANCE_NS && !(known(clamp) && known(ready));
        if (unknown && !was_unknown) begin
            unknown_outputs++;
            $display("%0.2f ns: unknown output, clamp %b ready %b", $realtime, clamp, ready);
        end
        was_unknown = unknown;

        overlap = ready_high && clamp === 1'b1;
        if (overlap && !was_overlap) begin
            clamp_overlaps++;
            $display("%0.2f ns: READY high with clamp high", $realtime);
        end
        was_overlap = overlap;

        high_in_reset = ready_high && in_reset;
        if (high_in_reset && !was_in_reset) begin
            ready_in_reset++;
            $display("%0.2f ns: READY high %0.1f ns into a reset (pd %b, bias_ok %b)",
                     $realtime, $realtime - reset_since, pd, sequencer_bias_ok);
        end
        was_in_reset = high_in_reset;

        if (ready_high) begin
            if (!in_run) begin
                in_run = 1'b1;
                if (runs < MAX_RUNS) begin
                    run_start[runs] = $realtime;
                    run_low[runs] = vd;
                    run_high[runs] = vd;
                    run_invalid[runs] = 1'b0;
                end
                runs++;
            end else if (runs <= MAX_RUNS) begin
                if (vd < run_low[runs-1])
                    run_low[runs-1] = vd;
                if (vd > run_high[runs-1])
                    run_high[runs-1] = vd;
            end
            // a NaN compares false and would slip past the band
            if (runs <= MAX_RUNS && vd != vd)
                run_invalid[runs-1] = 1'b1;
        end else
            in_run = 1'b0;
    endtask

    // periodic samples, and one just after every edge of the logic so that no short pulse is missed
    initial begin
        #(SAMPLE_NS / 2.0);
        forever begin
            check();
            #(SAMPLE_NS);
        end
    end

    always @(pd, sequencer_bias_ok, clamp, ready) begin
        #(EDGE_DELAY_NS);
        check();
    end

    // stimulus helpers
    task wake(input string what);
        real start;
        start = $realtime;
        while (ready !== 1'b1 && $realtime - start < WAKE_TIMEOUT_NS)
            #1;
        if (ready === 1'b1)
            wakeups++;
        else begin
            undecided++;
            $display("%0.2f ns: no READY within %0.0f ns after %s", $realtime, WAKE_TIMEOUT_NS, what);
        end
    endtask

    task power_cycle;
        pd = 1'b1;
        #200;
        pd = 1'b0;
    endtask

    // halfway through each count
    task into_hold_count;
        wait (sequencer_bias_ok === 1'b1);
        repeat (sequencer.HOLD_CYCLES / 2) @(posedge clk);
    endtask

    task into_ready_count;
        wait (clamp === 1'b0);
        repeat ((sequencer.READY_CYCLES - sequencer.HOLD_CYCLES) / 2) @(posedge clk);
    endtask

    // offset from a rising clock edge
    task pd_pulse(input real offset, input real width);
        @(posedge clk);
        #(offset);
        pd = 1'b1;
        #(width);
        pd = 1'b0;
    endtask

    task bias_drop(input real offset, input real width);
        @(posedge clk);
        #(offset);
        bias_dropped = 1'b1;
        #(width);
        bias_dropped = 1'b0;
    endtask

    task stop_clock(input logic level);
        if (level)
            @(posedge clk);
        else
            @(negedge clk);
        clock_stopped = 1'b1;
    endtask

    // verdict
    real vd_early;
    real vd_final;
    real band;

    function real magnitude(input real value);
        magnitude = value < 0.0 ? -value : value;
    endfunction

    task report;
        int i;

        band = BAND * magnitude(vd_final);
        if (!(magnitude(vd_final) >= 1e-3)) begin
            undecided++;
            $display("no usable final value of the differential output (%g V)", vd_final);
        end else if (!(magnitude(vd_final - vd_early) <= band / 10.0)) begin
            undecided++;
            $display("differential output still moving at the end (%g V, 1 us earlier %g V)", vd_final, vd_early);
        end

        for (i = 0; i < runs && i < MAX_RUNS; i++)
            if (run_invalid[i] || !(run_high[i] - vd_final <= band && vd_final - run_low[i] <= band)) begin
                unsettled_runs++;
                $display("READY high from %0.2f ns with the differential output from %g to %g V, final %g V",
                         run_start[i], run_low[i], run_high[i], vd_final);
            end

        // every scenario ends in a reset, so READY rises exactly once for each wake-up
        if (runs != wakeups) begin
            pulse_mismatch = 1;
            $display("READY rose %0d times for %0d wake-ups", runs, wakeups);
        end
        if (wakeups == 0) begin
            undecided++;
            $display("no wake-up completed");
        end

        $display("wakeups = %0d", wakeups);
        $display("vd_final_v = %0.6f", vd_final);
        $display("failures = %0d", unknown_outputs + clamp_overlaps + ready_in_reset + unsettled_runs + pulse_mismatch + undecided);
        if (unknown_outputs > 0)
            $fatal(1, "%0d unknown outputs after reset", unknown_outputs);
        $finish;
    endtask

    initial begin
        #(WATCHDOG_NS);
        undecided++;
        $display("%0.2f ns: bench stopped by its watchdog", $realtime);
        vd_final = vop - von;
        vd_early = vd_final;
        report();
    end

    // scenarios
    initial begin
        // power-up with pd low, every flop unknown
        wake("power-up with pd low");
        #500;

        // pd pulses shorter than a period, at several offsets from a rising clock edge
        pd_pulse(0.5, 3.0);
        wake("pd pulse in the high phase");
        #300;
        pd_pulse(8.0, 4.0);
        wake("pd pulse over the falling edge");
        #300;
        pd_pulse(9.9, 0.2);
        wake("narrow pd pulse at the falling edge");
        #300;
        pd_pulse(12.0, 5.0);
        wake("pd pulse in the low phase");
        #300;
        pd_pulse(18.0, 4.0);
        wake("pd pulse over the rising edge");
        #300;
        pd_pulse(2.0, 19.5);
        wake("pd pulse over both edges");
        #300;

        // pd during the hold count and during the ready count
        power_cycle();
        into_hold_count();
        pd_pulse(13.0, 3.0);
        wake("short pd pulse in the hold count");
        #300;
        power_cycle();
        into_hold_count();
        pd = 1'b1;
        #200;
        pd = 1'b0;
        wake("pd in the hold count");
        #300;
        power_cycle();
        into_ready_count();
        pd = 1'b1;
        #200;
        pd = 1'b0;
        wake("pd in the ready count");
        #300;

        // bias_ok falling while running and in the ready count
        bias_drop(3.0, 100.0);
        wake("bias_ok low while running");
        #300;
        bias_drop(14.0, 5.0);
        wake("short bias_ok drop while running");
        #300;
        power_cycle();
        into_ready_count();
        bias_drop(6.0, 50.0);
        wake("bias_ok low in the ready count");
        #300;

        // clock stopped high in the hold count, low in the ready count, and while running
        power_cycle();
        into_hold_count();
        stop_clock(1'b1);
        #500;
        clock_stopped = 1'b0;
        wake("clock stopped high in the hold count");
        #300;
        power_cycle();
        into_ready_count();
        stop_clock(1'b0);
        #500;
        clock_stopped = 1'b0;
        wake("clock stopped low in the ready count");
        #300;
        stop_clock(1'b1);
        #1000;
        pd = 1'b1;
        #50;
        pd = 1'b0;
        #500;
        clock_stopped = 1'b0;
        wake("pd while the clock is stopped high");
        #300;
        stop_clock(1'b0);
        #1000;
        bias_dropped = 1'b1;
        #50;
        bias_dropped = 1'b0;
        #500;
        clock_stopped = 1'b0;
        wake("bias_ok low while the clock is stopped low");
        #300;

        // normal wake-ups, the last one long enough to give the final value
        power_cycle();
        wake("power cycle");
        #1000;
        power_cycle();
        wake("power cycle");
        #2000;
        vd_early = vop - von;
        #1000;
        vd_final = vop - von;
        report();
    end

endmodule
