`timescale 1ns/1ps

// fast open loop, so that the limits alone set the edges; the fall is twice the rise
module model_slew;

    real vsp, vsn, vref, vop, von;
    logic pd, clamp, gain, bias_ok;

    cuediffdriver_model #(
        .GAIN_DC(1.0e5), .POLE1_HZ(1.0e4), .POLE2_HZ(1.0e9), .ZERO_HZ(-1.0e10),
        .INPUT_CAPACITANCE(0.2e-12), .SLEW_RISE(100.0e6), .SLEW_FALL(200.0e6),
        .BIAS_START(50.0e-9), .SEED(0)
    ) dut (.*);

    integer trace;

    initial begin
        trace = $fopen("slew.dat", "w");
        vref = 0.9;
        gain = 1'b0;
        pd = 1'b0;
        clamp = 1'b0;
        vsp = 0.9 - 0.1875;
        vsn = 0.9 + 0.1875;
        #300;
        vsp = 0.9 + 0.1875;
        vsn = 0.9 - 0.1875;
        #300;
        vsp = 0.9 - 0.1875;
        vsn = 0.9 + 0.1875;
        #300;
        $fclose(trace);
        $finish;
    end

    always #0.1
        if ($realtime > 200.0)
            $fdisplay(trace, "%.6e %.9e", $realtime * 1.0e-9, vop - von);

endmodule
