`timescale 1ns/1ps

module cuediffdriver_model #(
    // tt values from the model bench, signoff sim signoff/cuediffdriver.toml model --corner tt,
    // 2026-12-26, extracted core with bias and fbnet on their schematics, before the core
    // switches part of each Cc out at 12 dB

    // open loop at 6 dB, A(s) = GAIN_DC (1 - s/wz) / ((1 + s/wp1) (1 + s/wp2)); at tt the fit places a
    // left half-plane doublet below the crossover, which stands in for the rise of |A| above the
    // one-pole line there
    parameter real GAIN_DC = 25835.6,
    parameter real POLE1_HZ = 5987.72,
    parameter real POLE2_HZ = 73.5890e6,
    parameter real ZERO_HZ = -33.0339e6,        // negative in the left half-plane, never 0

    // summing node and feedback network at 6 dB, per side; Cin and Gin include the loading of
    // fbnet itself, and the selection resistance lies between the tap and the core input and
    // carries no DC current
    parameter real INPUT_CAPACITANCE = 2.34929e-12,
    parameter real INPUT_CONDUCTANCE = 43.4934e-6,  // read at the closed-loop bandwidth
    parameter real INPUT_RESISTANCE = 963.887,
    parameter real FEEDBACK_RESISTANCE = 2029.24,
    parameter real SELECTION_RESISTANCE = 16.5911,
    parameter real SOURCE_RESISTANCE = 50.0,

    // stage-1 limits in V/s, scaled so that the 20 to 80 percent slew of the differential
    // output matches the transistors (236.3 and 231.1 V/us at tt)
    parameter real SLEW_RISE = 170.353e6,
    parameter real SLEW_FALL = 167.634e6,

    // differential at the source, in V/rtHz
    parameter real NOISE_DENSITY = 11.9822e-9,

    // the 12 dB set, selected by gain and fitted in the same run; the split of the string at
    // tap T4 is given at its design values, where the run measured 558.0 and 2435.1 ohm, and
    // the slew limits match 109.4 and 108.6 V/us
    parameter real GAIN_DC_X4 = 30087.7,
    parameter real POLE1_HZ_X4 = 5269.45,
    parameter real POLE2_HZ_X4 = 60.9165e6,
    parameter real ZERO_HZ_X4 = -36.2898e6,
    parameter real INPUT_CAPACITANCE_X4 = 2.36108e-12,
    parameter real INPUT_CONDUCTANCE_X4 = 19.2248e-6,
    parameter real INPUT_RESISTANCE_X4 = 550.0,
    parameter real FEEDBACK_RESISTANCE_X4 = 2400.0,
    parameter real SELECTION_RESISTANCE_X4 = 41.4779,
    parameter real SLEW_RISE_X4 = 101.735e6,
    parameter real SLEW_FALL_X4 = 100.941e6,
    parameter real NOISE_DENSITY_X4 = 9.5113e-9,

    // wake-up, in seconds; RECOVERY is not fitted by the bench, and at tt the transistors'
    // output passes half its final value 29 ns after the clamp falls (wakeup bench, extracted
    // core) where the model's does at 32 ns
    parameter real BIAS_START = 81.8084e-9,
    parameter real RECOVERY = 30.0e-9,
    parameter real LOAD_TIME_CONSTANT = 100.0e-9,

    // 50 ps is a third of the fastest time constant the fit allows (wp2 at 1 GHz, 160 ps),
    // and fourth-order steps of it keep the closed-loop bandwidth within 0.01 percent
    parameter real STEP = 50.0e-12,

    // 0 turns the noise off
    parameter int SEED = 0
) (
    input  real  vsp,
    input  real  vsn,
    input  real  vref,
    input  logic pd,
    input  logic clamp,
    input  logic gain,
    output real  vop,
    output real  von,
    output logic bias_ok
);

    localparam real TWO_PI = 6.283185307179586;

    // differential states: summing node, dominant-pole stage, second-pole stage
    real summing;
    real stage1;
    real stage2;

    real vd;
    real vcm;
    real source;
    real noise;
    real load_decay;
    integer noise_state;

    // selected parameter set
    logic high_gain;
    real pole1;
    real pole2;
    real gain_dc;
    real zero_ratio;
    real drive_rate;
    real output_rate;
    real node_rate_scale;
    real slew_rise;
    real slew_fall;
    real noise_sigma_low;
    real noise_sigma_high;

    logic acting;
    logic released;
    realtime pd_fall;
    realtime release_time;

    // the summing node in Thevenin form: the tap sees the source side and the feedback side in
    // parallel, and reaches the core input through the selection resistance
    task select(input logic high);
        real source_side, feedback, parallel, through, capacitance, conductance;
        high_gain = high;
        if (high) begin
            gain_dc = GAIN_DC_X4;
            pole1 = TWO_PI * POLE1_HZ_X4;
            pole2 = TWO_PI * POLE2_HZ_X4;
            zero_ratio = POLE2_HZ_X4 / ZERO_HZ_X4;
            source_side = SOURCE_RESISTANCE + INPUT_RESISTANCE_X4;
            feedback = FEEDBACK_RESISTANCE_X4;
            through = SELECTION_RESISTANCE_X4;
            capacitance = INPUT_CAPACITANCE_X4;
            conductance = INPUT_CONDUCTANCE_X4;
            slew_rise = SLEW_RISE_X4;
            slew_fall = SLEW_FALL_X4;
        end else begin
            gain_dc = GAIN_DC;
            pole1 = TWO_PI * POLE1_HZ;
            pole2 = TWO_PI * POLE2_HZ;
            zero_ratio = POLE2_HZ / ZERO_HZ;
            source_side = SOURCE_RESISTANCE + INPUT_RESISTANCE;
            feedback = FEEDBACK_RESISTANCE;
            through = SELECTION_RESISTANCE;
            capacitance = INPUT_CAPACITANCE;
            conductance = INPUT_CONDUCTANCE;
            slew_rise = SLEW_RISE;
            slew_fall = SLEW_FALL;
        end
        parallel = source_side * feedback / (source_side + feedback);
        through = 1.0 / (parallel + through);
        drive_rate = parallel / source_side * through / capacitance;
        output_rate = parallel / feedback * through / capacitance;
        node_rate_scale = (through + conductance) / capacitance;
    endtask

    // Icarus spends more on a call than on the arithmetic, so the state equations
    // are written out once here rather than as one function each
    task rates(input real node, input real first, input real second, input real drive, input logic live,
               output real node_rate, output real first_rate, output real second_rate);
        real output_vd;

        // A(s) as second - (1/wz) d(second)/dt
        output_vd = second - zero_ratio * (first - second);

        // Cin d(summing)/dt, from the tap's Thevenin source through the selection, less what
        // the core's input conductance Gin takes
        node_rate = drive_rate * drive - output_rate * output_vd - node_rate_scale * node;

        if (live) begin
            first_rate = pole1 * (gain_dc * node - first);
            if (first_rate > slew_rise)
                first_rate = slew_rise;
            if (first_rate < -slew_fall)
                first_rate = -slew_fall;
            second_rate = pole2 * (first - second);
        end else begin
            first_rate = 0.0;
            second_rate = 0.0;
        end
    endtask

    // classical fourth-order Runge-Kutta; outside acting the stages stand still at vd
    task advance(input real drive, input logic live);
        real n1, n2, n3, n4;
        real f1, f2, f3, f4;
        real s1, s2, s3, s4;
        rates(summing, stage1, stage2, drive, live, n1, f1, s1);
        rates(summing + STEP / 2.0 * n1, stage1 + STEP / 2.0 * f1, stage2 + STEP / 2.0 * s1, drive, live, n2, f2, s2);
        rates(summing + STEP / 2.0 * n2, stage1 + STEP / 2.0 * f2, stage2 + STEP / 2.0 * s2, drive, live, n3, f3, s3);
        rates(summing + STEP * n3, stage1 + STEP * f3, stage2 + STEP * s3, drive, live, n4, f4, s4);
        summing = summing + STEP / 6.0 * (n1 + 2.0 * n2 + 2.0 * n3 + n4);
        stage1 = stage1 + STEP / 6.0 * (f1 + 2.0 * f2 + 2.0 * f3 + f4);
        stage2 = stage2 + STEP / 6.0 * (s1 + 2.0 * s2 + 2.0 * s3 + s4);
    endtask

    initial begin
        summing = 0.0;
        stage1 = 0.0;
        stage2 = 0.0;
        vd = 0.0;
        vcm = 0.0;
        noise = 0.0;
        noise_state = SEED;

        // a localparam with a system function is evaluated again at every use in Icarus
        noise_sigma_low = NOISE_DENSITY / $sqrt(2.0 * STEP);
        noise_sigma_high = NOISE_DENSITY_X4 / $sqrt(2.0 * STEP);
        load_decay = $exp(-STEP / LOAD_TIME_CONSTANT);
        select(1'b0);

        acting = 1'b0;
        released = 1'b0;
        bias_ok = 1'b0;
        pd_fall = 0.0;
        release_time = 0.0;
        vop = 0.0;
        von = 0.0;
    end

    // bias off at once with pd
    always @(pd)
        if (pd !== 1'b0)
            bias_ok = 1'b0;

    always begin
        #(STEP * 1.0e9);

        // bias up BIAS_START after pd falls, timed here because pd often changes
        // in the same time step, and the order of the two blocks is not defined
        if (pd !== 1'b0) begin
            bias_ok = 1'b0;
            pd_fall = $realtime;
        end else if (!bias_ok && ($realtime - pd_fall) * 1.0e-9 >= BIAS_START) begin
            bias_ok = 1'b1;
        end

        // release from the clamp, then overload recovery
        if (clamp === 1'b0 && bias_ok) begin
            if (!released)
                release_time = $realtime;
            released = 1'b1;
        end else begin
            released = 1'b0;
        end
        if (released && !acting && ($realtime - release_time) * 1.0e-9 >= RECOVERY) begin
            acting = 1'b1;
            stage1 = vd;
            stage2 = vd;
        end
        if (!released)
            acting = 1'b0;

        // a gain change keeps every state, so the output settles from where it was
        if ((gain === 1'b1) !== high_gain)
            select(gain === 1'b1);

        // source with its input noise
        if (SEED != 0)
            noise = (high_gain ? noise_sigma_high : noise_sigma_low) * $dist_normal(noise_state, 0, 1000000) / 1.0e6;
        source = vsp - vsn + noise;

        advance(source, acting);

        if (acting) begin
            vd = stage2 - zero_ratio * (stage1 - stage2);
            vcm = vref;
        end else if (clamp !== 1'b0) begin
            vd = 0.0;
            vcm = vref;
        end else if (!bias_ok) begin
            // nothing drives the outputs, which sink to vssa through the load
            vd = vd * load_decay;
            vcm = vcm * load_decay;
        end
        if (!acting) begin
            stage1 = vd;
            stage2 = vd;
        end

        vop = vcm + vd / 2.0;
        von = vcm - vd / 2.0;
    end

endmodule
