* Invela core_ok on a slow power-up
.include $ROOT/analog/invela_core.spice

* Macro with its pins at their compliance edges
* Sinks at 0.4 V, the source's pad at 1.2 V behind the shuttle's pad path
xdut vdda vddd 0 pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
vpin0 isnk0 0 0.4
vpin1 isnk1 0 0.4
vpin2 isnk2 0 0.4
rpad isrc pad 500
cpad pad 0 5p
vpad pad_src 0 1.2
rpadsrc pad_src pad 1
cok core_ok 0 20f
rhalf1 vddd half 1meg
rhalf2 half 0 1meg

* Supply: 10 us at 1.25 V, then up to 1.62 V at 2.5 mV/us and held there
vsup supply 0 dc 1.25 pwl(0 1.25 10u 1.25 158u 1.62 168u 1.62)
rsup supply vdda 1
vdig vddd 0 {vddd}

* pd released at 1.25 V, under core_ok's dropout, after a settled power-down
* The bypass stays closed, as the sequencer holds it before core_ok.
vpd pd_src 0 dc {vddd} pwl(0 {vddd} 0.5u {vddd} 0.6u 0)
rpd pd_src pd 1k
vbyp byp_src 0 {vddd}
rbyp byp_src byp 2k

.control
set num_threads=1
save v(vdda) v(core_ok) v(half)
optran 0 0 0 100n 10u 0
tran 200n 168u

* VDDA at core_ok's first rise on the ramp; no rise leaves the sample without a value
meas tran pass_v find v(vdda) when v(core_ok)=v(half) rise=1 from=10u
.endc
.end
