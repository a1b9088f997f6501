* Beta-multiplier core
.subckt bmr_core VDDA VSS en enb vbn vbp vcn vcp iref_n ibias

* Left branch, NMOS diode taken over its cascode
* MN1 50/1 runs in weak inversion, where gm*RCORE = ln(K) whatever the corner
* (moderate inversion drifts between ln(K) and 1)
xp1 p1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=1 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc1 vbn vcp p1 VDDA sky130_fd_pr__pfet_01v8 w=64 l=1 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnc1 vbn vcn n1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn1 n1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

* Right branch, K = 4 units over RCORE
* Wide P devices keep the PMOS diode near VT: vbp must stay above 0.3 V at ss, -40 C, 1.52 V
xp2 p2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=1 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc2 vbp vcp p2 VDDA sky130_fd_pr__pfet_01v8 w=64 l=1 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnc2 vbp vcn n2 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2a n2 vbn nr VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xn2b n2 vbn nr VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xn2c n2 vbn nr VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xn2d n2 vbn nr VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
* RCORE 4.8 kOhm sets 10 uA at tt (I R = n UT ln K), at the degeneration's width
* Four bars as drawn: each bar's two heads add 0.14 kOhm, so the bars are 9.23 um
xrcore1 nr nr1 VSS sky130_fd_pr__res_high_po_2p85 l=9.23
xrcore2 nr1 nr2 VSS sky130_fd_pr__res_high_po_2p85 l=9.23
xrcore3 nr2 nr3 VSS sky130_fd_pr__res_high_po_2p85 l=9.23
xrcore4 nr3 VSS VSS sky130_fd_pr__res_high_po_2p85 l=9.23

* N cascode bias, 2.5 uA into a long diode
xp3 p3 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpc3 vcn vcp p3 VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P cascode bias, 2.5 uA from a narrow PMOS diode
* At 0.75 um the diode leaves 40 mV or more on the PMOS mirror at fs, -40 C
* No N cascode here: vcp sits near 0.2 V at ss, -40 C, 1.52 V
xn3 vcp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=1 nf=2 ad=3.63 as=3.63 pd=25.58 ps=25.58
xbp vcp vcp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.75 l=1 ad=0.22 as=0.22 pd=2.08 ps=2.08

* Reference copy into the N reference diode
xp4 p4 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=1 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc4 iref_n vcp p4 VDDA sky130_fd_pr__pfet_01v8 w=64 l=1 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* Full copy for the array's N cascode bias
xp5 p5 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=1 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc5 ibias vcp p5 VDDA sky130_fd_pr__pfet_01v8 w=64 l=1 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* Power-down, every gate to its off rail
xoffbp vbp en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffcp vcp en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffbn vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffcn vcn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bmr_core
