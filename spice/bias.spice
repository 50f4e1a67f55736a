* constant-gm bias reference

.subckt bias vdda vssa pd bias_ok vbn vbp vcm1

* pd buffers
xpdbp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive, l=0.25 trims off-state leakage
xpdbn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive, l=0.25 trims off-state leakage
xpdip pdi pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive, l=0.25 trims off-state leakage
xpdin pdi pdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive, l=0.25 trims off-state leakage

* reference nmos, diode side
xn1a vng vng vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 10 uA
xn1b vng vng vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 10 uA

* reference nmos, degenerated side
xn2a vpg vng vres vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k=4 against the diode side
xn2b vpg vng vres vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k=4 against the diode side
xn2c vpg vng vres vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k=4 against the diode side
xn2d vpg vng vres vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k=4 against the diode side
xn2e vpg vng vres vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k=4 against the diode side
xn2f vpg vng vres vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k=4 against the diode side
xn2g vpg vng vres vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k=4 against the diode side
xn2h vpg vng vres vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k=4 against the diode side
xrs vres vssa vssa sky130_fd_pr__res_high_po w=1 l=9.5 $ 3.5 kohm with heads, 20 uA per branch at tt

* reference pmos mirror
xp3a vpg vpg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp unit, 10 uA
xp3b vpg vpg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp unit, 10 uA
xp4a vng vpg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp unit, 10 uA
xp4b vng vpg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp unit, 10 uA

* start-up
* the kick goes from vdda into vng, because a device from vpg to vng conducts
* backwards at 1.71 V (vpg settles below vng) and holds the loop near 2 uA
xsu vdda start vng vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.4 uA kick at tt, 3 uA at ff cold, well under the branch current

* power-down clamps on the reference
xoffp vpg pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no dc current to carry
xoffn vng pdi vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no dc current to carry

* vbn replica
xbnp vbn vpg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one pmos unit, 10 uA
xbnd vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn definition
xbnoff vbn pdi vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no dc current to carry

* vbp replica
xbpn vbp vng vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one nmos unit, 10 uA
xbpd vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp definition
xbpoff vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, no dc current to carry

* vcm1 replica
xcma vcm1 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four pmos units, 40 uA
xcmb vcm1 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four pmos units, 40 uA
xcmc vcm1 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four pmos units, 40 uA
xcmd vcm1 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four pmos units, 40 uA
xcmdio vcm1 vcm1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vcm1 definition, the stage-2 unit
xcmoff vcm1 pdi vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no dc current to carry

* current detector
* sense rises once the loop itself carries more than the kick plus four keeper
* currents. keeper gates sit at vdda rather than pdb, because a gate edge at pd
* release couples sense high and fires bias_ok early
xokp sense vpg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one pmos unit, 10 uA
xokn sense vng vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a vbn unit, so sense settles high at a 2:1 margin
xokw1 sense vdda okw1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA keeper at tt, under 2 uA at ff cold, l=18 since l=20 stalls the ss transient
xokw2 okw1 vdda okw2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA keeper at tt, under 2 uA at ff cold
xokw3 okw2 vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA keeper at tt, under 2 uA at ff cold
xokcap vssa sense vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate load against the pmos copy coupling, so sense stays low while vdda ramps
xokoff sense pdi vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, holds bias_ok low in pd

* bias_ok buffer
xok1p okn sense vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive, l=0.25 trims off-state leakage
xok1n okn sense vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive, l=0.25 trims off-state leakage
xok2p bias_ok okn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sequencer input
xok2n bias_ok okn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the sequencer input

* start-up enable, nor of sense and pd
xstp1 stx pdi vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive, l=0.25 trims off-state leakage
xstp2 start sense stx vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive, l=0.25 trims off-state leakage
xstn1 start pdi vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive, l=0.25 trims off-state leakage
xstn2 start sense vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive, l=0.25 trims off-state leakage

.ends
