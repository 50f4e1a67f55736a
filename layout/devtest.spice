* device drawing test cell: every primitive of layout/devices.py, one net per port

.subckt devtest vdda vssa vin n1 n2 vout

* nmos, two fingers
xmn1_1 n1 vin vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one instance per drawn finger
xmn1_2 n1 vin vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos, four fingers
xmn2_1 n2 n1 vssa vssa sky130_fd_pr__nfet_01v8 w=9 l=0.9 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn2_2 n2 n1 vssa vssa sky130_fd_pr__nfet_01v8 w=9 l=0.9 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn2_3 n2 n1 vssa vssa sky130_fd_pr__nfet_01v8 w=9 l=0.9 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmn2_4 n2 n1 vssa vssa sky130_fd_pr__nfet_01v8 w=9 l=0.9 ad=2.61 as=2.61 pd=18.58 ps=18.58

* pmos, three fingers in a well tied to vdda
xmp1_1 n1 n2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_2 n1 n2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_3 n1 n2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* poly resistors, the long one folded into ten segments
xr1 n2 vdda vssa sky130_fd_pr__res_high_po w=1 l=9
xr2 n2 vout vssa sky130_fd_pr__res_high_po w=1 l=100 $ ten drawn segments of 10 um in series

* mim capacitor, top plate first
xc1 vout vssa sky130_fd_pr__cap_mim_m3_1 w=8 l=8

.ends devtest
