* Invela output mismatch
.include $ROOT/analog/invela_core.spice
.include $ROOT/benches/fixture.inc

* Supply and controls
vsup supply 0 {vdd}
vdig vddd 0 {vddd}
vpd pd_src 0 dc {vddd} pwl(0 {vddd} 0.5u {vddd} 0.6u 0)
vbyp byp_src 0 {vddd}

.control
set num_threads=1
optran 0 0 0 100n 20u 0
tran 20n 10u
meas tran a0 avg i(v.xload.vs0) from=9u to=10u
meas tran a1 avg i(v.xload.vs1) from=9u to=10u
meas tran a2 avg i(v.xload.vs2) from=9u to=10u
meas tran a3 avg i(v.xload.vs3) from=9u to=10u

* Each output's deviation from the mean of the four
let mean = (-a0 - a1 - a2 + a3) / 4
let dev_sink0_pct = (-a0 / mean - 1) * 100
let dev_sink1_pct = (-a1 / mean - 1) * 100
let dev_sink2_pct = (-a2 / mean - 1) * 100
let dev_source_pct = (a3 / mean - 1) * 100
print dev_sink0_pct dev_sink1_pct dev_sink2_pct dev_source_pct
.endc
.end
