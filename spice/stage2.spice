* cuediffdriver second stage: DC-coupled class-AB outputs with Miller compensation and output clamp

.subckt stage2 vdda vssa pd clamp o1p o1n vop von vref

* hold = pd or clamp, with both senses, hold_out for the output devices
xhn_pa hx pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 pull-up, series pair
xhn_pb holdb clamp hx vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 pull-up, series pair
xhn_na holdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2 pull-down
xhn_nb holdb clamp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2 pull-down
xho_ip hold_out holdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load, the hold devices and the well switch
xho_in hold_out holdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load, the hold devices and the well switch

* The clamp gates open 10 to 20 ns after the output devices are released (tt),
* once the stage-1 outputs have risen from ground. Otherwise that rise couples
* through Cc into an output that the clamp has just let go. Only the falling edge
* of hold is slow, so the clamp still closes at once on entry.
xhi_p hold holdb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the wide clamp gates
xhi_n hold holdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, sets the release delay on the clamp gate load
xhb_p holdn hold vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ complement for the pmos clamp gates
xhb_n holdn hold vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement for the pmos clamp gates

* vop side: nmos sink on o1p, pmos source mirrored from an nmos on o1n
xno_p1 vop o1p vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five vcm1 units, 200 uA
xno_p2 vop o1p vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated unit
xno_p3 vop o1p vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated unit
xno_p4 vop o1p vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated unit
xno_p5 vop o1p vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated unit
xna_p gp_p o1n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one vcm1 unit, 40 uA into the mirror
xpd_p gp_p gp_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input
xpo_p1 vop gp_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x3 of the mirror input, 120 uA, so CM2 injection keeps range at ff and 85 C
xpo_p2 vop gp_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xpo_p3 vop gp_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit

* von side
xno_n1 von o1n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five vcm1 units, 200 uA
xno_n2 von o1n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated unit
xno_n3 von o1n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated unit
xno_n4 von o1n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated unit
xno_n5 von o1n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated unit
xna_n gp_n o1p vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one vcm1 unit, 40 uA into the mirror
xpd_n gp_n gp_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input
xpo_n1 von gp_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x3 of the mirror input, 120 uA, so CM2 injection keeps range at ff and 85 C
xpo_n2 von gp_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit
xpo_n3 von gp_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated unit

* miller compensation with nulling resistors
xrz_p o1p zp vssa sky130_fd_pr__res_high_po w=1 l=1.5 $ about 870 ohm, zero moved past the second pole
xcc_p zp vop sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ about 2.2 pF
xrz_n o1n zn vssa sky130_fd_pr__res_high_po w=1 l=1.5 $ matched to xrz_p
xcc_n zn von sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ matched to xcc_p

* hold_out: output devices off
xho_p o1p hold_out vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos gates to vssa
xho_n o1n hold_out vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos gates to vssa
xhg_p gp_p holdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos gates to vdda
xhg_n gp_n holdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos gates to vdda

* output clamp to vref
* The pmos clamp devices sit in their own n-well (cwell), so they have no body
* effect at 0.9 V. With the well at vdda both devices were near threshold at
* slow_cold and the clamp left von 83 mV off. A well tied to vref forward-biased
* the drain junctions once an output rose a diode above vref, so the well is
* switched to vref only while held and to vdda while running.
xcl_pn vop hold vref vssa sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide, vth near 0.8 V at slow_cold with body effect, under 600 ohm with the pmos at slow_cold and res low
xcl_pp vop holdn vref cwell sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ carries the clamp where the nmos is weak, well at vref while held
xcl_nn von hold vref vssa sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matched to xcl_pn
xcl_np von holdn vref cwell sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ matched to xcl_pp

* clamp well switch
* The switch to vref is a t-gate because neither an nmos nor a pmos alone passes
* 0.9 V well at slow_cold. Its pmos sits in cwell, so it has no body effect while
* it pulls the well down.
xcw_up cwell hold_out vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full gate drive, raises the well within a few ns of release
xcw_dn cwell hold_out vref vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the well down from vdda, near threshold as it nears vref at slow_cold
xcw_dp cwell holdb vref cwell sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finishes the pull to vref, source and body both on cwell

* estimated wire loads
cw_vop vop vssa 30f
cw_von von vssa 30f
cw_gpp gp_p vssa 5f
cw_gpn gp_n vssa 5f
cw_well cwell vssa 100f $ well to substrate, about 600 um2 of n-well

.ends stage2
