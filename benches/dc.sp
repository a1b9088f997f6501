* Invela output current and compliance
.include $ROOT/analog/invela_core.spice
.include $ROOT/benches/fixture.inc

* Supply and controls
* pd releases after a settled power-down. The bypass stays closed: no DC current flows
* in R_f, so the outputs equal the operating ones and settle in microseconds, not R_f C_f.
vsup supply 0 {vdd}
vdig vddd 0 {vddd}
vpd pd_src 0 dc {vddd} pwl(0 {vddd} 0.5u {vddd} 0.6u 0)
vbyp byp_src 0 {vddd}

* Copy at the compliance edges: sinks at 0.4 V, source pad at 1.2 V
xcmp vdda vddd 0 pd byp ok_c c0 c1 c2 c3 invela_core
vc0 c0 0 0.4
vc1 c1 0 0.4
vc2 c2 0 0.4
vc3 c3 cp 0
rcpad cp cpad 500
vcpad cpad 0 1.2

.control
set num_threads=1

* Start from power-down without gmin stepping
optran 0 0 0 100n 20u 0
tran 20n 12u

* Outputs at their loads, mean of the last 1 us
meas tran i0 avg i(v.xload.vs0) from=11u to=12u
meas tran i1 avg i(v.xload.vs1) from=11u to=12u
meas tran i2 avg i(v.xload.vs2) from=11u to=12u
meas tran i3 avg i(v.xload.vs3) from=11u to=12u
let ld = vector(4)
let ld[0] = -i0
let ld[1] = -i1
let ld[2] = -i2
let ld[3] = i3
let iout_err_pct = vecmax(abs(ld - 10u)) / 10u * 100

* Outputs at the compliance edges
meas tran k0 avg i(vc0) from=11u to=12u
meas tran k1 avg i(vc1) from=11u to=12u
meas tran k2 avg i(vc2) from=11u to=12u
meas tran k3 avg i(vc3) from=11u to=12u
let ed = vector(4)
let ed[0] = -k0
let ed[1] = -k1
let ed[2] = -k2
let ed[3] = k3
let compliance_pct = vecmax(abs(ed - ld) / ld) * 100

* Currents at the loads
let isink0_ua = ld[0] * 1e6
let isink1_ua = ld[1] * 1e6
let isink2_ua = ld[2] * 1e6
let isource_ua = ld[3] * 1e6
print isink0_ua isink1_ua isink2_ua isource_ua iout_err_pct compliance_pct
.endc
.end
