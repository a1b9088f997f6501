* Invela supply current
.include $ROOT/analog/invela_core.spice
.include $ROOT/benches/fixture.inc

* Supply and controls: wake from power-down, bypass opens at 8 us
vsup supply 0 {vdd}
vdig vddd 0 {vddd}
vpd pd_src 0 dc {vddd} pwl(0 {vddd} 0.5u {vddd} 0.6u 0)
vbyp byp_src 0 dc {vddd} pwl(0 {vddd} 8u {vddd} 8.1u 0)

.control
set num_threads=1
optran 0 0 0 100n 20u 0
tran 20n 16u
meas tran idd avg i(vidd) from=14u to=16u
let idda_ua = idd * 1e6
print idda_ua
.endc
.end
