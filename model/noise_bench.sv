`timescale 1ns/1ps

`include "bench_defaults.svh"

// the source held at its common mode, the output sampled once a nanosecond
module noise_bench;

    real vsp, vsn, vref, vop, von;
    logic pd, clamp, gain, bias_ok;

    cuediffdriver_model #(`MODEL_PARAMETERS .STEP(`MODEL_STEP), .SEED(12345)) dut (.*);

    real start;
    real stop;
    integer trace;
    string path;

    initial begin
        if (!$value$plusargs("gain=%b", gain)
            || !$value$plusargs("trace=%s", path) || !$value$plusargs("start=%f", start)
            || !$value$plusargs("stop=%f", stop)) begin
            $display("error: noise_bench needs +gain +trace +start +stop");
            $finish;
        end
        trace = $fopen(path, "w");
        vref = 0.9;
        vsp = 0.9;
        vsn = 0.9;
        pd = 1'b0;
        clamp = 1'b0;
        #(stop);
        $fclose(trace);
        $finish;
    end

    always #1
        if ($realtime > start)
            $fdisplay(trace, "%.6e %.9e", $realtime * 1.0e-9, vop - von);

endmodule
