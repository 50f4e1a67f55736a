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
    localparam real WATCHDOG_NS = 500000.0;
    localparam int  MAX_RUNS = 256;

    // the gain register takes gsel on the third rising clock edge after a change of gsel
    // or after the release
    localparam int  GAIN_EDGES = 3;

    // a synthesised sequencer drops READY some gate delays after pd rises or bias_ok falls,
    // so READY may stay high for this long into a reset before it counts as a failure
    localparam real RESET_ALLOWANCE_NS = 2.0;

    logic clk = 1'b0;
    logic clock_stopped = 1'b0;
    logic pd = 1'b0;
    logic bias_dropped = 1'b0;
    logic gsel = 1'b0;
    logic bias_ok;
    logic sequencer_bias_ok;
    logic clamp;
    logic ready;
    logic gain;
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
        .gain(gain),
        .vop(vop),
        .von(von),
        .bias_ok(bias_ok)
    );

    wake_sequencer sequencer (
        .clk(clk),
        .pd(pd),
        .bias_ok(sequencer_bias_ok),
        .gsel(gsel),
        .clamp(clamp),
        .ready(ready),
        .gain(gain)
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
    real  release_time = 0.0;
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
        end else if (in_reset) begin
            in_reset = 1'b0;
            release_time = $realtime;
        end
    endtask

    always @(pd, sequencer_bias_ok)
        track_reset();

    // rising clock edges since the release and since gsel last changed; an edge in the same
    // time step as the release or the change is a race, so it is not counted
    int  edges_since_release = 0;
    int  edges_since_gsel = 0;
    real gsel_time = 0.0;

    always @(gsel) begin
        gsel_time = $realtime;
        edges_since_gsel = 0;
    end

    always @(posedge clk) begin
        track_reset();
        if (in_reset)
            edges_since_release = 0;
        else if ($realtime > release_time && edges_since_release < GAIN_EDGES)
            edges_since_release++;
        if ($realtime == gsel_time)
            edges_since_gsel = 0;
        else if (edges_since_gsel < GAIN_EDGES)
            edges_since_gsel++;
    end

    // failure counts
    int unknown_outputs = 0;
    int clamp_overlaps = 0;
    int ready_in_reset = 0;
    int gain_errors = 0;
    int unsettled_runs = 0;
    int pulse_mismatch = 0;
    int undecided = 0;
    int wakeups = 0;
    int gain_changes = 0;

    logic was_unknown = 1'b0;
    logic was_overlap = 1'b0;
    logic was_in_reset = 1'b0;
    logic was_gain_error = 1'b0;

    // READY-high runs, each split where the gain changes, judged at the end against the
    // final value at the gain of each part
    int   rises = 0;
    int   parts = 0;
    logic in_run = 1'b0;
    logic part_gain = 1'b0;
    real  part_start [0:MAX_RUNS-1];
    real  part_low [0:MAX_RUNS-1];
    real  part_high [0:MAX_RUNS-1];
    logic part_invalid [0:MAX_RUNS-1];
    logic part_x4 [0:MAX_RUNS-1];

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
        logic gain_error;
        logic x4;

        track_reset();
        vd = vop - von;
        excused = in_reset && $realtime - reset_since <= RESET_ALLOWANCE_NS;
        ready_high = ready === 1'b1 && !excused;
        x4 = gain === 1'b1;

        unknown = reset_seen && $realtime - first_reset > RESET_ALLOWANCE_NS
                  && !(known(clamp) && known(ready) && known(gain));
        if (unknown && !was_unknown) begin
            unknown_outputs++;
            $display("%0.2f ns: unknown output, clamp %b ready %b gain %b", $realtime, clamp, ready, gain);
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

        // 6 dB in reset, and gsel once it has been steady for GAIN_EDGES edges of a running clock
        if (in_reset)
            gain_error = !excused && gain === 1'b1;
        else
            gain_error = edges_since_release >= GAIN_EDGES && edges_since_gsel >= GAIN_EDGES
                         && known(gain) && gain !== gsel;
        if (gain_error && !was_gain_error) begin
            gain_errors++;
            $display("%0.2f ns: gain %b with gsel %b (pd %b, bias_ok %b)",
                     $realtime, gain, gsel, pd, sequencer_bias_ok);
        end
        was_gain_error = gain_error;

        if (ready_high) begin
            if (!in_run)
                rises++;
            if (!in_run || x4 != part_gain) begin
                if (parts < MAX_RUNS) begin
                    part_start[parts] = $realtime;
                    part_low[parts] = vd;
                    part_high[parts] = vd;
                    part_invalid[parts] = 1'b0;
                    part_x4[parts] = x4;
                end
                parts++;
                part_gain = x4;
                in_run = 1'b1;
            end else if (parts <= MAX_RUNS) begin
                if (vd < part_low[parts-1])
                    part_low[parts-1] = vd;
                if (vd > part_high[parts-1])
                    part_high[parts-1] = vd;
            end
            // a NaN compares false and would slip past the band
            if (parts <= MAX_RUNS && vd != vd)
                part_invalid[parts-1] = 1'b1;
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

    always @(pd, sequencer_bias_ok, gsel, clamp, ready, gain) begin
        #(EDGE_DELAY_NS);
        check();
    end

    // stimulus helpers
    task await_ready(input string what, output logic seen);
        real start;
        start = $realtime;
        while (ready !== 1'b1 && $realtime - start < WAKE_TIMEOUT_NS)
            #1;
        seen = ready === 1'b1;
        if (!seen) begin
            undecided++;
            $display("%0.2f ns: no READY within %0.0f ns after %s", $realtime, WAKE_TIMEOUT_NS, what);
        end
    endtask

    task wake(input string what);
        logic seen;
        await_ready(what, seen);
        if (seen)
            wakeups++;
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

    // the shorter count, so that READY is still low at either gain
    task into_ready_count;
        int cycles;
        cycles = sequencer.READY_CYCLES < sequencer.READY_CYCLES_X4 ? sequencer.READY_CYCLES : sequencer.READY_CYCLES_X4;
        wait (clamp === 1'b0);
        repeat ((cycles - sequencer.HOLD_CYCLES) / 2) @(posedge clk);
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

    task set_gsel(input logic value, input real offset);
        @(posedge clk);
        #(offset);
        gsel = value;
    endtask

    task gsel_pulse(input real offset, input real width);
        @(posedge clk);
        #(offset);
        gsel = ~gsel;
        #(width);
        gsel = ~gsel;
    endtask

    // READY back after a gain change while running; one that never fell is counted here as
    // well, so that the count of its rises comes out one short
    task regain(input string what);
        logic seen;
        repeat (GAIN_EDGES) @(posedge clk);
        #1;
        if (ready === 1'b1)
            $display("%0.2f ns: READY still high %0d clock edges after %s", $realtime, GAIN_EDGES, what);
        await_ready(what, seen);
        if (seen)
            gain_changes++;
    endtask

    // a gsel pulse that spans a rising edge switches the gain for one period and back
    task after_pulse(input string what);
        logic seen;
        repeat (GAIN_EDGES + 1) @(posedge clk);
        #1;
        if (ready !== 1'b1) begin
            await_ready(what, seen);
            if (seen)
                gain_changes++;
        end
    endtask

    task change_gain(input logic value, input real offset, input string what);
        set_gsel(value, offset);
        regain(what);
    endtask

    // gsel set so that the gain register switches on the given rising edge after the release
    task gain_at_edge(input int edge_number, input real offset);
        wait (sequencer_bias_ok === 1'b1);
        repeat (edge_number - GAIN_EDGES) @(posedge clk);
        #(offset);
        gsel = ~gsel;
    endtask

    // verdict
    real vd_early [0:1];
    real vd_final [0:1];
    real band [0:1];

    function real magnitude(input real value);
        magnitude = value < 0.0 ? -value : value;
    endfunction

    task final_value(input logic x4);
        if (gain !== x4) begin
            undecided++;
            $display("%0.2f ns: gain %b where the final value at gain %b is read", $realtime, gain, x4);
        end
        vd_early[x4] = vop - von;
        #1000;
        vd_final[x4] = vop - von;
    endtask

    task report;
        int i;
        int x4;

        for (x4 = 0; x4 < 2; x4++) begin
            band[x4] = BAND * magnitude(vd_final[x4]);
            if (!(magnitude(vd_final[x4]) >= 1e-3)) begin
                undecided++;
                $display("no usable final value of the differential output at gain %0d (%g V)", x4, vd_final[x4]);
            end else if (!(magnitude(vd_final[x4] - vd_early[x4]) <= band[x4] / 10.0)) begin
                undecided++;
                $display("differential output at gain %0d still moving at the end (%g V, 1 us earlier %g V)",
                         x4, vd_final[x4], vd_early[x4]);
            end
        end
        if (!(magnitude(vd_final[1]) > 1.5 * magnitude(vd_final[0]))) begin
            undecided++;
            $display("final values %g V at 6 dB and %g V at 12 dB", vd_final[0], vd_final[1]);
        end

        for (i = 0; i < parts && i < MAX_RUNS; i++) begin
            x4 = part_x4[i];
            if (part_invalid[i] || !(part_high[i] - vd_final[x4] <= band[x4] && vd_final[x4] - part_low[i] <= band[x4])) begin
                unsettled_runs++;
                $display("READY high from %0.2f ns at %0s with the differential output from %g to %g V, final %g V",
                         part_start[i], x4 ? "12 dB" : "6 dB", part_low[i], part_high[i], vd_final[x4]);
            end
        end
        if (parts > MAX_RUNS) begin
            undecided++;
            $display("%0d READY-high runs, more than the %0d kept", parts, MAX_RUNS);
        end

        // every scenario ends in a reset or a settled output, so READY rises exactly once for
        // each wake-up and each gain change
        if (rises != wakeups + gain_changes) begin
            pulse_mismatch = 1;
            $display("READY rose %0d times for %0d wake-ups and %0d gain changes", rises, wakeups, gain_changes);
        end
        if (wakeups == 0 || gain_changes == 0) begin
            undecided++;
            $display("%0d wake-ups and %0d gain changes completed", wakeups, gain_changes);
        end

        $display("wakeups = %0d", wakeups);
        $display("gain_changes = %0d", gain_changes);
        $display("vd_final_v = %0.6f", vd_final[0]);
        $display("vd_final_x4_v = %0.6f", vd_final[1]);
        $display("failures = %0d", unknown_outputs + clamp_overlaps + ready_in_reset + gain_errors
                 + unsettled_runs + pulse_mismatch + undecided);
        if (unknown_outputs > 0)
            $fatal(1, "%0d unknown outputs after reset", unknown_outputs);
        $finish;
    endtask

    initial begin
        #(WATCHDOG_NS);
        undecided++;
        $display("%0.2f ns: bench stopped by its watchdog", $realtime);
        vd_final[0] = vop - von;
        vd_final[1] = vd_final[0];
        vd_early[0] = vd_final[0];
        vd_early[1] = vd_final[0];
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

        // gain changes while running, both ways, at several offsets from a rising clock edge
        change_gain(1'b1, 3.0, "gain to 12 dB while running");
        #300;
        change_gain(1'b0, 12.0, "gain to 6 dB while running");
        #300;
        change_gain(1'b1, 19.9, "gain to 12 dB just before a rising edge");
        #300;
        change_gain(1'b0, 0.1, "gain to 6 dB just after a rising edge");
        #300;

        // a second change before READY is back, and one that lands on the edge where READY would rise
        set_gsel(1'b1, 5.0);
        repeat (sequencer.SETTLE_CYCLES > 1 ? sequencer.SETTLE_CYCLES / 2 : 1) @(posedge clk);
        #5;
        gsel = 1'b0;
        regain("two gain changes half a settling count apart");
        #300;
        set_gsel(1'b1, 5.0);
        repeat (sequencer.SETTLE_CYCLES) @(posedge clk);
        #5;
        gsel = 1'b0;
        regain("a gain change on the edge where READY would rise");
        #300;

        // gsel pulses shorter than a period while running at each gain
        gsel_pulse(0.5, 3.0);
        after_pulse("gsel pulse in the high phase");
        #300;
        gsel_pulse(8.0, 4.0);
        after_pulse("gsel pulse over the falling edge");
        #300;
        gsel_pulse(9.9, 0.2);
        after_pulse("narrow gsel pulse at the falling edge");
        #300;
        gsel_pulse(12.0, 5.0);
        after_pulse("gsel pulse in the low phase");
        #300;
        gsel_pulse(18.0, 4.0);
        after_pulse("gsel pulse over the rising edge");
        #300;
        gsel_pulse(2.0, 19.5);
        after_pulse("gsel pulse over both edges");
        #300;
        gsel_pulse(19.9, 0.2);
        after_pulse("narrow gsel pulse at the rising edge");
        #300;
        change_gain(1'b1, 7.0, "gain to 12 dB before pulses");
        #300;
        gsel_pulse(18.0, 4.0);
        after_pulse("gsel pulse over the rising edge at 12 dB");
        #300;
        gsel_pulse(0.5, 3.0);
        after_pulse("gsel pulse in the high phase at 12 dB");
        #300;

        // wake-ups at 12 dB, and a reset at 12 dB
        power_cycle();
        wake("power cycle at 12 dB");
        #300;
        bias_drop(3.0, 100.0);
        wake("bias_ok low while running at 12 dB");
        #300;
        pd_pulse(18.0, 4.0);
        wake("pd pulse over the rising edge at 12 dB");
        #300;

        // gsel changes in PD, the last one just before or just after the release
        pd = 1'b1;
        #50;
        gsel = 1'b0;
        #50;
        gsel = 1'b1;
        #3;
        gsel = 1'b0;
        #97;
        pd = 1'b0;
        wake("gsel lowered in PD");
        #300;
        pd = 1'b1;
        #100;
        gsel = 1'b1;
        #2;
        gsel = 1'b0;
        #2;
        gsel = 1'b1;
        #96;
        pd = 1'b0;
        wake("gsel raised in PD");
        #300;
        pd = 1'b1;
        #200;
        pd = 1'b0;
        #(model.BIAS_START * 1.0e9 - 2.0);
        gsel = 1'b0;
        wake("gsel lowered just before the release");
        #300;
        pd = 1'b1;
        #200;
        pd = 1'b0;
        wait (sequencer_bias_ok === 1'b1);
        #2;
        gsel = 1'b1;
        wake("gsel raised just after the release");
        #300;

        // gsel changes in the hold count, a short pulse there, and a change on the clamp release edge
        power_cycle();
        into_hold_count();
        set_gsel(1'b0, 4.0);
        wake("gain to 6 dB in the hold count");
        #300;
        power_cycle();
        into_hold_count();
        set_gsel(1'b1, 15.0);
        wake("gain to 12 dB in the hold count");
        #300;
        power_cycle();
        into_hold_count();
        gsel_pulse(18.0, 4.0);
        wake("gsel pulse over the rising edge in the hold count");
        #300;
        power_cycle();
        gain_at_edge(2 + sequencer.HOLD_CYCLES, 5.0);
        wake("gain to 6 dB on the clamp release edge");
        #300;
        power_cycle();
        gain_at_edge(2 + sequencer.HOLD_CYCLES, 5.0);
        wake("gain to 12 dB on the clamp release edge");
        #300;

        // gsel changes in the ready count and on the edge where the wake-up raises READY
        power_cycle();
        into_ready_count();
        set_gsel(1'b0, 6.0);
        wake("gain to 6 dB in the ready count");
        #300;
        power_cycle();
        into_ready_count();
        set_gsel(1'b1, 16.0);
        wake("gain to 12 dB in the ready count");
        #300;
        power_cycle();
        gain_at_edge(2 + sequencer.READY_CYCLES_X4, 5.0);
        wake("gain to 6 dB on the 12 dB READY edge");
        #300;
        power_cycle();
        gain_at_edge(2 + sequencer.READY_CYCLES, 5.0);
        wake("gain to 12 dB on the 6 dB READY edge");
        #300;

        // gsel changed while the clock is stopped, then while stopped in PD
        stop_clock(1'b1);
        #200;
        gsel = 1'b0;
        #300;
        clock_stopped = 1'b0;
        regain("gsel lowered while the clock is stopped");
        #300;
        stop_clock(1'b0);
        #200;
        pd = 1'b1;
        #50;
        gsel = 1'b1;
        #50;
        pd = 1'b0;
        #300;
        clock_stopped = 1'b0;
        wake("gsel raised in PD while the clock is stopped");
        #300;

        // normal wake-ups at 6 dB, the last one long enough to give the final value, then the
        // final value at 12 dB
        set_gsel(1'b0, 9.0);
        regain("gain to 6 dB while running");
        #300;
        power_cycle();
        wake("power cycle");
        #1000;
        power_cycle();
        wake("power cycle");
        #2000;
        final_value(1'b0);
        change_gain(1'b1, 7.0, "gain to 12 dB for the final value");
        #2000;
        final_value(1'b1);
        report();
    end

endmodule
