* full-scale wake-up with the sequencer, circuit of the wakefull decks
* source_half: source offset per side from vicm, reached by a ramp from rest

vdda vdda 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 100

* running from rest, the source ramps to its level in 0.3 us and holds; pd rises at 1 us
* and falls at 1.2 us, so the wake-up starts with the source at the level that the ramp reached
vpd pd_s 0 pwl(0 0 1u 0 1.001u {vdd} 1.2u {vdd} 1.201u 0)
rpd pd_s pd 1k
vsp sp 0 pwl(0 {vicm} 0.3u {vicm+source_half})
vsn sn 0 pwl(0 {vicm} 0.3u {vicm-source_half})
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

* The sequencer holds clamp high from time zero until its count has run, so until pd
* rises a bench switch holds the clamp line low and the ramp starts from a running
* amplifier. The clock starts with pd, which resets the sequencer. Its 1 ns edges and the
* 5 ns step limit of the run nearly halve its time against 100 ps edges and a 1 ns limit.
vclk clk_s 0 pulse(0 {vdd} 1.005u 1n 1n 9n 20n)
rclk clk_s clk 100
vgsel gsel_s 0 0
rgsel gsel_s gsel 1k
vrelease release 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
srelease clamp 0 release 0 release_switch
.model release_switch sw vt=0.9 vh=0.1 ron=1 roff=1e12

xdut vdda 0 vip vin vop von vref pd clamp gain bias_ok cuediffdriver
xseq clk pd bias_ok gsel clamp ready gain wake_cosim
cready ready 0 20f

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p
