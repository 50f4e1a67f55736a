`timescale 1ns/1ps

`include "bench_defaults.svh"

// small sines one after another, each settled and then correlated over whole periods
module sine_bench;

    real vsp, vsn, vref, vop, von;
    logic pd, clamp, gain, bias_ok;

    cuediffdriver_model #(`MODEL_PARAMETERS .STEP(`MODEL_STEP), .SEED(0)) dut (.*);

    localparam real VICM = 0.9;
    localparam real TWO_PI = 6.283185307179586;

    real amplitude;
    real sample;
    real settle;
    real window;
    real frequency;
    real phase;
    real in_phase;
    real quadrature;
    real periods;
    real measured;
    real first_gain;
    real cutoff;
    integer count;
    integer list;
    string path;

    initial begin
        if (!$value$plusargs("gain=%b", gain)
            || !$value$plusargs("frequencies=%s", path) || !$value$plusargs("amplitude=%f", amplitude)
            || !$value$plusargs("settle=%f", settle)
            || !$value$plusargs("window=%f", window) || !$value$plusargs("until=%f", cutoff)) begin
            $display("error: sine_bench needs +gain +frequencies +amplitude +settle +window +until");
            $finish;
        end
        sample = `MODEL_STEP * 1.0e9;
        first_gain = 0.0;
        list = $fopen(path, "r");
        if (list == 0) begin
            $display("error: cannot read %s", path);
            $finish;
        end

        // awake and released before the first sine
        vref = 0.9;
        vsp = VICM;
        vsn = VICM;
        pd = 1'b0;
        clamp = 1'b0;
        wait (bias_ok === 1'b1);
        #(settle);

        // offset by half a sample from the model's own steps
        #(sample / 2.0);
        while ($fscanf(list, "%f", frequency) == 1) begin
            periods = $ceil(window * 1.0e-9 * frequency);
            in_phase = 0.0;
            quadrature = 0.0;
            count = 0;
            phase = 0.0;
            while (phase < TWO_PI * (settle * 1.0e-9 * frequency + periods)) begin
                vsp = VICM + amplitude / 2.0 * $sin(phase);
                vsn = VICM - amplitude / 2.0 * $sin(phase);
                #(sample);
                phase = phase + TWO_PI * frequency * sample * 1.0e-9;
                if (phase >= TWO_PI * settle * 1.0e-9 * frequency) begin
                    in_phase = in_phase + (vop - von) * $sin(phase);
                    quadrature = quadrature + (vop - von) * $cos(phase);
                    count = count + 1;
                end
            end
            measured = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / count / amplitude;
            $display("point %.9e %.9e", frequency, measured);

            // the sweep ends at the first point below cutoff times the first
            if (first_gain == 0.0)
                first_gain = measured;
            else if (measured < cutoff * first_gain)
                break;
        end
        $fclose(list);
        $finish;
    end

endmodule
