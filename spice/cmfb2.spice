* cuediffdriver output CM loop: resistive sense, error amplifier, current injection

.subckt cmfb2 vdda vssa pd vop von vref vbn cm2o cm2i

* power-down buffer
xpdi_p pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
xpdi_n pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic inverter

* CM sense
xrs_p vop vcs vssa sky130_fd_pr__res_high_po w=1 l=100 $ about 33 kohm, small load beside 100 kohm
xrs_n von vcs vssa sky130_fd_pr__res_high_po w=1 l=100 $ matched to xrs_p
xcs_p vop vcs sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, sense pole out of the loop
xcs_n von vcs sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matched to xcs_p

* error amplifier
xet tail2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 20 uA
xe1 e1 vcs tail2 vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ large area for offset, 1 uA/sq
xe2 cm2o vref tail2 vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xe1
xem1 e1 e1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input, 10 uA
xem2 cm2o e1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output

* CM2 compensation, dominant pole with a zero near the crossover
xccm2 vdda cm2z sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, crossover near 20 MHz at tt
xrcm2 cm2z cm2o vssa sky130_fd_pr__res_high_po w=1 l=30 $ about 10 kohm, zero cancels the output CM pole

* injection into both outputs
xij_p vop cm2i vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8x the mirror, 80 uA when balanced, with range both ways
xij_n von cm2i vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to xij_p

* power-down: injection gates to vdda, tail already off with vbn
xpdsw cm2o pdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off-rail switch for the injection


.ends cmfb2
