* wake sequencer rtl run through d_cosim and icarus

.subckt wake_cosim clk pd bias_ok gsel clamp ready gain

* the input bridges switch at one threshold, because between two thresholds
* a bridge outputs x and icarus takes both 0 to x and x to 1 as rising edges,
* which clocks the counter twice a period
.model wake_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model wake_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_sequencer.vvp"] delay=10p
.model wake_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

* vectors follow the module port order
ain [clk pd bias_ok gsel] [clk_d pd_d bias_ok_d gsel_d] wake_in ; 10 ps delay, small against the 20 ns period
alogic [clk_d pd_d bias_ok_d gsel_d] [clamp_d ready_d gain_d] wake_rtl ; 10 ps delay, small against the 20 ns period
aout [clamp_d ready_d gain_d] [clamp_a ready_a gain_a] wake_out ; 100 ps edges of a fast logic output

rclamp clamp_a clamp 500 ; output resistance of a small logic driver
rready ready_a ready 500 ; output resistance of a small logic driver
rgain gain_a gain 500 ; output resistance of a small logic driver

.ends wake_cosim
