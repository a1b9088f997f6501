* Invela constant-gm check
.include $ROOT/analog/invela_core.spice
.include $ROOT/benches/fixture.inc

* Typical gm times RCORE, from this bench at tt, 1.8 V, 27 C on the extracted core
.param gmr_typ=1.1267
vgmr gmr_ref 0 {gmr_typ}

* Supply and controls
vsup supply 0 {vdd}
vdig vddd 0 {vddd}
vpd pd_src 0 dc {vddd} pwl(0 {vddd} 0.5u {vddd} 0.6u 0)
vbyp byp_src 0 {vddd}

* RCORE's value from a bench copy of it with the core's voltage across it
* The extracted core renumbers its devices, so the K units' currents cannot be probed.
erc rc_top 0 xdut.xcore.nr 0 1
vrc rc_top rc_in 0
xrc1 rc_in rc1 0 sky130_fd_pr__res_high_po_2p85 l=9.23
xrc2 rc1 rc2 0 sky130_fd_pr__res_high_po_2p85 l=9.23
xrc3 rc2 rc3 0 sky130_fd_pr__res_high_po_2p85 l=9.23
xrc4 rc3 0 0 sky130_fd_pr__res_high_po_2p85 l=9.23

* Sink-biased copy of the core NMOS on vbn
egm gcopy 0 xdut.vbn 0 1
vgmd dcopy 0 0.6
xgm dcopy gcopy 0 0 sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

.control
set num_threads=1
optran 0 0 0 100n 20u 0
save all @m.xgm.msky130_fd_pr__nfet_01v8[gm]
tran 20n 10u

* RCORE from its voltage and its copy's current
let n = length(time) - 1
let rcore_kohm = v(xdut.xcore.nr)[n] / i(vrc)[n] / 1k
let gm_us = @m.xgm.msky130_fd_pr__nfet_01v8[gm][n] * 1e6
let gmr = gm_us * rcore_kohm * 1e-3
let gmr_typ = v(gmr_ref)[n]
let gmr_dev_pct = abs(gmr / gmr_typ - 1) * 100
print gm_us rcore_kohm gmr gmr_dev_pct
.endc
.end
