* Invela start-up on a slow supply ramp
.include $ROOT/analog/invela_core.spice
.include $ROOT/analog/wake_sequencer_cosim.spice
.include $ROOT/benches/loads.inc

* Macro and sequencer, wired as the top level
xdut vdda vddd 0 pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
xseq vddd 0 clk rst_n pd core_ok byp ready wake_sequencer
xload supply isnk0 isnk1 isnk2 isrc bench_loads
cready ready 0 20f

* Settled reference with the bypass held closed, as in the wake-up bench
xref vdda vddd 0 pd byp_ref ok_ref r0 r1 r2 r3 invela_core
xrload supply r0 r1 r2 r3 bench_loads
rbyp_ref vddd byp_ref 2k

* VDDA ramps from 0 V over 1 ms with power-down released throughout
* VDDD is up and rst_n high from the start, so the sequencer counts whenever core_ok
* is high: only core_ok's headroom check keeps the bypass closed during the ramp.
vsup supply 0 dc 0 pwl(0 0 1m {vdd})
vidd supply vdda 0
vddd vddd 0 {vddd}
vpd pd_src 0 0
rpd pd_src pd 1k
vrst rst_src 0 {vddd}
rrst rst_src rst_n 1k
vclk clk_src 0 pulse(0 {vddd} 0.25u 10n 10n 490n 1u)
rclk clk_src clk 1k

* Bench copies of the kick devices, each at its own terminal voltages
* The extracted core renumbers its devices, so the copies carry the kick's current.
ekick kick_copy 0 xdut.xstartup.kick 0 1
ekickb kickb_copy 0 xdut.xstartup.kickb 0 1
ebp bp_copy 0 xdut.vbp 0 1
ecp cp_copy 0 xdut.vcp 0 1
ecn cn_copy 0 xdut.vcn 0 1
vkbp bp_copy bp_drain 0
vkcp cp_copy cp_drain 0
vkcn cn_copy cn_drain 0
xkbp bp_drain kick_copy 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkcp cp_drain kick_copy 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkcn cn_drain kickb_copy vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* noopiter: from an all-zero start the first Newton pass drives the res_xhigh_po
* B sources out of range for sqrt at -40 C; gmin stepping from the start avoids it.
.options noopiter

.control
set num_threads=1
save i(v.xload.vs0) i(v.xload.vs1) i(v.xload.vs2) i(v.xload.vs3)
+ i(v.xrload.vs0) i(v.xrload.vs1) i(v.xrload.vs2) i(v.xrload.vs3) v(byp) v(core_ok) v(vdda) v(vddd)
+ i(vkbp) i(vkcp) i(vkcn)
tran 20n 1.02m 0 100n

* Output error 20 us after the ramp ends
let n = length(time) - 1
let err = vector(4)
let err[0] = abs(i(v.xload.vs0)[n] / i(v.xrload.vs0)[n] - 1)
let err[1] = abs(i(v.xload.vs1)[n] / i(v.xrload.vs1)[n] - 1)
let err[2] = abs(i(v.xload.vs2)[n] / i(v.xrload.vs2)[n] - 1)
let err[3] = abs(i(v.xload.vs3)[n] / i(v.xrload.vs3)[n] - 1)
let err_pct = vecmax(err) * 100

* Current the start-up still drives into the core
let inject_na = (abs(i(vkbp)[n]) + abs(i(vkcp)[n]) + abs(i(vkcn)[n])) * 1e9

* VDDA when core_ok rises and when the bypass last opens
meas tran v_logic find v(vddd) at=1u
let half = 0.5 * v_logic
meas tran t_ok when v(core_ok)=half rise=1
meas tran vdda_ok_v find v(vdda) when v(core_ok)=half rise=1
meas tran vdda_open_v find v(vdda) when v(byp)=half fall=last
let core_ok_us = t_ok * 1e6
let isink0_ua = -i(v.xload.vs0)[n] * 1e6
print err_pct inject_na core_ok_us vdda_ok_v vdda_open_v isink0_ua
.endc
.end
