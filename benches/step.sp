* Invela core settling after a supply step
.include $ROOT/analog/invela_core.spice
.include $ROOT/benches/fixture.inc

* Supply steps down 0.1 V at 10 us and back at 20 us, 100 ns edges
vsup supply 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.1u {vdd-0.1} 20u {vdd-0.1} 20.1u {vdd})
vdig vddd 0 {vddd}
vpd pd_src 0 dc {vddd} pwl(0 {vddd} 0.5u {vddd} 0.6u 0)
vbyp byp_src 0 {vddd}

* Core current through a sink-biased copy of the core NMOS on vbn
egm gcopy 0 xdut.vbn 0 1
vcc dcopy 0 0.6
xcc dcopy gcopy 0 0 sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

.control
set num_threads=1
optran 0 0 0 100n 20u 0
tran 5n 30u 0 5n
let icore = -i(vcc)

* Last exit from the 0.5% band after each edge; final value is the mean before the next edge
meas tran fin_down avg icore from=19u to=20u
meas tran fin_up avg icore from=29u to=30u
let last_down = 10u
let last_up = 20u
let n = length(time)
let j = 0
while j < n
  let t = time[j]
  if t > 10u
    if t < 20u
      if abs(icore[j] - fin_down) > 0.005 * fin_down
        let last_down = t
      end
    else
      if abs(icore[j] - fin_up) > 0.005 * fin_up
        let last_up = t
      end
    end
  end
  let j = j + 1
end
let settle_down_us = (last_down - 10u) * 1e6
let settle_up_us = (last_up - 20u) * 1e6
let settle_us = settle_down_us
if settle_up_us > settle_us
  let settle_us = settle_up_us
end
print settle_down_us settle_up_us settle_us
.endc
.end
