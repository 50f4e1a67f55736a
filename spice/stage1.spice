* cuediffdriver first stage: telescopic cascode, dual-difference-pair CM detector, slew boost

.subckt stage1 vdda vssa pd clamp inp inn o1p o1n vbn vbp vcm1 cm1o cm1i

* power-down buffer
xpdi_p pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
xpdi_n pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic inverter

* tail, 30 units of 10 uA
xtail1 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 300 uA in vbn units, repeated so the ratio holds
xtail2 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail3 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail4 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail5 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail6 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail7 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail8 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail9 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail10 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail11 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail12 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail13 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail14 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail15 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail16 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail17 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail18 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail19 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail20 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail21 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail22 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail23 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail24 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail25 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail26 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail27 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail28 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail29 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xtail30 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit

* input pair
xin_p d1p inp tail vssa sky130_fd_pr__nfet_01v8 w=288 l=1.2 ad=83.52 as=83.52 pd=576.58 ps=576.58 $ 0.5 uA/sq at tt, 346 um2 so 1/f stays below thermal at 1 MHz
xin_n d1n inn tail vssa sky130_fd_pr__nfet_01v8 w=288 l=1.2 ad=83.52 as=83.52 pd=576.58 ps=576.58 $ matched to xin_p

* nmos cascodes
xcn_p o1p vbcn d1p vssa sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1.6 uA/sq keeps vgs low for the pair drain headroom
xcn_n o1n vbcn d1n vssa sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xcn_p

* pmos cascodes
xcp_p o1p vbcp pa_p vdda sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ low vsg so the load keeps 0.3 V
xcp_n o1n vbcp pa_n vdda sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to xcp_p

* pmos loads: a fixed part on vbp and a larger part that the CM1 loop steers. The
* steered part absorbs the mismatch between the tail's vbn and the loads' vbp, each
* copied from one reference unit in bias, so the stage-1 output CM stays near vcm1,
* and with it the stage-2 quiescent current and the differential margin. With 45 of
* 145 uA steered, mismatch moved that CM by about 60 mV at one sigma; with all of it steered
* the CM1 margin at 12 dB fell below 55 degrees.
xlf_p1 pa_p vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four vbp units, 40 uA, long for 1/f noise
xlf_p2 pa_p vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ repeated unit
xlf_p3 pa_p vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ repeated unit
xlf_p4 pa_p vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ repeated unit
xlf_n1 pa_n vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four vbp units, 40 uA
xlf_n2 pa_n vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ repeated unit
xlf_n3 pa_n vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ repeated unit
xlf_n4 pa_n vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ repeated unit
xld_p pa_p cm1i vdda vdda sky130_fd_pr__pfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ steered part, 112.5 uA, 5.625 times xcmd, so that the loads match the tail with the stage-1 CM about 25 mV below vcm1 (extracted, nominal)
xld_n pa_n cm1i vdda vdda sky130_fd_pr__pfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ matched to xld_p

* cascode bias
xbcn_s vbcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one vbp unit, 10 uA
xbcn_d vbcn vbcn tail vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source on the tail, so the pair keeps Vds near Vdsat + 0.15 V at every corner
xbcp_s vbcp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one vbn unit, 10 uA
xbcp_d vbcp vbcp vdda vdda sky130_fd_pr__pfet_01v8 w=0.7 l=1 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ vsg about 1.55 V so the loads keep 0.3 V

* CM1 detector, two difference pairs against vcm1
* Source resistors keep each pair linear over the stage-1 swing that a full
* output needs, and a shared tail keeps the reading monotonic when one input
* falls far below vcm1. They also set the CM1 crossover (about 13 MHz at tt),
* which is the CM1 loop's own compensation, apart from Cc.
xddt_a ta vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 20 uA
xddt_b tb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 20 uA
xdd_ao vdda o1p sa1 vssa sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion keeps the tail above 0.1 V
xdd_ar cm1o vcm1 sa2 vssa sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xdd_ao
xdd_bo vdda o1n sb1 vssa sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xdd_ao
xdd_br cm1o vcm1 sb2 vssa sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xdd_ao
xrdd_a1 sa1 ta vssa sky130_fd_pr__res_high_po w=1 l=27 $ about 9 kohm, linear over about 0.2 V so the detector reads the stage-1 CM at full DC output
xrdd_a2 sa2 ta vssa sky130_fd_pr__res_high_po w=1 l=27 $ matched to xrdd_a1
xrdd_b1 sb1 tb vssa sky130_fd_pr__res_high_po w=1 l=27 $ matched to xrdd_a1
xrdd_b2 sb2 tb vssa sky130_fd_pr__res_high_po w=1 l=27 $ matched to xrdd_a1
xcmd cm1o cm1o vdda vdda sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.71 as=3.71 pd=26.18 ps=26.18 $ 20 uA, 1/5.625 of a steered load

