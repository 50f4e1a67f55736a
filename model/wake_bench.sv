`timescale 1ns/1ps

`include "bench_defaults.svh"

// wake-up from power-down with the sequencer, as the transistor wakeup bench does it, with
// gsel held from the start so that the sequencer sets the gain during the clamp hold
module wake_bench;

    real vsp, vsn, vref, vop, von;
    logic pd, clamp, gain, bias_ok, clk, ready, gain_select;

    cuediffdriver_model #(`MODEL_PARAMETERS .STEP(`MODEL_STEP), .SEED(0)) dut (.*);
    wake_sequencer sequencer (.clk, .pd, .bias_ok, .gsel(gain_select), .clamp, .ready, .gain);

    real release_at;
    real stop;
    integer trace;
    string path;

    initial begin
        if (!$value$plusargs("gain=%b", gain_select)
            || !$value$plusargs("trace=%s", path) || !$value$plusargs("release=%f", release_at)
            || !$value$plusargs("stop=%f", stop)) begin
            $display("error: wake_bench needs +gain +trace +release +stop");
            $finish;
        end
        trace = $fopen(path, "w");
        vref = 0.9;
        vsp = 0.9 + (gain_select ? 0.09375 : 0.1875);
        vsn = 0.9 - (gain_select ? 0.09375 : 0.1875);
        pd = 1'b1;
        #(release_at);
        pd = 1'b0;
        #(stop - release_at);
        $fclose(trace);
        $finish;
    end

    // 50 MHz, first rising edge at 5 ns
    initial begin
        clk = 1'b0;
        #5;
        forever begin
            clk = 1'b1;
            #10;
            clk = 1'b0;
            #10;
        end
    end

    always @(posedge bias_ok)
        $display("event bias_ok %.6e", $realtime * 1.0e-9);
    always @(negedge clamp)
        $display("event clamp_off %.6e", $realtime * 1.0e-9);
    always @(posedge ready)
        $display("event ready %.6e", $realtime * 1.0e-9);

    always #0.1
        if ($realtime >= release_at)
            $fdisplay(trace, "%.6e %.9e %.9e", $realtime * 1.0e-9, vop - von, (vop + von) / 2.0 - vref);

endmodule
