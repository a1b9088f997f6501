* Cascoded output mirror array
.subckt mirror_array VDDA VSS en enb iref_n ibias vgn_ref vgp_ref vgn vgp isnk0 isnk1 isnk2 isrc

* N reference diode, taken over its cascode
* Units 30/2 in moderate inversion, 7.7 kOhm degeneration: Gm about 70 uS at tt
xnrc iref_n ibias nrd VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnru nrd vgn_ref nrs VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Degeneration: 7.74 kOhm in two bars of 1.41 um, each shortened for its heads
* 44 um2 of body still leaves the outputs' mismatch well inside its limit
xnrra nrs nrrm VSS sky130_fd_pr__res_high_po_1p41 l=15.6
xnrrb nrrm VSS VSS sky130_fd_pr__res_high_po_1p41 l=15.6

* Sinks
xs0c isnk0 ibias s0d VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xs0u s0d vgn s0s VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xs0ra s0s s0rm VSS sky130_fd_pr__res_high_po_1p41 l=15.6
xs0rb s0rm VSS VSS sky130_fd_pr__res_high_po_1p41 l=15.6
xs1c isnk1 ibias s1d VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xs1u s1d vgn s1s VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xs1ra s1s s1rm VSS sky130_fd_pr__res_high_po_1p41 l=15.6
xs1rb s1rm VSS VSS sky130_fd_pr__res_high_po_1p41 l=15.6
xs2c isnk2 ibias s2d VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xs2u s2d vgn s2s VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xs2ra s2s s2rm VSS sky130_fd_pr__res_high_po_1p41 l=15.6
xs2rb s2rm VSS VSS sky130_fd_pr__res_high_po_1p41 l=15.6

* P reference diode, taken over its cascode
xprra VDDA prrm VDDA sky130_fd_pr__res_high_po_1p41 l=15.6
xprrb prrm prs VDDA sky130_fd_pr__res_high_po_1p41 l=15.6
xpru prd vgp_ref prs VDDA sky130_fd_pr__pfet_01v8 w=60 l=2 nf=8 ad=17.4 as=17.4 pd=120.58 ps=120.58
xprc vgp_ref vcpa prd VDDA sky130_fd_pr__pfet_01v8 w=60 l=1 nf=8 ad=17.4 as=17.4 pd=120.58 ps=120.58

* P feed: a fourth N stack on vgn_ref sinks the P reference current
* The source then shares the sinks' reference, so iref_n's copy error cancels in
* the deviation from the mean
xpfc vgp_ref ibias pfd VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpfu pfd vgn_ref pfs VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpfra pfs pfrm VSS sky130_fd_pr__res_high_po_1p41 l=15.6
xpfrb pfrm VSS VSS sky130_fd_pr__res_high_po_1p41 l=15.6

* Source
xsrra VDDA srrm VDDA sky130_fd_pr__res_high_po_1p41 l=15.6
xsrrb srrm srs VDDA sky130_fd_pr__res_high_po_1p41 l=15.6
xsru srd vgp srs VDDA sky130_fd_pr__pfet_01v8 w=60 l=2 nf=8 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsrc isrc vcpa srd VDDA sky130_fd_pr__pfet_01v8 w=60 l=1 nf=8 ad=17.4 as=17.4 pd=120.58 ps=120.58

* N cascode bias: a full copy of the core current into a replica unit over R plus a Vds allowance
* It must not come from vgp_ref: the P feed's cascode would then latch the array off
xbnd ibias ibias bnr VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 2.7 R in six bars at the degeneration's width, so the allowance tracks the unit's IR drop
* over poly corners. The sink unit keeps 40 mV or more, which holds its noise, and the cascode 23 mV.
xbnrr1 bnr bnrr1 VSS sky130_fd_pr__res_high_po_1p41 l=13.98
xbnrr2 bnrr1 bnrr2 VSS sky130_fd_pr__res_high_po_1p41 l=13.98
xbnrr3 bnrr2 bnrr3 VSS sky130_fd_pr__res_high_po_1p41 l=13.98
xbnrr4 bnrr3 bnrr4 VSS sky130_fd_pr__res_high_po_1p41 l=13.98
xbnrr5 bnrr4 bnrr5 VSS sky130_fd_pr__res_high_po_1p41 l=13.98
xbnrr6 bnrr5 VSS VSS sky130_fd_pr__res_high_po_1p41 l=13.98

* P cascode bias: a replica of the source cascode under 2.7 R, fed by a degenerated N unit copy
* The undegenerated sink that fed it before drifted against the core current over
* temperature and skewed process, and left 4.7 mV on the source unit at ss, -40 C with
* low-resistance poly.
xbprr1 VDDA bprr1 VDDA sky130_fd_pr__res_high_po_1p41 l=14.06
xbprr2 bprr1 bprr2 VDDA sky130_fd_pr__res_high_po_1p41 l=14.06
xbprr3 bprr2 bprr3 VDDA sky130_fd_pr__res_high_po_1p41 l=14.06
xbprr4 bprr3 bprr4 VDDA sky130_fd_pr__res_high_po_1p41 l=14.06
xbprr5 bprr4 bprr5 VDDA sky130_fd_pr__res_high_po_1p41 l=14.06
xbprr6 bprr5 bpr VDDA sky130_fd_pr__res_high_po_1p41 l=14.06
xbpd vcpa vcpa bpr VDDA sky130_fd_pr__pfet_01v8 w=60 l=1 nf=8 ad=17.4 as=17.4 pd=120.58 ps=120.58
xbpu vcpa vgn_ref bps VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbpra bps bprm VSS sky130_fd_pr__res_high_po_1p41 l=15.6
xbprb bprm VSS VSS sky130_fd_pr__res_high_po_1p41 l=15.6

* Power-down clamps on the reference lines only
* vgn and vgp get none: C_f discharges through the closed bypass
xoffn vgn_ref enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffcn ibias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffp vgp_ref en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffcp vcpa en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends mirror_array
