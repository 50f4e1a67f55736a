`timescale 1ns/1ps

// the tt defaults at 12 dB, then a switch to 6 dB and back while running
module model_gain;

    real vsp, vsn, vref, vop, von;
    logic pd, clamp, gain, bias_ok;

    cuediffdriver_model #(.BIAS_START(50.0e-9), .RECOVERY(30.0e-9), .SEED(0)) dut (.*);

    integer trace;

    task report(input string name);
        $display("%s %.9e %.9e", name, vop, von);
    endtask

    initial begin
        trace = $fopen("gain.dat", "w");
        vref = 0.9;
        vsp = 0.9 + 0.09375;
        vsn = 0.9 - 0.09375;
        pd = 1'b0;
        clamp = 1'b0;
        gain = 1'b1;
        #600 report("high");

        gain = 1'b0;
        #0.1 report("switched_low");
        #499.9 report("low");

        gain = 1'b1;
        #500 report("high_again");
        $fclose(trace);
        $finish;
    end

    always #0.1
        if ($realtime > 550.0)
            $fdisplay(trace, "%.6e %.9e", $realtime * 1.0e-9, vop - von);

endmodule
