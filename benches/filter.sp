Noise filter testbench

* Gate-line levels: N line absolute, P line below VDDA
.param line_n = 0.9
.param drop_p = 1.15

* Supply through its source resistance
vdda vsup 0 dc {vdd}
rdda vsup VDDA 10

* Gate lines, each through a reference diode's 1/gm
vln ln 0 dc {line_n}
rln ln in_n 10k
vlp vsup lp dc {drop_p}
rlp lp in_p 10k

* Bypass control from the bridge, falling at 2 us
vbyp bs 0 dc {vddd} pulse({vddd} 0 2u 100n 100n 1 2)
rbyp bs byp 2k

* Both filters as placed in the top level
xfilter_n VDDA 0 in_n out_n 0 byp noise_filter
xfilter_p VDDA 0 in_p out_p VDDA byp noise_filter

* Test currents into each output, off until altered
itn 0 out_n dc 0 ac 0
itp 0 out_p dc 0 ac 0

* The opening step is a tenth of a millivolt on 0.9 V: at the default reltol it moves
* by 0.3 mV with the time step, at 1e-4 it holds within 2 uV down to 0.2 ns steps.
* noopiter: with enable_noisy_r the first Newton pass drives the res_xhigh_po
* B sources out of range for sqrt at ff, 105 C; gmin stepping from the start avoids it.
.options reltol=1e-4 noopiter

.control
set num_threads=1
save v(in_n) v(out_n) v(in_p) v(out_p)
let vnom = @vdda[dc]
let vdroop = vnom - 0.1

* Bypass resistance in the droop, byp high, both ends at the line
alter vdda dc = $&vdroop
alter @itn[acmag] = 1
ac lin 1 1m 1m
let ron = real(v(out_n) - v(in_n)) / 1k
set ron_n = $&ron
alter @itn[acmag] = 0
alter @itp[acmag] = 1
ac lin 1 1m 1m
let ron = real(v(out_p) - v(in_p)) / 1k
set ron_p = $&ron
alter @itp[acmag] = 0

* Leakage offset with the bypass open at the nominal supply
alter vdda dc = $&vnom
alter vbyp dc = 0
option reltol=1e-9 vntol=1e-12
op
let offset = abs(v(out_n) - v(in_n)) / 1u
set offset_n = $&offset
let offset = abs(v(out_p) - v(in_p)) / 1u
set offset_p = $&offset
option reltol=1e-4 vntol=1e-6

* R_f at 1 mHz, output node capacitance at 1 MHz
alter @itn[acmag] = 1
ac lin 1 1m 1m
let rf = real(v(out_n) - v(in_n)) / 1meg
set rf_n = $&rf
ac lin 1 1meg 1meg
let cf = -1 / (2 * pi * 1meg * imag(v(out_n))) / 1p
set cf_n = $&cf
alter @itn[acmag] = 0
alter @itp[acmag] = 1
ac lin 1 1meg 1meg
let cf = -1 / (2 * pi * 1meg * imag(v(out_p))) / 1p
set cf_p = $&cf
alter @itp[acmag] = 0

* Opening step, 5 us after byp has fallen
alter vbyp dc = $&vnom
tran 10n 7.2u
let before_n = 1e9
let after_n = 1e9
let before_p = 1e9
let after_p = 1e9
meas tran before_n find v(out_n) at=1.99u
meas tran after_n find v(out_n) at=7.1u
meas tran before_p find v(out_p) at=1.99u
meas tran after_p find v(out_p) at=7.1u
if (before_n = 1e9) | (after_n = 1e9) | (before_p = 1e9) | (after_p = 1e9)
  echo "Error: an opening-step measure did not run"
  quit 1
end

* Figures
let tau_n_us = $ron_n * 1k * $cf_n * 1p / 1u
let tau_p_us = $ron_p * 1k * $cf_p * 1p / 1u
let inject_n_mv = abs(after_n - before_n) / 1m
let inject_p_mv = abs(after_p - before_p) / 1m
echo "ron_n_kohm = $ron_n"
echo "ron_p_kohm = $ron_p"
echo "tau_n_us = $&tau_n_us"
echo "tau_p_us = $&tau_p_us"
echo "inject_n_mv = $&inject_n_mv"
echo "inject_p_mv = $&inject_p_mv"
echo "offset_n_uv = $offset_n"
echo "offset_p_uv = $offset_p"
echo "rf_mohm = $rf_n"
echo "cf_pf = $cf_n"
.endc

.end
