* cuediffdriver feedback network, typed out by spice/fbnet.py from one 500 ohm unit

.subckt fbnet vssa vip vin inp inn vop von

* Rin p: one unit in series with one unit across a string of nine, 950 ohm
xrip_a vip rip_m vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ 500 ohm unit
xrip_b rip_m inp vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ shunt unit, 500 ohm against 4.5 kohm
xrip_s1 rip_m rip_s1 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrip_s2 rip_s1 rip_s2 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrip_s3 rip_s2 rip_s3 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrip_s4 rip_s3 rip_s4 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrip_s5 rip_s4 rip_s5 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrip_s6 rip_s5 rip_s6 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrip_s7 rip_s6 rip_s7 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrip_s8 rip_s7 rip_s8 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrip_s9 rip_s8 inp vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit

* Rf p: string of four units, 2 kohm
xrfp_1 inp rfp_1 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrfp_2 rfp_1 rfp_2 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrfp_3 rfp_2 rfp_3 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrfp_4 rfp_3 von vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit

* Rin n: one unit in series with one unit across a string of nine, 950 ohm
xrin_a vin rin_m vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ 500 ohm unit
xrin_b rin_m inn vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ shunt unit, 500 ohm against 4.5 kohm
xrin_s1 rin_m rin_s1 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrin_s2 rin_s1 rin_s2 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrin_s3 rin_s2 rin_s3 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrin_s4 rin_s3 rin_s4 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrin_s5 rin_s4 rin_s5 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrin_s6 rin_s5 rin_s6 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrin_s7 rin_s6 rin_s7 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrin_s8 rin_s7 rin_s8 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrin_s9 rin_s8 inn vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit

* Rf n: string of four units, 2 kohm
xrfn_1 inn rfn_1 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrfn_2 rfn_1 rfn_2 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrfn_3 rfn_2 rfn_3 vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit
xrfn_4 rfn_3 vop vssa sky130_fd_pr__res_high_po w=4 l=4.88 $ string unit

* estimated wire loads
cw_inp inp vssa 20f
cw_inn inn vssa 20f

.ends fbnet
