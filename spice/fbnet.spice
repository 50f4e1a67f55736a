* cuediffdriver feedback network, typed out by spice/fbnet.py

.subckt fbnet vdda vssa gain vip vin inp inn vop von

* selects, t2 while gain is low and t4 while it is high
xinv_t2_p select_t2 gain vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ small, drives four gates
xinv_t2_n select_t2 gain vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08 $ small, drives four gates
xinv_t4_p select_t4 select_t2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ small, drives four gates
xinv_t4_n select_t4 select_t2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08 $ small, drives four gates

* string p: pin, T4 at 550 ohm, T2 at 950 ohm, 2950 ohm to the opposite output
xrp_1 vip sp_1 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_2 sp_1 sp_2 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_3 sp_2 sp_3 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_4 sp_3 sp_4 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_5 sp_4 sp_5 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_6a sp_5 t4p vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ half unit, two in parallel
xrp_6b sp_5 t4p vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ half unit, two in parallel
xrp_7 t4p sp_7 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_8 sp_7 sp_8 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_9 sp_8 sp_9 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_10 sp_9 t2p vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_11 t2p sp_11 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_12 sp_11 sp_12 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_13 sp_12 sp_13 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_14 sp_13 sp_14 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_15 sp_14 sp_15 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_16 sp_15 sp_16 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_17 sp_16 sp_17 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_18 sp_17 sp_18 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_19 sp_18 sp_19 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_20 sp_19 sp_20 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_21 sp_20 sp_21 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_22 sp_21 sp_22 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_23 sp_22 sp_23 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_24 sp_23 sp_24 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_25 sp_24 sp_25 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_26 sp_25 sp_26 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_27 sp_26 sp_27 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_28 sp_27 sp_28 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_29 sp_28 sp_29 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrp_30 sp_29 von vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit

* kelvin selection p: no dc current flows in the switches, so their resistance sets no gain
xrg2p select_t2 gate2p vssa sky130_fd_pr__res_high_po w=0.35 l=110 $ bootstraps the gate, so its capacitance does not load the summing node
xrg4p select_t4 gate4p vssa sky130_fd_pr__res_high_po w=0.35 l=110 $ same for the t4 switch
xsw2p t2p gate2p inp inp sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=117.18 ps=117.18 $ 6 dB path, 16 ohm at tt, under the 25 ohm that the noise allows
xsw4p t4p gate4p inp inp sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=13.05 as=13.05 pd=50.22 ps=50.22 $ 12 dB path, narrower because the 12 dB loop has phase to spare
cpwp inp vdda 125.7f $ isolated p-well to deep n-well junction, 337.6 um2 and 100.4 um by the drawing estimate
xddnp vssa vdda sky130_fd_pr__model__parasitic__diode_ps2dn area=540.2 perim=120.5 $ deep n-well to substrate, between the supplies

* string n: pin, T4 at 550 ohm, T2 at 950 ohm, 2950 ohm to the opposite output
xrn_1 vin sn_1 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_2 sn_1 sn_2 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_3 sn_2 sn_3 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_4 sn_3 sn_4 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_5 sn_4 sn_5 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_6a sn_5 t4n vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ half unit, two in parallel
xrn_6b sn_5 t4n vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ half unit, two in parallel
xrn_7 t4n sn_7 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_8 sn_7 sn_8 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_9 sn_8 sn_9 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_10 sn_9 t2n vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_11 t2n sn_11 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_12 sn_11 sn_12 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_13 sn_12 sn_13 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_14 sn_13 sn_14 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_15 sn_14 sn_15 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_16 sn_15 sn_16 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_17 sn_16 sn_17 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_18 sn_17 sn_18 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_19 sn_18 sn_19 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_20 sn_19 sn_20 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_21 sn_20 sn_21 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_22 sn_21 sn_22 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_23 sn_22 sn_23 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_24 sn_23 sn_24 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_25 sn_24 sn_25 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_26 sn_25 sn_26 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_27 sn_26 sn_27 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_28 sn_27 sn_28 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_29 sn_28 sn_29 vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit
xrn_30 sn_29 vop vssa sky130_fd_pr__res_high_po w=10 l=1.83 $ 100 ohm unit

* kelvin selection n: no dc current flows in the switches, so their resistance sets no gain
xrg2n select_t2 gate2n vssa sky130_fd_pr__res_high_po w=0.35 l=110 $ bootstraps the gate, so its capacitance does not load the summing node
xrg4n select_t4 gate4n vssa sky130_fd_pr__res_high_po w=0.35 l=110 $ same for the t4 switch
xsw2n t2n gate2n inn inn sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=117.18 ps=117.18 $ 6 dB path, 16 ohm at tt, under the 25 ohm that the noise allows
xsw4n t4n gate4n inn inn sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=13.05 as=13.05 pd=50.22 ps=50.22 $ 12 dB path, narrower because the 12 dB loop has phase to spare
cpwn inn vdda 125.7f $ isolated p-well to deep n-well junction, 337.6 um2 and 100.4 um by the drawing estimate
xddnn vssa vdda sky130_fd_pr__model__parasitic__diode_ps2dn area=540.2 perim=120.5 $ deep n-well to substrate, between the supplies

* estimated wire loads
cw_inp inp vssa 20f
cw_inn inn vssa 20f

.ends fbnet
