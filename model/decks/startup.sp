* Invela model: core start-up
.include @HEADER@
.include @NETLIST@

* Core, start-up and array without the filters, lines following
vsup vdda 0 dc {vdd}
xcore vdda 0 en enb vbn vbp vcn vcp vgn_ref vcna bmr_core
xstartup vdda 0 en enb vbn vbp vcn vcp vgn_ref vcna ok startup
xarray vdda 0 en enb vgn_ref vcna vgn_ref vgp_ref vgn_ref vgp_ref isnk0 isnk1 isnk2 isrc mirror_array
cok ok 0 20f

* Enable released at 1 us with the enable buffers' 100 ns edge
ven en 0 pwl(0 0 1u 0 1.1u {vdd})
venb enb 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)

* Outputs at the loads' voltages
vt0 isnk0 0 {vdd-0.85}
vt1 isnk1 0 {vdd-0.85}
vt2 isnk2 0 {vdd-0.85}
vt3 isrc 0 0.71

.options klu=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* From power-down by pseudo-transient
* The nodes at the end start the blocks' operating points: Newton alone can land on
* the core's zero-current state, and did with mismatch.
optran 0 0 0 100n 20u 0
tran 5n 4u
wrdata nodes_end.dat all
let t_ok = -1
meas tran t_ok when v(ok) = @VDD_HALF@ rise = 1
let t_ok_s = t_ok
print t_ok_s
echo "model startup done"
.endc
.end
