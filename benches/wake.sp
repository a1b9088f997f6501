* Invela wake-up from power-down, three cases in one transient
.include $ROOT/analog/invela_core.spice
.include $ROOT/benches/wake_sequencers.inc
.include $ROOT/benches/loads.inc

* Cases, each a macro, its sequencer, its loads and its own supply:
* wake, a droop 6 us after release; droop_release, the droop 0.1 us after release;
* floor, the supply at the droop's floor throughout. Their sequencers share one
* co-simulation (benches/wake_sequencers.sv), because ngspice runs one Icarus
* simulation a session.
xseq vddd 0 clk rst_n pd core_ok byp ready pd_dr core_ok_dr byp_dr ready_dr
+ pd_fl core_ok_fl byp_fl ready_fl wake_sequencers

* Wake: macro and sequencer, wired as the top level
xdut vdda vddd 0 pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
xload supply isnk0 isnk1 isnk2 isrc bench_loads
cready ready 0 20f

* Droop at release
xdut_dr vdda_dr vddd 0 pd_dr byp_dr core_ok_dr dr0 dr1 dr2 dr3 invela_core
xload_dr supply_dr dr0 dr1 dr2 dr3 bench_loads
cready_dr ready_dr 0 20f

* Floor
xdut_fl vdda_fl vddd 0 pd_fl byp_fl core_ok_fl fl0 fl1 fl2 fl3 invela_core
xload_fl supply_fl fl0 fl1 fl2 fl3 bench_loads
cready_fl ready_fl 0 20f

* Settled references: an identical copy whose bypass the bench holds closed
* No DC current flows in R_f, so its end value is the macro's settled value, reached
* in microseconds instead of R_f C_f. An op cannot serve: Icarus runs once a
* session, and Newton misses this core's op without gmin stepping. The wake and
* droop_release supplies both stand at {vdd} from 21.1 us on, so those two cases share
* one copy, read at 54 to 55 us; the floor case has its own on its own supply.
vbyp_ref byp_src 0 {vddd}
xref vdda vddd 0 pd byp_ref ok_ref r0 r1 r2 r3 invela_core
xrload supply r0 r1 r2 r3 bench_loads
rbyp_ref byp_src byp_ref 2k
xref_fl vdda_fl vddd 0 pd_fl byp_ref_fl ok_ref_fl rfl0 rfl1 rfl2 rfl3 invela_core
xrload_fl supply_fl rfl0 rfl1 rfl2 rfl3 bench_loads
rbyp_ref_fl byp_src byp_ref_fl 2k

* Wake supply: 0.1 V droop with 100 ns edges from 6 us to 16 us after release
* The bypass opens inside the droop, and the supply recovers after it
vsup supply 0 dc {vdd} pwl(0 {vdd} 11u {vdd} 11.1u {vdd-0.1} 21u {vdd-0.1} 21.1u {vdd})
vidd supply vdda 0

* Droop-at-release supply: the same droop from 0.1 us to 10.1 us after release
* core_ok passes near the droop's floor, so the droop can hold the bypass closed
vsup_dr supply_dr 0 dc {vdd} pwl(0 {vdd} 5.1u {vdd} 5.2u {vdd-0.1} 15.1u {vdd-0.1} 15.2u {vdd})
vidd_dr supply_dr vdda_dr 0

* Floor supply: the droop's floor throughout, the settled reference included
vsup_fl supply_fl 0 {vdd-0.1}
vidd_fl supply_fl vdda_fl 0
vddd vddd 0 {vddd}

