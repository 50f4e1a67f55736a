* cuediffdriver second stage: DC-coupled class-AB outputs with Miller compensation and output clamp

* one output: nmos sink on its own stage-1 output (o1a), pmos source mirrored
* from an nmos on the opposite one (o1b), clamp to vref and its hold logic
.subckt stage2_half vdda vssa pd clamp gain o1a o1b vo vref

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
xhi_p hold holdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one clamp's gates
xhi_n hold holdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, sets the release delay on one clamp's gate load
xhb_p holdn hold vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement for the pmos clamp gates
xhb_n holdn hold vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement for the pmos clamp gates

* output devices
xno1 vo o1a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six vcm1 units, 240 uA, headroom at the low peak of 2.4 Vpp; l=0.3 for matching and output resistance
xno2 vo o1a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ repeated unit
xno3 vo o1a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ repeated unit
xno4 vo o1a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ repeated unit
xno5 vo o1a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ repeated unit
xno6 vo o1a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ repeated unit
xna gp o1b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vcm1 unit, 40 uA into the mirror
xpd gp gp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror input
xpo1 vo gp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ x6 of the mirror input, 240 uA, so the pmos matches the nmos and CM2 corrects only what is left over
xpo2 vo gp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ repeated unit
xpo3 vo gp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ repeated unit
xpo4 vo gp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ repeated unit
xpo5 vo gp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ repeated unit
xpo6 vo gp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ repeated unit

* miller compensation with nulling resistor, one unit of three switched out at 12 dB
xrz o1a z vssa sky130_fd_pr__res_high_po w=1 l=2.25 $ about 1.1 kohm at tt; at 1.45 kohm the stronger pmos path left a plateau in the closed-loop response past 60 MHz
xcca1 z vo sky130_fd_pr__cap_mim_m3_1 w=10.875 l=33 $ three equal units of 0.73 pF, 2.2 pF together as the 33 by 33 plate before them
xcca2 z vo sky130_fd_pr__cap_mim_m3_1 w=10.875 l=33 $ fixed unit
xccb zb vo sky130_fd_pr__cap_mim_m3_1 w=10.875 l=33 $ switched unit, a third, so the 12 dB crossover at beta 1/5 comes back to the 6 dB one

* Cc_b switch, on at 6 dB
* z sits at the stage-1 output level, about 0.87 V, where a substrate nmos of 40 um
* measured 4.9 kohm at slow_cold from body effect. The switch therefore sits in an
* isolated p-well (deep n-well at vdda) whose body follows the switch while it is on
* and is pulled to vssa at 12 dB, below both of its terminals. Magic extracts the
* p-well to deep n-well junction as a capacitance, so it has no device here.
xsw z gainb zb pw sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 ohm at tt, 260 ohm at slow_cold; wider added more gate capacitance on z than it took resistance from Cc_b's branch
xsb pw gainb zb pw sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ ties the p-well to zb while on, carries only junction current; one finger of the switch
xso pw gain vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p-well to vssa at 12 dB, so zb can follow vo below z without a forward junction

* t-gate ties the free plate to vo at 12 dB, so Cc_b holds no charge and adds nothing
xtn zb gain vo vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, holds a plate that already follows vo through Cc_b
xtp zb gainb vo vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, passes the top of the swing

* gain select
xgi_p gainb gain vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter, drives the gates of one half
xgi_n gainb gain vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter

* hold_out: output devices off
xho o1a hold_out vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos gates to vssa
xhg gp holdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos gates to vdda

* output clamp to vref
* The pmos clamp device sits in its own n-well (cwell), so it has no body effect
* at 0.9 V. With the well at vdda both devices were near threshold at slow_cold
* and the clamp left von 83 mV off. A well tied to vref forward-biased the drain
* junction once the output rose a diode above vref, so the well is switched to
* vref only while held and to vdda while running.
xcl_n vo hold vref vssa sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ wide, vth near 0.8 V at slow_cold with body effect, under 550 ohm with the pmos at slow_cold and res low, drawn as 5 um fingers
xcl_p vo holdn vref cwell sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58 $ carries the clamp where the nmos is weak, well at vref while held

* clamp well switch
* The switch to vref is a t-gate because neither an nmos nor a pmos alone passes
* 0.9 V well at slow_cold. Its pmos sits in cwell, so it has no body effect while
* it pulls the well down.
xcw_up cwell hold_out vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full gate drive, raises the well within a few ns of release
xcw_dn cwell hold_out vref vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the well down from vdda, near threshold as it nears vref at slow_cold
xcw_dp cwell holdb vref cwell sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finishes the pull to vref, body on cwell so it has no body effect

.ends stage2_half

* mirrored halves, each with its own hold logic and clamp well
.subckt stage2 vdda vssa pd clamp gain o1p o1n vop von vref
xp vdda vssa pd clamp gain o1p o1n vop vref stage2_half
xn vdda vssa pd clamp gain o1n o1p von vref stage2_half
.ends stage2
