`timescale 1ns/1ps

// power-down, bias start, clamp, release and a failed bias, with round parameters
module model_behaviour;

    real vsp, vsn, vref, vop, von;
    logic pd, clamp, gain, bias_ok;

    cuediffdriver_model #(
        .GAIN_DC(1.0e4), .INPUT_RESISTANCE(950.0), .FEEDBACK_RESISTANCE(2000.0),
        .BIAS_START(150.0e-9), .RECOVERY(30.0e-9), .SEED(0)
    ) dut (.*);

    task report(input string name);
        $display("%s %.9e %.9e %0d", name, vop, von, bias_ok);
    endtask

    initial begin
        vref = 0.9;
        gain = 1'b0;
        vsp = 0.9 + 0.1875;
        vsn = 0.9 - 0.1875;
        pd = 1'b1;
        clamp = 1'b1;
        #90 report("off");

        pd = 1'b0;
        #149 report("before_bias");
        #2 report("after_bias");

        #260 report("clamped");
        clamp = 1'b0;
        #25 report("recovering");
        #275 report("running");

        pd = 1'b1;
        #0.001 report("pd_again");
        #500 report("collapsed");

        // bias never comes up, clamp released
        #500 report("still_off");
        $finish;
    end

    // bias_ok falls in the same time step as pd
    always @(posedge pd)
        #0 if (bias_ok !== 1'b0) $display("bias_ok_late");

endmodule
