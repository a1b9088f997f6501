Wake sequencer co-simulation smoke test

.include $ROOT/analog/wake_sequencer_cosim.spice

* Supply the logic
vddd vddd 0 {vddd}

* Clock at 1 MHz, rising at 0.5 us, 1.5 us and so on
vclk clk_src 0 PULSE(0 {vddd} 0.5u 10n 10n 490n 1u)
rclk clk_src clk 1k

* Release reset, then power-down, and cycle power-down at 20 us
vrst rst_src 0 PWL(0 0 2u 0 2.1u {vddd})
rrst rst_src rst_n 1k
vpd pd_src 0 PWL(0 {vddd} 3u {vddd} 3.1u 0 20u 0 20.1u {vddd} 22u {vddd} 22.1u 0)
rpd pd_src pd 1k

* Raise core_ok once, then after the power-down cycle in two pulses
* whose first ends mid-count
vok ok_src 0 PWL(0 0 5u 0 5.1u {vddd} 20u {vddd} 20.1u 0
+ 24u 0 24.1u {vddd} 29u {vddd} 29.1u 0 31u 0 31.1u {vddd})
rok ok_src core_ok 1k

xseq vddd 0 clk rst_n pd core_ok byp ready wake_sequencer

* Load with the next stage
cbyp byp 0 20f
cready ready 0 20f

.control
set num_threads=1
save v(vddd) v(core_ok) v(byp) v(ready)
tran 10n 50u

* Time the first wake
meas tran v_supply find v(vddd) at=1u
let half = 0.5 * v_supply
meas tran t_ok when v(core_ok)=half rise=1
meas tran t_open when v(byp)=half fall=1
let byp_open_us = (t_open - t_ok) / 1u
print byp_open_us

* Check the restart on a core_ok fall
* The bypass must open 2 + 9 clock edges after the second pulse rises, which
* is 10 to 11 us after it plus the bridge delays.
meas tran t_ok_again when v(core_ok)=half rise=3
meas tran t_open_again when v(byp)=half fall=2
let reopen_us = (t_open_again - t_ok_again) / 1u
let restart_ok = (reopen_us gt 10) & (reopen_us lt 11.1)
print restart_ok

* Read ready at the end
meas tran v_ready find v(ready) at=49.9u
let ready_high = v_ready gt half
print ready_high
.endc

.end
