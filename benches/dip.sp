* Invela recovery from a supply dip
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
vbyp_ref byp_src 0 {vddd}
rbyp_ref byp_src byp_ref 2k

* Supply: dip to 1.0 V with 100 ns edges from 40 us to 50 us, bypass open since about 15 us
* 1.0 V lies well under core_ok's thresholds and cuts the reference current to 2% of its
* value at ss_cold, 25% at tt and 61% at ff_hot, so in 10 us the filtered lines leave the
* 1% band. The record runs 50 us past the dip, as the recovery script needs 40 us.
vsup supply 0 dc {vdd} pwl(0 {vdd} 40u {vdd} 40.1u 1.0 50u 1.0 50.1u {vdd})
vidd supply vdda 0
vddd vddd 0 {vddd}

* Logic inputs through 1 kOhm: pd releases at 5 us after a settled power-down
vpd pd_src 0 dc {vddd} pwl(0 {vddd} 5u {vddd} 5.1u 0)
rpd pd_src pd 1k
vrst rst_src 0 {vddd}
rrst rst_src rst_n 1k
vclk clk_src 0 pulse(0 {vddd} 0.25u 10n 10n 490n 1u)
rclk clk_src clk 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(supply) v(byp) v(core_ok) i(v.xload.vs0) i(v.xload.vs1) i(v.xload.vs2) i(v.xload.vs3)
+ i(v.xrload.vs0) i(v.xrload.vs1) i(v.xrload.vs2) i(v.xrload.vs3)
* Operating point by pseudo-transient, in power-down
* Newton and gmin stepping drive the res_xhigh_po B sources out of range for sqrt at
* the cold corners with VDDA at 1.98 V, and any ngspice error voids the run.
optran 0 0 0 100n 20u 0
tran 10n 100u

* Waveforms for the recovery script
let vdda = v(supply)
let byp = v(byp)
let out_sink0 = -i(v.xload.vs0)
let out_sink1 = -i(v.xload.vs1)
let out_sink2 = -i(v.xload.vs2)
let out_source = i(v.xload.vs3)
wrdata dip.dat vdda byp out_sink0 out_sink1 out_sink2 out_source

* Core starved in the dip: reference sink against its settled value
meas tran s0 avg i(v.xrload.vs0) from=99u to=100u
meas tran s1 avg i(v.xrload.vs1) from=99u to=100u
meas tran s2 avg i(v.xrload.vs2) from=99u to=100u
meas tran s3 avg i(v.xrload.vs3) from=99u to=100u
meas tran dip0 avg i(v.xrload.vs0) from=49u to=50u
let dip_level_pct = dip0 / s0 * 100
meas tran ok_dip min v(core_ok) from=45u to=50u
print dip_level_pct ok_dip

* Settled values from the reference copy, supply recovered
setplot new
let scale = 0
let out_sink0 = -tran1.s0
let out_sink1 = -tran1.s1
let out_sink2 = -tran1.s2
let out_source = tran1.s3
wrdata settled.dat out_sink0 out_sink1 out_sink2 out_source
.endc
.end
