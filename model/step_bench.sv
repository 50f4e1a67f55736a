`timescale 1ns/1ps

`include "bench_defaults.svh"

// a 1.5 V differential output step at either gain, up and back down with 1 ns edges at the source
module step_bench;

    real vsp, vsn, vref, vop, von;
    logic pd, clamp, gain, bias_ok;

    cuediffdriver_model #(`MODEL_PARAMETERS .STEP(`MODEL_STEP), .SEED(0)) dut (.*);

    localparam real VICM = 0.9;

    real rise;
    real fall;
    real stop;
    real position;
    real half_step;
    integer trace;
    string path;

    initial begin
        if (!$value$plusargs("gain=%b", gain)
            || !$value$plusargs("trace=%s", path) || !$value$plusargs("rise=%f", rise)
            || !$value$plusargs("fall=%f", fall) || !$value$plusargs("stop=%f", stop)) begin
            $display("error: step_bench needs +gain +trace +rise +fall +stop");
            $finish;
        end
        half_step = gain ? 0.09375 : 0.1875;
        trace = $fopen(path, "w");
        vref = 0.9;
        pd = 1'b0;
        clamp = 1'b0;
        vsp = VICM - half_step;
        vsn = VICM + half_step;
        #(rise);
        for (position = -1.0; position < 1.0; position = position + 0.02) begin
            vsp = VICM + position * half_step;
            vsn = VICM - position * half_step;
            #0.01;
        end
        vsp = VICM + half_step;
        vsn = VICM - half_step;
        #(fall - $realtime);
        for (position = 1.0; position > -1.0; position = position - 0.02) begin
            vsp = VICM + position * half_step;
            vsn = VICM - position * half_step;
            #0.01;
        end
        vsp = VICM - half_step;
        vsn = VICM + half_step;
        #(stop - $realtime);
        $fclose(trace);
        $finish;
    end

    always #0.1
        if ($realtime >= rise - 50.0)
            $fdisplay(trace, "%.6e %.9e", $realtime * 1.0e-9, vop - von);

endmodule
