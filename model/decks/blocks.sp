* Invela model: reference lines and output stages
.include @HEADER@
.include @NETLIST@
.include @NODESET@

* Core, start-up and array, enabled, without the filters
vsup vdda 0 dc {vdd} ac 0 pwl(0 {vdd-0.1} 1u {vdd-0.1} 1.1u {vdd})
xcore vdda 0 en enb vbn vbp vcn vcp vgn_ref vcna bmr_core
xstartup vdda 0 en enb vbn vbp vcn vcp vgn_ref vcna ok startup
xarray vdda 0 en enb vgn_ref vcna vgn_ref vgp_ref vgn vgp isnk0 isnk1 isnk2 isrc mirror_array
cok ok 0 20f

* Enabled, as the enable buffers drive it
ven en 0 {vdd}
venb enb 0 0

* Gate lines: noiseless copies of the references, then held
* The P line is held against VDDA, as C_f holds it
egn vgn hn vgn_ref 0 1
vhn hn 0 dc 0 ac 0
egp vgp hp vgp_ref vdda 1
vhp hp vdda dc 0 ac 0

* Outputs at the loads' voltages, sensed by unity transresistances
vs0 isnk0 t0 0
vs1 isnk1 t1 0
vs2 isnk2 t2 0
vs3 isrc t3 0
vt0 t0 0 {vdd-0.85}
vt1 t1 0 {vdd-0.85}
vt2 t2 0 {vdd-0.85}
vt3 t3 0 0.71
h0 n0 0 vs0 1
h1 n1 0 vs1 1
h2 n2 0 vs2 1
h3 n3 0 vs3 1

.options klu=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point from the start-up run's nodes, lines following
op
let line_n_v = v(vgn_ref)
let drop_p_v = v(vdda) - v(vgp_ref)
let i_sink0_a = -i(vs0)
let i_sink1_a = -i(vs1)
let i_sink2_a = -i(vs2)
let i_source_a = i(vs3)
print line_n_v drop_p_v i_sink0_a i_sink1_a i_sink2_a i_source_a
set line_n_s = $&line_n_v
set hold_p_s = -$&drop_p_v
@OP_ONLY_END@

* Supply slope, lines following
dc vsup @VDD_LO@ @VDD_HI@ 0.04
let di_sink0_dv = (i(vs0)[0] - i(vs0)[1]) / 0.04
let di_source_dv = (i(vs3)[1] - i(vs3)[0]) / 0.04
print di_sink0_dv di_source_dv

* Reference-line noise ahead of the filters
noise v(vgn_ref) vsup dec 10 1 1meg
setplot previous
wrdata line_n.dat onoise_spectrum
noise v(vgp_ref) vsup dec 10 1 1meg
setplot previous
wrdata line_p.dat onoise_spectrum

* Lines held at their operating values
alter @egn[gain] = 0
alter @egp[gain] = 0
alter vhn dc = $line_n_s
alter vhp dc = $hold_p_s
op
let i_held_sink0_a = -i(vs0)
let i_held_source_a = i(vs3)
print i_held_sink0_a i_held_source_a

* Output stages' own noise
noise v(n0) vsup dec 10 1 1meg
setplot previous
wrdata stage_sink0.dat onoise_spectrum
noise v(n1) vsup dec 10 1 1meg
setplot previous
wrdata stage_sink1.dat onoise_spectrum
noise v(n2) vsup dec 10 1 1meg
setplot previous
wrdata stage_sink2.dat onoise_spectrum
noise v(n3) vsup dec 10 1 1meg
setplot previous
wrdata stage_source.dat onoise_spectrum

* Stage transconductances at 10 kHz
alter vhn ac = 1
ac lin 1 10k 10k
let gm_sink0_s = abs(i(vs0))
let gm_sink1_s = abs(i(vs1))
let gm_sink2_s = abs(i(vs2))
print gm_sink0_s gm_sink1_s gm_sink2_s
alter vhn ac = 0
alter vhp ac = 1
ac lin 1 10k 10k
let gm_source_s = abs(i(vs3))
print gm_source_s
alter vhp ac = 0

* Supply's return from a 0.1 V droop in 100 ns, lines held as C_f holds them
* The transient's DC values take the drooped supply; the held lines stay.
tran 2n 4u
let last = length(time) - 1
let edge_sink0_pct = vecmax(abs(i(vs0) / i(vs0)[last] - 1)) * 100
let edge_source_pct = vecmax(abs(i(vs3) / i(vs3)[last] - 1)) * 100
print edge_sink0_pct edge_source_pct

echo "model blocks done"
.endc
.end
