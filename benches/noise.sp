* Invela output noise
.include $ROOT/analog/invela_core.spice

* Macro in operation, bypass open
xdut vdda vddd 0 pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
vsup vdda 0 dc {vdd} ac 0
vdig vddd 0 {vddd}
vpd pd 0 0
vbyp byp 0 0

* Short-circuit outputs at the loads' operating voltages
* A fixed source stands in for each load, so its own noise is not counted
vs0 isnk0 t0 0
vs1 isnk1 t1 0
vs2 isnk2 t2 0
vs3 isrc t3 0
vt0 t0 0 {vdd-0.85}
vt1 t1 0 {vdd-0.85}
vt2 t2 0 {vdd-0.85}
vt3 t3 0 0.71

* Unity transresistance, so a noise voltage reads as the output's noise current
h0 n0 0 vs0 1
h1 n1 0 vs1 1
h2 n2 0 vs2 1
h3 n3 0 vs3 1

.options klu=0
.control
set num_threads=1

* Operating point by pseudo-transient: a plain op misses Newton on this core, and the
* kit's res_xhigh_po then errors in gmin stepping. Each noise analysis repeats it, and
* 10 ms is over ten times R_f C_f. Its first Newton steps on the extracted core can put
* over a kilovolt across an R_f bar, whose resistance then turns negative, and the
* noisy resistor's sqrt(4kT/R) stops the run. Which starting steps do so is erratic:
* 0.5 us steps failed at ff_hot, a 10 us supply ramp at tt and ss_cold; 1 us steps
* without a ramp passed at all three corners.
optran 0 0 0 1u 10m 0

* Sink 0 and the source; spectra land in plots noise1 and noise3
* Sinks 1 and 2 repeat sink 0's stack on the same filtered line, and each noise
* analysis repeats the 10 ms operating point, so only sink 0 stands for the sinks. On
* the extracted core at tt, ss_cold and ff_hot sink 0 was the worst of the three sinks.
noise v(n0) vsup dec 1 1k 10k
noise v(n3) vsup dec 1 1k 10k

* Worst of the outputs, in pA/rtHz
let at1k = vector(2)
let at10k = vector(2)
let at1k[0] = noise1.onoise_spectrum[0]
let at1k[1] = noise3.onoise_spectrum[0]
let at10k[0] = noise1.onoise_spectrum[1]
let at10k[1] = noise3.onoise_spectrum[1]
let in_1k_pa = vecmax(at1k) * 1e12
let in_10k_pa = vecmax(at10k) * 1e12
let sink0_10k_pa = at10k[0] * 1e12
let source_10k_pa = at10k[1] * 1e12
print in_10k_pa in_1k_pa sink0_10k_pa source_10k_pa
.endc
.end
