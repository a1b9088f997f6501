* Invela core_ok thresholds and reference-line headroom
.include $ROOT/analog/invela_core.spice

* Macro with its pins held inside compliance
* Sinks sit at their 0.4 V edge and the source's pad at 0.8 V, so no load follows VDDA.
xdut vdda vddd 0 pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
vpin0 isnk0 0 0.4
vpin1 isnk1 0 0.4
vpin2 isnk2 0 0.4
rpad isrc pad 500
vpad pad 0 0.8
cok core_ok 0 20f
rhalf1 vddd half 1meg
rhalf2 half 0 1meg

* Supply: settle at {vdd}, step to 1.62 V, then down to 1.05 V and back at 2.5 mV/us
* The lines' settled values are taken at 1.62 V, the bottom of the supply range.
vsup supply 0 dc {vdd} pwl(0 {vdd} 15u {vdd} 25u 1.62 35u 1.62 263u 1.05 268u 1.05 496u 1.62)
rsup supply vdda 1
vdig vddd 0 {vddd}

* pd released after a settled power-down; the bypass stays closed so the lines carry C_f
vpd pd_src 0 dc {vddd} pwl(0 {vddd} 0.5u {vddd} 0.6u 0)
rpd pd_src pd 1k
vbyp byp_src 0 {vddd}
rbyp byp_src byp 2k

.control
set num_threads=1
save v(vdda) v(core_ok) v(half) v(xdut.vgn_ref) v(xdut.vcna) v(xdut.vgp_ref) v(xdut.xarray.vcpa)
optran 0 0 0 100n 20u 0
tran 200n 496u

* Settled lines at 1.62 V, P lines against VDDA
let line_n = v(xdut.vgn_ref)
let line_cn = v(xdut.vcna)
let line_p = v(vdda) - v(xdut.vgp_ref)
let line_cp = v(vdda) - v(xdut.xarray.vcpa)
meas tran ref_n avg line_n from=33u to=35u
meas tran ref_cn avg line_cn from=33u to=35u
meas tran ref_p avg line_p from=33u to=35u
meas tran ref_cp avg line_cp from=33u to=35u

* Largest relative departure of the four lines
let dev_n = abs(line_n / ref_n - 1)
let dev_cn = abs(line_cn / ref_cn - 1)
let dev_p = abs(line_p / ref_p - 1)
let dev_cp = abs(line_cp / ref_cp - 1)
let dev = dev_n
let dev = dev_cn * (dev_cn gt dev) + dev * (dev_cn le dev)
let dev = dev_p * (dev_p gt dev) + dev * (dev_p le dev)
let dev = dev_cp * (dev_cp gt dev) + dev * (dev_cp le dev)

* VDDA where the first line leaves 0.5 %, on the way down
meas tran t_line when dev=0.005 rise=1 from=35u
meas tran line_v find v(vdda) at=t_line
meas tran line_n_v find v(vdda) when dev_n=0.005 rise=1 from=35u
meas tran line_cn_v find v(vdda) when dev_cn=0.005 rise=1 from=35u
meas tran line_p_v find v(vdda) when dev_p=0.005 rise=1 from=35u
meas tran line_cp_v find v(vdda) when dev_cp=0.005 rise=1 from=35u

* core_ok dropout on the way down and pass on the way up
meas tran t_drop when v(core_ok)=v(half) fall=1 from=35u
meas tran dropout_v find v(vdda) at=t_drop
meas tran t_pass when v(core_ok)=v(half) rise=1 from=263u
meas tran pass_v find v(vdda) at=t_pass
let hysteresis_mv = (pass_v - dropout_v) * 1e3
let dropout_over_line_mv = (dropout_v - line_v) * 1e3
print pass_v dropout_v line_v hysteresis_mv dropout_over_line_mv
.endc
.end
