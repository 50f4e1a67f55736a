`timescale 1ns/1ps

`include "bench_defaults.svh"

// 0.375 V differential at the source, stepped up and back down with 1 ns edges
module step_bench;

    real vsp, vsn, vref, vop, von;
    logic pd, clamp, bias_ok;

    cuediffdriver_model #(`MODEL_PARAMETERS .STEP(`MODEL_STEP), .SEED(0)) dut (.*);

    localparam real VICM = 0.9;
    localparam real HALF_STEP = 0.1875;

    real rise;
    real fall;
    real stop;
    real position;
    integer trace;
    string path;

    initial begin
        if (!$value$plusargs("trace=%s", path) || !$value$plusargs("rise=%f", rise)
            || !$value$plusargs("fall=%f", fall) || !$value$plusargs("stop=%f", stop)) begin
            $display("error: step_bench needs +trace +rise +fall +stop");
            $finish;
        end
        trace = $fopen(path, "w");
        vref = 0.9;
        pd = 1'b0;
        clamp = 1'b0;
        vsp = VICM - HALF_STEP;
        vsn = VICM + HALF_STEP;
        #(rise);
        for (position = -1.0; position < 1.0; position = position + 0.02) begin
            vsp = VICM + position * HALF_STEP;
            vsn = VICM - position * HALF_STEP;
            #0.01;
        end
        vsp = VICM + HALF_STEP;
        vsn = VICM - HALF_STEP;
        #(fall - $realtime);
        for (position = 1.0; position > -1.0; position = position - 0.02) begin
            vsp = VICM + position * HALF_STEP;
            vsn = VICM - position * HALF_STEP;
            #0.01;
        end
        vsp = VICM - HALF_STEP;
        vsn = VICM + HALF_STEP;
        #(stop - $realtime);
        $fclose(trace);
        $finish;
    end

    always #0.1
        if ($realtime >= rise - 50.0)
            $fdisplay(trace, "%.6e %.9e", $realtime * 1.0e-9, vop - von);

endmodule
