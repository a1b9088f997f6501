* Core start-up and headroom check
.subckt startup VDDA VSS en enb vbn vbp vcn vcp vgn_ref ibias core_ok

* Sense: NMOS copy of MN1 on vbn and vcn, about 1/16 of the core
* vbn rises only when current flows through both core cascodes, and no kick drives it
xns s1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnsc kr vcn s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Weak pull-up, 48 um of 0.42 um pfet, so the copy wins by 5x or more at every corner
xpu1 kr VSS u1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu2 u1 VSS u2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu3 u2 VSS u3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu4 u3 VSS u4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu5 u4 VSS u5 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu6 u5 VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Kick enable: kickb = nand(kr, en)
xka1 kickb kr VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xka2 kickb en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xka3 kickb kr ka VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xka4 ka en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xki1 kick kickb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xki2 kick kickb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Kick: vbp and vcp down, vcn up
* Long kick devices limit the forced current to a few uA
xkbp vbp kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkcp vcp kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkcn vcn kickb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Headroom replica, 1/8 of the core current: the iref_n copy on vbp and vcp into an N diode
* A starved copy pulls vgr below vgn_ref, so the replica P feed below loses current too.
xhp4 h4 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhpc4 vgr vcp h4 VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhnc vgr ibias hnd VSS sky130_fd_pr__nfet_01v8 w=3.75 l=2 ad=1.09 as=1.09 pd=8.08 ps=8.08
xhnu hnd vgr VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=2 ad=1.09 as=1.09 pd=8.08 ps=8.08

* Replica P feed on vgr and ibias, sinking from a P diode
* Twice the replica's size, so the feed carries about 2.5 uA and its devices match the
* comparator's sink. The margin resistor's drop is a multiple of the core's I R_core, so
* the replica leaves saturation a fixed step above the array's P feed over process. It
* puts the pass at or under 1.47 V at every corner and crossing, clear of the 1.52 V
* droop floor, and as high as that allows at -40 C, where the bypass opens in a slow
* ramp once the P line has settled.
xhfc hn ibias hfd VSS sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
xhfu hfd vgr VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
* 82 kOhm in 10 bars as drawn, each shortened for its heads
xrmargin1 hg hm1 VSS sky130_fd_pr__res_high_po_0p35 l=7.31
xrmargin2 hm1 hm2 VSS sky130_fd_pr__res_high_po_0p35 l=7.31
xrmargin3 hm2 hm3 VSS sky130_fd_pr__res_high_po_0p35 l=7.31
xrmargin4 hm3 hm4 VSS sky130_fd_pr__res_high_po_0p35 l=7.31
xrmargin5 hm4 hm5 VSS sky130_fd_pr__res_high_po_0p35 l=7.31
xrmargin6 hm5 hm6 VSS sky130_fd_pr__res_high_po_0p35 l=7.31
xrmargin7 hm6 hm7 VSS sky130_fd_pr__res_high_po_0p35 l=7.31
xrmargin8 hm7 hm8 VSS sky130_fd_pr__res_high_po_0p35 l=7.31
xrmargin9 hm8 hm9 VSS sky130_fd_pr__res_high_po_0p35 l=7.31
xrmargin10 hm9 hn VSS sky130_fd_pr__res_high_po_0p35 l=7.31
xhpd hg hg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.7 l=2 ad=1.36 as=1.36 pd=9.98 ps=9.98

* Comparator: the replica feed's current against a sink of the feed's size on vgr
* The pull-up is twice the feed's current, so core_ok passes once the feed carries half
* its full-headroom current and is held once through by 0.23 times more. The factor of
* 2 leaves room for the pairs' mismatch, about 4% sigma at -40 C, and for the sink's
* higher drain voltage, which costs about 24% at ss, -40 C, 1.62 V.
xhcu hd hg VDDA VDDA sky130_fd_pr__pfet_01v8 w=9.4 l=2 ad=2.73 as=2.73 pd=19.38 ps=19.38
xhch hh hg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.1 l=2 ad=0.32 as=0.32 pd=2.78 ps=2.78
xhcs hd hdb hh VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhcd hd vgr VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58

* Comparator output, held low in power-down
xhoff hd enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhi1 hdb hd VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhi2 hdb hd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Weak pull-up on hdb, about 1.4 uA at tt while hd is high: in a fast dip every current
* here starves with the core, hd sinks only to about 0.3 V, where xhi1 no longer
* conducts, and hdb must still rise. It costs nothing in power-down, where hd is low.
xhw1 hdb VSS hw VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhw2 hw VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* core_ok = nor(kr, enb, hdb)
xok1 ok1 kr VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xok2 ok2 enb ok1 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xok3 core_ok hdb ok2 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xok4 core_ok kr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok5 core_ok enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok6 core_ok hdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends startup
