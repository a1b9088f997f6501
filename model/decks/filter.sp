* Invela model: gate-line filters
.include @HEADER@
.include @NETLIST@

* Both filters as placed, inputs at the reference lines' levels
vsup vdda 0 dc {vdd}
vln ln 0 dc @LINE_N@
vlp vdda lp dc @DROP_P@
xfilter_n vdda 0 ln out_n 0 byp noise_filter
xfilter_p vdda 0 lp out_p vdda byp noise_filter

* Bypass control on the VDDA side, open until altered
vbyp byp 0 dc 0

* Test currents into each output, off until altered
itn 0 out_n dc 0 ac 0
itp 0 out_p dc 0 ac 0

* noopiter: the first Newton pass drives the res_xhigh_po B sources out of range
* for sqrt at ff, 105 C; gmin stepping from the start avoids it.
.options klu=0 noopiter
.control
set num_threads=1

* R_f at 1 mHz, C_f at 1 MHz
alter @itn[acmag] = 1
ac lin 1 1m 1m
let rf_n_ohm = real(v(out_n) - v(ln))
print rf_n_ohm
ac lin 1 1meg 1meg
let cf_n_f = -1 / (2 * pi * 1meg * imag(v(out_n)))
print cf_n_f
alter @itn[acmag] = 0
alter @itp[acmag] = 1
ac lin 1 1m 1m
let rf_p_ohm = real(v(out_p) - v(lp))
print rf_p_ohm
ac lin 1 1meg 1meg
let cf_p_f = -1 / (2 * pi * 1meg * imag(v(out_p)))
print cf_p_f
alter @itp[acmag] = 0
@OP_ONLY_END@

* Bypass on-resistance, bypass closed
alter vbyp dc = @VDD@
alter @itn[acmag] = 1
ac lin 1 1m 1m
let ron_n_ohm = real(v(out_n) - v(ln))
print ron_n_ohm
alter @itn[acmag] = 0
alter @itp[acmag] = 1
ac lin 1 1m 1m
let ron_p_ohm = real(v(out_p) - v(lp))
print ron_p_ohm
echo "model filter done"
.endc
.end
