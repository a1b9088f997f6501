* Switched-bypass noise filter
.subckt noise_filter VDDA VSS in out rail byp

* R_f, 50 MOhm at tt in 16 segments of 3.125 MOhm, drawn as 56 bars of 121.115 um, 14 a quarter
* The model's current-crowding term leaves 0.271 um of effective width at w = 0.35 um,
* so 6.78 mm in all. Each segment puts its poly-to-substrate capacitance at its ends,
* 0.21 pF over the whole resistor at tt. The substrate terminal is rail: grounded
* substrate under filter_n, an n-well on VDDA under filter_p.
xr1 in r1 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr2 r1 r2 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr3 r2 r3 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr4 r3 r4 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr5 r4 r5 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr6 r5 r6 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr7 r6 r7 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr8 r7 r8 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr9 r8 r9 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr10 r9 r10 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr11 r10 r11 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr12 r11 r12 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr13 r12 r13 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr14 r13 r14 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr15 r14 r15 rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9
xr16 r15 out rail sky130_fd_pr__res_xhigh_po_0p35 l=423.9

* C_f, 15 pF at tt in ten 1.5 pF units under the 30 um generator limit
xc1 out rail sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xc2 out rail sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xc3 out rail sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xc4 out rail sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xc5 out rail sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xc6 out rail sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xc7 out rail sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xc8 out rail sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xc9 out rail sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xc10 out rail sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* Bypass switches in one isolated p-well tied to in
* Main switch: 42 kOhm with the trailing switch at ss, -40 C, VDDA 1.52 V and both ends
* at 0.9 V, so 0.72 us with C_f. It is in weak inversion there. At L = 0.15 um the
* threshold rises so far that a square is over ten times more resistive, and beyond
* 0.5 um the same resistance costs more channel charge.
xsw out g1 in in sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Taps at the quarter points, 1.2 MOhm at ss, -40 C against 12.5 MOhm per quarter
xtap1 r4 g1 in in sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtap2 r8 g1 in in sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtap3 r12 g1 in in sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Dummy of half the main switch on out, gate one inverter behind, takes back the main
* switch's overlap charge. It matters on the N line at ss, -40 C, where the switch is
* in weak inversion and the trailing switch bleeds too slowly.
xdum out ga out in sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Trailing switch opens about 1.5 us after the main one and bleeds its charge back to
* the line meanwhile (0.3 us at ff, 105 C). It carries 1/14 of the main switch's charge,
* which leaves under 0.1 mV on out at every corner.
xtrail out g2 in in sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Drivers, even counts from byp to g1 and g2
* L = 0.5 um throughout: minimum-length PMOS leak 75 nA each at ff, 105 C
xp1 x1 byp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 x1 byp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 g1 x1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 g1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 ga g1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 ga g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Trailing delay, 4 MOhm (six bars of 90.4 um) into a 0.8 pF PMOS capacitor, 1.5 to 1.8 us
xrd ga dly VSS sky130_fd_pr__res_xhigh_po_0p35 l=542.4
xcd VDDA dly VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Long first stage keeps the crowbar current of the slow ramp off VDDA
xp4 y dly VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4 y dly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp5 z y VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn5 z y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp6 g2 z VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn6 g2 z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends noise_filter