* Logic inputs through 1 kOhm: pd releases at 5 us after a settled power-down
vpd pd_src 0 dc {vddd} pwl(0 {vddd} 5u {vddd} 5.1u 0)
rpd pd_src pd 1k
rpd_dr pd_src pd_dr 1k
rpd_fl pd_src pd_fl 1k
vrst rst_src 0 {vddd}
rrst rst_src rst_n 1k
vclk clk_src 0 pulse(0 {vddd} 0.25u 10n 10n 490n 1u)
rclk clk_src clk 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(byp) v(supply) i(v.xload.vs0) i(v.xload.vs1) i(v.xload.vs2) i(v.xload.vs3)
+ i(v.xrload.vs0) i(v.xrload.vs1) i(v.xrload.vs2) i(v.xrload.vs3)
+ v(pd_dr) v(byp_dr) v(supply_dr) i(v.xload_dr.vs0) i(v.xload_dr.vs1) i(v.xload_dr.vs2)
+ i(v.xload_dr.vs3)
+ v(pd_fl) v(byp_fl) v(supply_fl) i(v.xload_fl.vs0) i(v.xload_fl.vs1) i(v.xload_fl.vs2)
+ i(v.xload_fl.vs3) i(v.xrload_fl.vs0) i(v.xrload_fl.vs1) i(v.xrload_fl.vs2) i(v.xrload_fl.vs3)
* Operating point by pseudo-transient, in power-down
* Newton and gmin stepping drive the res_xhigh_po B sources out of range for sqrt at
* the cold corners with VDDA at 1.98 V, and any ngspice error voids the run.
optran 0 0 0 100n 20u 0
tran 10n 55u

* Settled values from the reference copies, each case's supply at the end
meas tran s0 avg i(v.xrload.vs0) from=54u to=55u
meas tran s1 avg i(v.xrload.vs1) from=54u to=55u
meas tran s2 avg i(v.xrload.vs2) from=54u to=55u
meas tran s3 avg i(v.xrload.vs3) from=54u to=55u
meas tran sfl0 avg i(v.xrload_fl.vs0) from=54u to=55u
meas tran sfl1 avg i(v.xrload_fl.vs1) from=54u to=55u
meas tran sfl2 avg i(v.xrload_fl.vs2) from=54u to=55u
meas tran sfl3 avg i(v.xrload_fl.vs3) from=54u to=55u

* Waveforms for the settling script, a file for each case
let pd = v(pd)
let byp = v(byp)
let out_sink0 = -i(v.xload.vs0)
let out_sink1 = -i(v.xload.vs1)
let out_sink2 = -i(v.xload.vs2)
let out_source = i(v.xload.vs3)
wrdata wake.dat pd byp out_sink0 out_sink1 out_sink2 out_source
let pd = v(pd_dr)
let byp = v(byp_dr)
let vdda = v(supply_dr)
let out_sink0 = -i(v.xload_dr.vs0)
let out_sink1 = -i(v.xload_dr.vs1)
let out_sink2 = -i(v.xload_dr.vs2)
let out_source = i(v.xload_dr.vs3)
wrdata droop_release.dat pd byp vdda out_sink0 out_sink1 out_sink2 out_source
let pd = v(pd_fl)
let byp = v(byp_fl)
let vdda = v(supply_fl)
let out_sink0 = -i(v.xload_fl.vs0)
let out_sink1 = -i(v.xload_fl.vs1)
let out_sink2 = -i(v.xload_fl.vs2)
let out_source = i(v.xload_fl.vs3)
wrdata floor.dat pd byp vdda out_sink0 out_sink1 out_sink2 out_source

* Settled values, one file for each case
setplot new
let scale = 0
let out_sink0 = -tran1.s0
let out_sink1 = -tran1.s1
let out_sink2 = -tran1.s2
let out_source = tran1.s3
wrdata settled.dat out_sink0 out_sink1 out_sink2 out_source
wrdata settled_droop_release.dat out_sink0 out_sink1 out_sink2 out_source
let out_sink0 = -tran1.sfl0
let out_sink1 = -tran1.sfl1
let out_sink2 = -tran1.sfl2
let out_source = tran1.sfl3
wrdata settled_floor.dat out_sink0 out_sink1 out_sink2 out_source
.endc
.end
