* cuediffdriver output CM loop: resistive sense, error amplifier, current injection

.subckt cmfb2 vdda vssa pd o1p o1n vop von vref vbn vbp cm2o cm2i

* power-down buffer
xpdi_p pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
xpdi_n pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic inverter

* CM sense
xrs_p vop vcs vssa sky130_fd_pr__res_high_po w=1 l=100 $ about 33 kohm, small load beside 100 kohm
xrs_n von vcs vssa sky130_fd_pr__res_high_po w=1 l=100 $ matched to xrs_p
xcs_p vop vcs sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, sense pole out of the loop
xcs_n von vcs sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matched to xcs_p

* error amplifier, output falling as the output CM rises
xet tail2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 20 uA
xe1 e1 vref tail2 vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ large area for offset, 1 uA/sq
xe2 cm2o vcs tail2 vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xe1
xem1 e1 e1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror input, 10 uA, long so supply ripple barely moves cm2o
xem2 cm2o e1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror output

* CM2 compensation, dominant pole with a zero near the crossover
xccm2 cm2z vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF to vssa, which the steering device is referred to, so supply ripple stays off cm2i
xrcm2 cm2z cm2o vssa sky130_fd_pr__res_high_po w=1 l=30 $ about 10 kohm, zero cancels the output CM pole

* correction into both outputs
* cm2i steers a bounded current. xsa feeds the injection mirror and xsa2 draws from
* the sink drive, both through one limiter, so the injection is at most six times what
* the limiter leaves xsa. The sink drive is a fixed current less what xsa2 draws, so the
* sink takes over as the injection falls. Near the sink's turn-on its diode's pole
* sinks toward zero while the path keeps its gain, which cost the CM2 loop its phase
* margin, so xrsd shares the sink drive: the path's gain now fades with the diode's.
xsl lim vbn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two and a half vbn units, 25 uA, in triode at rest
xsa inj cm2i lim vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, keeps the CM2 crossover between 7 and 24 MHz over the corners
xsa2 sa2 cm2i lim vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xsa, takes all of the sink drive while xsa carries more than it
xia inj inj vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ injection mirror input, wide so xsa keeps its drain at slow_cold
xij_p vop inj vdda vdda sky130_fd_pr__pfet_01v8 w=36 l=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ x6 of the mirror input into vop
xij_n von inj vdda vdda sky130_fd_pr__pfet_01v8 w=36 l=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matched to xij_p
xsf sd vbp vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two vbp units, 20 uA, of which xrsd takes about 10 uA
xsd sd sd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink drive
xrsd sd vssa vssa sky130_fd_pr__res_high_po w=1 l=150 $ about 50 kohm, holds the sink drive's pole near 40 MHz as its diode turns off
xsk_p vop sd vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ x6, at most 45 uA out of vop, as much as the injection adds per uA of xsa
xsk_n von sd vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xsk_p

* output CM rescue
* With both stage-1 outputs high the stage-2 nmos sink more than the bounded
* correction can supply, the output CM falls, the input pair starves and holds them
* there. The stack conducts more than a quarter vbp unit only in that state, and
* then the rescue devices pull both outputs up; in normal operation they are off.
xrd_a rd o1p rx vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1 uA with both gates at vcm1, under half the threshold
xrd_b rx o1n vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xrd_a
xrr rd vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter vbp unit, 2.5 uA threshold
xru_p vop rd vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ rescue, over 1 mA at slow_cold; a third of it left the latch standing at slow_cold_passives_low
xru_n von rd vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to xru_p

* power-down: cm2i to vdda, injection mirror off, sink drive cut from lim and pulled to
* vssa, rescue off; limiter and vbp units are off with the bias
* With cm2i at vdda, xsa and xsa2 on would join the injection mirror's pull-up to the
* sink drive's pull-down through lim, so xpdss opens the xsa2 branch. cm2i at vssa is
* no better: the error amplifier's pair then conducts from its mirror into cm2o.
xpdsw cm2o pdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off-rail switch, holds cm2i defined
xpdss sa2 pdb sd vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the xsa2 branch in power-down, on with 1.3 V of drive otherwise
xpdsi inj pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injection mirror off at once, its diode alone would let it leak for microseconds
xpdsd sd pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink drive to vssa
xpdrd rd pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rescue off, its threshold source is off with vbp


.ends cmfb2
