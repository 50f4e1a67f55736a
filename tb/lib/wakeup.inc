* wake-up from power-down with the sequencer, circuit of the wakeup decks
* gsel_level: gain select level; source_half: source offset per side from vicm

vdda vdda 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 100

* 50 MHz bench clock and pd, falling at 1 us
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_s clk 100
vpd pd_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pd_s pd 1k

* gain select held at gsel_level, and the source at source_half per side
vgsel gsel_s 0 {gsel_level}
rgsel gsel_s gsel 1k
vsp sp 0 {vicm+source_half}
vsn sn 0 {vicm-source_half}
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp gain bias_ok cuediffdriver
xseq clk pd bias_ok gsel clamp ready gain wake_cosim
cready ready 0 20f

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p
