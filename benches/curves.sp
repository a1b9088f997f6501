* Invela datasheet curves
.include $ROOT/analog/invela_core.spice
.include $ROOT/benches/loads.inc

* Macro with its loads, as in the fixture
* Each output reaches its load through a link that alter opens for its own pin sweep.
* Links are bench resistors, 1 Ohm closed (10 uV) and 1 TOhm open (under 2 pA).
xdut vdda vddd 0 pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
xload supply l0 l1 l2 l3 bench_loads
vidd supply vdda 0
rpd pd_src pd 1k
rbyp byp_src byp 2k
cok core_ok 0 20f
rl0 isnk0 l0 1
rl1 isnk1 l1 1
rl2 isnk2 l2 1
rl3 isrc l3 1

* Swept pin source, open until a sweep closes its link
* It sets the source's pad, behind the shuttle's 500 Ohm pad resistor.
rp0 isnk0 p0 1T
rp1 isnk1 p1 1T
rp2 isnk2 p2 1T
rp3 isrc p3 1T
vp0 p0 force 0
vp1 p1 force 0
vp2 p2 force 0
vp3 p3 q3 0
rppad q3 force 500
vforce force 0 0

* Supply and controls
* pd stays low, so the macro runs in every sweep. The bypass stays closed: no DC current
* flows in R_f, so the outputs equal the operating ones and settle in microseconds.
vsup supply 0 {vdd}
vdig vddd 0 {vddd}
vpd pd_src 0 0
vbyp byp_src 0 {vddd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each sweep point by pseudo-transient
* Newton misses this core's operating point, so every point falls back to a 20 us
* transient from the last one. Use Gear integration: with trapezoidal steps the points
* ended up to 0.05% below a long transient from power-down, and a sweep's first 0.8%.
option method=gear
optran 0 0 0 400n 20u 0
let vdd_set = @vsup[dc]

* Current against temperature, at the corner's supply
dc temp -40 105 5
let temp_c = "temp-sweep"
let out_sink0 = -i(v.xload.vs0)
let out_sink1 = -i(v.xload.vs1)
let out_sink2 = -i(v.xload.vs2)
let out_source = i(v.xload.vs3)
setscale temp_c
wrdata temp.dat out_sink0 out_sink1 out_sink2 out_source
let n = length(temp_c) - 1
let sink0_cold_ua = out_sink0[0] * 1e6
let sink0_hot_ua = out_sink0[n] * 1e6
let source_cold_ua = out_source[0] * 1e6
let source_hot_ua = out_source[n] * 1e6
print sink0_cold_ua sink0_hot_ua source_cold_ua source_hot_ua

* Current against VDDA, at the corner's temperature
dc vsup 1.62 1.98 0.02
let vdda_v = v(vdda)
let out_sink0 = -i(v.xload.vs0)
let out_sink1 = -i(v.xload.vs1)
let out_sink2 = -i(v.xload.vs2)
let out_source = i(v.xload.vs3)
setscale vdda_v
wrdata supply.dat out_sink0 out_sink1 out_sink2 out_source
let n = length(vdda_v) - 1
let sink0_low_ua = out_sink0[0] * 1e6
let sink0_high_ua = out_sink0[n] * 1e6
let source_low_ua = out_source[0] * 1e6
let source_high_ua = out_source[n] * 1e6
print sink0_low_ua sink0_high_ua source_low_ua source_high_ua

* Sinks against their pin voltage, one at a time
* Steps of 50 mV put points on both compliance edges, and end within 50 mV of VDDA.
foreach output 0 1 2
  alter rl$output = 1T
  alter rp$output = 1
  dc vforce 0 $&vdd_set 0.05
  alter rp$output = 1T
  alter rl$output = 1
  let pin_v = v(isnk$output)
  let out_sink$output = -i(vp$output)
  setscale pin_v
  wrdata compliance_sink{$output}.dat out_sink$output
  meas dc edge_sink$output find out_sink$output when pin_v=0.4
end

* Source against its pad voltage
alter rl3 = 1T
alter rp3 = 1
dc vforce 0 $&vdd_set 0.05
alter rp3 = 1T
alter rl3 = 1
let pad_v = v(force)
let pin_v = v(isrc)
let out_source = i(vp3)
setscale pad_v
wrdata compliance_source.dat pin_v out_source
meas dc edge_source find out_source when pad_v=1.2

* Currents at the compliance edges: sinks at 0.4 V, source pad at 1.2 V
let sink0_edge_ua = dc3.edge_sink0 * 1e6
let sink1_edge_ua = dc4.edge_sink1 * 1e6
let sink2_edge_ua = dc5.edge_sink2 * 1e6
let source_edge_ua = edge_source * 1e6
print sink0_edge_ua sink1_edge_ua sink2_edge_ua source_edge_ua
.endc
.end
