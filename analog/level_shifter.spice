* Supply-crossing level shifter
.subckt level_shifter VDDI VDDO VSS in out

* Input inverter on the input side's supply
* L = 0.5 um holds a shifter's leakage under 0.1 nA at ff, 105 C
xip inb in VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin inb in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Pull-downs, driven by both input levels
* Ten times the latch pfets' W/L, so that 1.62 V at ss, -40 C beats 1.98 V on the pfets
xnd outb in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu out inb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cross-coupled latch on the output side's supply
xpd outb out VDDO VDDO sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu out outb VDDO VDDO sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Input supply absent: hold out low
* With VDDI at 0 V neither pull-down conducts and the latch would keep any state, so
* a long pfet on VDDI's level raises nopwr and clears the latch. nopwr lets go once VDDI
* passes 0.56 to 0.71 V over the corners, and out follows in from 0.69 to 0.85 V on.
xsp nopwr VDDI VDDO VDDO sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn nopwr VDDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr out nopwr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends level_shifter
