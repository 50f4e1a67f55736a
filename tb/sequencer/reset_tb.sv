`timescale 1ns/1ps

module reset_tb;

    localparam real HALF_PERIOD_NS = 10.0;
    localparam int  CASES = 6;

    // one sequencer for each way into reset, every one from unknown flops
    //   0  pd high from time zero
    //   1  pd raised with the clock running
    //   2  bias_ok lowered with the clock running
    //   3  pd raised with the clock stopped high
    //   4  bias_ok lowered with the clock stopped low
    //   5  bias_ok low from time zero with the clock running, a power-up with pd low
    logic [CASES-1:0] clk = 6'b001000;
    logic [CASES-1:0] pd = 6'b000001;
    logic [CASES-1:0] bias_ok = 6'b011111;
    logic [CASES-1:0] clamp;
    logic [CASES-1:0] ready;
    logic [CASES-1:0] gain;
    logic [CASES-1:0] clock_running = 6'b100111;
    logic [CASES-1:0] reset_later = 6'b011110;

    // gsel high throughout, so that a gain register left out of the reset reads 1
    logic [CASES-1:0] gsel = 6'b111111;

    for (genvar index = 0; index < CASES; index++) begin : dut
        wake_sequencer sequencer (
            .clk(clk[index]),
            .pd(pd[index]),
            .bias_ok(bias_ok[index]),
            .gsel(gsel[index]),
            .clamp(clamp[index]),
            .ready(ready[index]),
            .gain(gain[index])
        );
    end

    always begin
        #(HALF_PERIOD_NS);
        clk = clk ^ clock_running;
    end

    int unknown_outputs = 0;
    int wrong_values = 0;
    int unknown_at_start = 0;

    // $isunknown of a concatenation reads 1 for known bits in some Icarus expressions
    function logic known(input logic value);
        known = value === 1'b0 || value === 1'b1;
    endfunction

    task check_reset(input int index, input string when);
        if (!known(clamp[index])) begin
            unknown_outputs++;
            $display("case %0d, %s: clamp %b", index, when, clamp[index]);
        end else if (clamp[index] !== 1'b1) begin
            wrong_values++;
            $display("case %0d, %s: clamp low in reset", index, when);
        end
        if (!known(ready[index])) begin
            unknown_outputs++;
            $display("case %0d, %s: ready %b", index, when, ready[index]);
        end else if (ready[index] !== 1'b0) begin
            wrong_values++;
            $display("case %0d, %s: ready high in reset", index, when);
        end
        if (!known(gain[index])) begin
            unknown_outputs++;
            $display("case %0d, %s: gain %b", index, when, gain[index]);
        end else if (gain[index] !== 1'b0) begin
            wrong_values++;
            $display("case %0d, %s: 12 dB in reset", index, when);
        end
    endtask

    initial begin
        int index;

        // running clocks fill the released synchronisers, while the counts stay unknown
        #100;
        for (index = 0; index < CASES; index++)
            if (reset_later[index] && !known(clamp[index]) && !known(ready[index]))
                unknown_at_start++;

        pd[1] = 1'b1;
        bias_ok[2] = 1'b0;
        pd[3] = 1'b1;
        bias_ok[4] = 1'b0;

        #(2.0 * HALF_PERIOD_NS + 1.0);
        for (index = 0; index < CASES; index++)
            check_reset(index, "one period into reset");
        #(2.0 * HALF_PERIOD_NS);
        for (index = 0; index < CASES; index++)
            check_reset(index, "two periods into reset");

        $display("unknown_at_start = %0d", unknown_at_start);
        $display("wrong_values = %0d", wrong_values);
        $display("unknown_outputs = %0d", unknown_outputs);

        // a sequencer that did not start unknown has not been tested from an unknown state
        if (unknown_at_start != $countones(reset_later))
            $fatal(1, "%0d of %0d sequencers unknown before their reset", unknown_at_start, $countones(reset_later));
        if (wrong_values > 0)
            $fatal(1, "%0d outputs at the wrong value in reset", wrong_values);
        $finish;
    end

endmodule