* slew boost, detector for inp above inn
* The pull-down is cascoded on vbcn. Without it the boost dragged the falling
* output to ground, and through the triode cascode and pair it pulled the tail
* down, so the other half sank the rising side and the loop locked with the
* output short of its value (wakeup at slow_cold).
xsbt_p sbtp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three units, 30 uA, so the boost holds at slow_cold with the drawn wiring
xsbd_p1 sbp inp sbtp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/16 of its partner, 1.2 uA when balanced
xsbd_p2 vdda inn sbtp vssa sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide side of the offset pair
xsbz_p sbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA dead zone, mirrors carry nothing when balanced
xsbm_p sbp sbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror input
xsbu_p o1n sbp vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ x20 push into the rising side, 0.3 um against drain-induced leakage in power-down
xsbc_p sbnp sbp vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.3 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ x1.75 copy, so the x10 pull about matches the x20 push and the stage-1 CM holds through a step
xsbk_p sbnp sbnp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror input
xsbr_p sbnp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter vbn unit, 2.5 uA, empties the mirror input when the boost lets go
xsbx_p o1p vbcn sblp vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode on vbcn stops the pull-down near 0.4 V
xsbl_p sblp sbnp vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ x10 pull from the falling side

* slew boost, detector for inn above inp
xsbt_n sbtn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three units, 30 uA, so the boost holds at slow_cold with the drawn wiring
xsbd_n1 sbn inn sbtn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/16 of its partner, 1.2 uA when balanced
xsbd_n2 vdda inp sbtn vssa sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide side of the offset pair
xsbz_n sbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA dead zone, mirrors carry nothing when balanced
xsbm_n sbn sbn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror input
xsbu_n o1p sbn vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ x20 push into the rising side, 0.3 um against drain-induced leakage in power-down
xsbc_n sbnn sbn vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.3 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ x1.75 copy, so the x10 pull about matches the x20 push and the stage-1 CM holds through a step
xsbk_n sbnn sbnn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror input
xsbr_n sbnn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter vbn unit, 2.5 uA, empties the mirror input when the boost lets go
xsbx_n o1n vbcn sbln vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode on vbcn stops the pull-down near 0.4 V
xsbl_n sbln sbnn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ x10 pull from the falling side

* output floor
* A follower on vbcn holds each stage-1 output near the edge of its cascode's saturation,
* above the tail. Without it the boost pull-down, or a stage 2 asking for more than its
* quiescent current, held an output at ground after the clamp released or at full scale,
* where that half of the pair cannot conduct and the other half sinks the tail current
* that should raise the opposite output. The switches open the follower in power-down and
* while the clamp holds, so that it never fights the stage-2 hold devices.
xflg_p1 flg_p pd vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ open in power-down, under 0.2 kohm while running
xflg_p2 fld_p clamp flg_p vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ open while the clamp holds o1p at vssa
xfl_p fld_p vbcn o1p vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 220 uA at tt with o1p down at the tail; w=20 l=0.5 cost 5 dB more loop gain at fast_hot through its leak at rest
xflg_n1 flg_n pd vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xflg_p1
xflg_n2 fld_n clamp flg_n vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xflg_p2
xfl_n fld_n vbcn o1n vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xfl_p

* power-down: load and boost gates to vdda
xpdsw cm1o pdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off-rail switch for the loads
xpdsb_p sbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the dead-zone source is off in power-down, so the boost gates would float
xpdsb_n sbn pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same for the other detector


.ends stage1
