* Invela saturation margins at the compliance edges
.include $ROOT/analog/invela_core.spice
.include $ROOT/benches/fixture.inc

* Device probes need the schematic: an extracted netlist renumbers its devices, so
* run this bench with --schematic. DC margins do not change with extracted capacitance.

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
save all @m.xcmp.xarray.xs0u.msky130_fd_pr__nfet_01v8[vds] @m.xcmp.xarray.xs0u.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmp.xarray.xs0c.msky130_fd_pr__nfet_01v8[vds] @m.xcmp.xarray.xs0c.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmp.xarray.xsru.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xarray.xsru.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcmp.xarray.xsrc.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xarray.xsrc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcmp.xarray.xnru.msky130_fd_pr__nfet_01v8[vds] @m.xcmp.xarray.xnru.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmp.xarray.xnrc.msky130_fd_pr__nfet_01v8[vds] @m.xcmp.xarray.xnrc.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmp.xarray.xpru.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xarray.xpru.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcmp.xarray.xprc.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xarray.xprc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcmp.xarray.xpfu.msky130_fd_pr__nfet_01v8[vds] @m.xcmp.xarray.xpfu.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmp.xarray.xpfc.msky130_fd_pr__nfet_01v8[vds] @m.xcmp.xarray.xpfc.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmp.xarray.xbpu.msky130_fd_pr__nfet_01v8[vds] @m.xcmp.xarray.xbpu.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmp.xcore.xp4.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xcore.xp4.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcmp.xcore.xpc4.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xcore.xpc4.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcmp.xcore.xp5.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xcore.xp5.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcmp.xcore.xpc5.msky130_fd_pr__pfet_01v8[vds] @m.xcmp.xcore.xpc5.msky130_fd_pr__pfet_01v8[vdsat]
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

* Saturation margins at the edges, vds minus vdsat in mV
* Sinks 1 and 2 repeat sink 0, and the cascode bias diodes keep vds = vgs. The core's
* copies feed the N reference and the N cascode bias.
let n = length(time) - 1
let sink_unit_mv = (abs(@m.xcmp.xarray.xs0u.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xcmp.xarray.xs0u.msky130_fd_pr__nfet_01v8[vdsat][n])) * 1e3
let sink_casc_mv = (abs(@m.xcmp.xarray.xs0c.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xcmp.xarray.xs0c.msky130_fd_pr__nfet_01v8[vdsat][n])) * 1e3
let source_unit_mv = (abs(@m.xcmp.xarray.xsru.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xcmp.xarray.xsru.msky130_fd_pr__pfet_01v8[vdsat][n])) * 1e3
let source_casc_mv = (abs(@m.xcmp.xarray.xsrc.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xcmp.xarray.xsrc.msky130_fd_pr__pfet_01v8[vdsat][n])) * 1e3
let nref_unit_mv = (abs(@m.xcmp.xarray.xnru.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xcmp.xarray.xnru.msky130_fd_pr__nfet_01v8[vdsat][n])) * 1e3
let nref_casc_mv = (abs(@m.xcmp.xarray.xnrc.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xcmp.xarray.xnrc.msky130_fd_pr__nfet_01v8[vdsat][n])) * 1e3
let pref_unit_mv = (abs(@m.xcmp.xarray.xpru.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xcmp.xarray.xpru.msky130_fd_pr__pfet_01v8[vdsat][n])) * 1e3
let pref_casc_mv = (abs(@m.xcmp.xarray.xprc.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xcmp.xarray.xprc.msky130_fd_pr__pfet_01v8[vdsat][n])) * 1e3
let feed_unit_mv = (abs(@m.xcmp.xarray.xpfu.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xcmp.xarray.xpfu.msky130_fd_pr__nfet_01v8[vdsat][n])) * 1e3
let feed_casc_mv = (abs(@m.xcmp.xarray.xpfc.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xcmp.xarray.xpfc.msky130_fd_pr__nfet_01v8[vdsat][n])) * 1e3
let pbias_sink_mv = (abs(@m.xcmp.xarray.xbpu.msky130_fd_pr__nfet_01v8[vds][n]) - abs(@m.xcmp.xarray.xbpu.msky130_fd_pr__nfet_01v8[vdsat][n])) * 1e3
let irefn_unit_mv = (abs(@m.xcmp.xcore.xp4.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xcmp.xcore.xp4.msky130_fd_pr__pfet_01v8[vdsat][n])) * 1e3
let irefn_casc_mv = (abs(@m.xcmp.xcore.xpc4.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xcmp.xcore.xpc4.msky130_fd_pr__pfet_01v8[vdsat][n])) * 1e3
let ibias_unit_mv = (abs(@m.xcmp.xcore.xp5.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xcmp.xcore.xp5.msky130_fd_pr__pfet_01v8[vdsat][n])) * 1e3
let ibias_casc_mv = (abs(@m.xcmp.xcore.xpc5.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xcmp.xcore.xpc5.msky130_fd_pr__pfet_01v8[vdsat][n])) * 1e3
let margins = vector(15)
let margins[0] = sink_unit_mv
let margins[1] = sink_casc_mv
let margins[2] = source_unit_mv
let margins[3] = source_casc_mv
let margins[4] = nref_unit_mv
let margins[5] = nref_casc_mv
let margins[6] = pref_unit_mv
let margins[7] = pref_casc_mv
let margins[8] = feed_unit_mv
let margins[9] = feed_casc_mv
let margins[10] = pbias_sink_mv
let margins[11] = irefn_unit_mv
let margins[12] = irefn_casc_mv
let margins[13] = ibias_unit_mv
let margins[14] = ibias_casc_mv
let min_margin_mv = vecmin(margins)

let isink0_ua = ld[0] * 1e6
let isink1_ua = ld[1] * 1e6
let isink2_ua = ld[2] * 1e6
let isource_ua = ld[3] * 1e6
print isink0_ua isink1_ua isink2_ua isource_ua iout_err_pct compliance_pct
print sink_unit_mv sink_casc_mv source_unit_mv source_casc_mv nref_unit_mv nref_casc_mv pref_unit_mv pref_casc_mv feed_unit_mv
print feed_casc_mv pbias_sink_mv irefn_unit_mv irefn_casc_mv ibias_unit_mv ibias_casc_mv min_margin_mv
.endc
.end
