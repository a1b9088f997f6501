# Invela

Invela is a low-noise constant-gm bias macro for sensor-interface chips on SKY130. It
gives you four cascoded 10 uA outputs, three sinks and one source, whose gate lines pass
through a switched-bypass RC filter. A power-down pin stops it, and a SystemVerilog
wake-up sequencer closes the filter's bypass while the core restarts and opens it once
the lines have settled. The analog core is drawn in Magic from the kit's generators and
every row is signed off on its extracted netlist. The drawn core fills the Tiny Tapeout
1x2 tile, 160 by 225 um.

```
  invela_core (VDDA; VDDD for the level shifters)
    pd ─► level shifter ─► enable buffers ─► en, enb
    startup ──kick vbp, vcp, vcn──► bmr_core ──vgn_ref, vcna──► mirror_array
       ▲  │                                                    │  │  │
       └──┼── current sense through both cascodes    vgn_ref ──┘  │  └── vgp_ref
          │   headroom replica of the P feed                   ▼  │        ▼
          │                                filter_n (R_f, C_f)    │  filter_p (R_f, C_f)
          │ core_ok ─► level shifter                   │ vgn      │        │ vgp
          ▼                                            └────► unit stacks ◄┘
  wake_sequencer (VDDD; clk, rst_n, pd) ──byp─► level shifter ─► both filters
          └─► ready                              isnk0, isnk1, isnk2, isrc
```

| Block | File | Job |
|---|---|---|
| bmr_core | `analog/bmr_core.spice` | cascoded constant-gm reference, 10 uA nominal |
| startup | `analog/startup.spice` | kicks vbp, vcp and vcn; releases on current through both cascodes; raises core_ok once a replica of the reference paths has its headroom |
| mirror_array | `analog/mirror_array.spice` | degenerated, cascoded unit devices: N and P reference diodes, three sinks, one source, cascode-bias replicas |
| noise_filter | `analog/noise_filter.spice` | R_f 50 MOhm (16 segments), C_f 15 pF, body-tied nfet bypass with quarter taps |
| level_shifter | `analog/level_shifter.spice` | cross-coupled level shifter for pd, byp and core_ok between VDDD and VDDA |
| invela_core | `analog/invela_core.spice` | the drawn analog macro: level shifters, enable buffers and the blocks above |
| invela | `analog/invela.spice` | invela_core with the sequencer |
| wake_sequencer | `rtl/wake_sequencer.sv` | two-flop synchroniser on core_ok, count of 9 clocks, byp and ready |
| model | `model/` | Python model of the outputs' noise, current, slopes, mismatch and wake-up, from block simulations at each corner |
| simulation | `simulation/` | reads ngspice's tables and logs, runs its decks and measures the macro's noise, for the benches' scripts and the model alike |

The schematics describe what is drawn: every poly resistor is written as its drawn
bars, each shortened for its contact heads, and every multi-finger transistor carries
its finger count.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDDA, VSS | supply | analog supply, 1.62 to 1.98 V |
| VDDD | supply | sequencer and logic-side supply, 1.62 to 1.98 V, either side of VDDA |
| pd | in | high: power-down, outputs off, bypass closed (VDDD level) |
| clk, rst_n | in | sequencer clock and active-low reset (VDDD level) |
| isnk0, isnk1, isnk2 | out | 10 uA sinks, 0.4 V or more |
| isrc | out | 10 uA source, 1.2 V or less at the pad |
| ready | out | high once the bypass has opened (VDDD level) |

core_ok rises only when the core conducts and VDDA gives the reference paths their
headroom. A replica of the P feed with a margin resistor, sinking on a 1/8 replica of
the iref_n copy, drives a comparator that pulls up with twice the feed's current
against a sink of the feed's size: core_ok passes once the feed carries half its
full-headroom current. On nominal devices it passes as VDDA rises through 1.27 to
1.46 V over the corners and crossings, under the wake-up's 1.52 V droop floor, and
drops out 51 to 67 mV lower, so a supply dip or a slow ramp closes the bypass and
restarts the count. The detector's mismatch spreads the pass with a sigma of about
18 mV: 120 fixed-seed samples at -40 C pass at 1.405 to 1.486 V on the extracted core.
Its dropout still lies under the VDDA at which the P cascode bias first leaves 0.5% of
its value (see `doc/crossings.rst` and `signoff/pending`).

## Results

The figures below come from the extracted layout of invela_core (Magic extraction with
capacitance, kit models) in `signoff run signoff/invela.toml` and `signoff run
signoff/invela_core.toml`, which `.ci/run` made on a clean clone of commit 29e46af with
an empty HOME. Each is the worst of the three corners tt, ss_cold and ff_hot unless the
row says otherwise. The bypass rows come from the filter bench, which simulates the
noise_filter schematic alone, the model's rows from its block runs (schematics) against
the extracted macro, and the logic rows from the RTL and the routed sequencer. The
datasheet has every figure's minimum, typical and maximum.

| Row | What it measures | Worst figure | Where | Limit | Status |
|---|---|---|---|---|---|
| noise_10k | output spot noise at 10 kHz, worst output | 4.12 pA/rtHz | ff_hot | at most 5 | met |
| core_noise_10k | the same, drawn core alone | 4.12 pA/rtHz | ff_hot | at most 5 | met |
| noise_1k (stretch) | output spot noise at 1 kHz | 21.6 pA/rtHz | ff_hot | at most 12 | unmet, pending |
| wakeup | release until every output stays within 1% | 16.01 us | ss_cold | at most 20 us | met |
| wakeup_fast (stretch) | the same | 16.01 us | ss_cold | at most 10 us | unmet, pending |
| constant_gm | gm times R, deviation from typical | 2.10% | ss_cold, -40 C, 1.98 V | at most 10% | met |
| supply_change | output change from 1.62 to 1.98 V | 0.26% | ss_cold | at most 2% | met |
| mismatch_sink0, 1, 2 | sigma of deviation from the mean, 30 samples | 0.384, 0.329, 0.337% | tt | at most 1.5% | met |
| mismatch_source | the same, source | 0.516% | tt | at most 1.5% | met |
| pd_current | VDDA current in power-down, pd from VDDD | 10.9 nA | ff_hot | at most 200 nA | met |
| supply_current | VDDA current, outputs on | 86.5 uA | tt | at most 130 uA | met |
| output_typical | largest deviation from 10 uA | 1.00% | tt | at most 5% | met |
| output_compliance | change at the compliance edge | 0.156% | ff_hot, 105 C, 1.98 V | at most 1% | met |
| core_stability | core settling after a 0.1 V step | 0.12 us | ss_cold | at most 2 us | met |
| startup | output error 20 us after a 1 ms VDDA ramp at -40 C, VDDD up and rst_n high | 0.16% | ff_hot | at most 1% | met |
| startup_release | start-up current once the core conducts | 0.0026 nA | ff_hot | at most 10 nA | met |
| dip_recovery (project) | recovery after VDDA dips to 1.0 V for 10 us | 11.25 us | ss_cold | at most 20 us | met |
| wakeup_droop_release (project) | wake-up with the droop starting 0.1 us after the release | 11.25 us | ss_cold | at most 20 us | met |
| wakeup_floor (project) | wake-up with VDDA at the droop's floor throughout | 11.23 us | ss_cold | at most 20 us | met |
| core_ok_pass (project) | VDDA at which core_ok rises on a slow ramp | 1.439 V | ss_cold | at most 1.47 V | met |
| core_ok_hysteresis (project) | pass less dropout | 56.5 mV | ss_cold | at least 40 mV | met |
| core_ok_powerup (project) | VDDA at which core_ok first rises on a slow power-up, 40 mismatch samples a corner at -40 C | 1.486 V | ss_cold, -40 C | at most 1.62 V | met |
| logic_bench | sequencer bench, with reset test | 0 errors | RTL | 0 | met |
| flow_setup_slack, flow_hold_slack | routed sequencer | 9.05 ns, 0.143 ns | flow | at least 0 | met |
| flow_violations | router and DRC violations | 0 | flow | 0 | met |
| bypass_tau_n, bypass_tau_p (project) | R_on C_f of the closed bypass, schematic | 0.714 us, 0.0097 us | ss_cold, ff_hot | at most 1 us | met |
| opening_step_n, opening_step_p (project) | line step when the bypass opens, schematic | 0.102 mV, 0.065 mV | ss_cold, tt | at most 0.3 mV | met |
| core_width, core_height | drawn core | 160 um, 225 um | layout | 160 um, 225 um | met |
| core_area (reported) | drawn core | 36,000 um2 | layout | | reported |
| DRC, LVS | drawn core, KLayout and Magic rules, netgen | 0 errors, match | layout | | met |
| model_noise | model against the extracted macro at 10 kHz, worst output | 2.29% | ff_hot | at most 20% | met |
| model_noise_10k (project) | the model's 10 kHz noise, worst output | 4.11 pA/rtHz | ff_hot | at most 5 | met |

The noise bench runs all four outputs. The model's figures come from the blocks'
schematics at the same corner (the core, start-up and array without their filters; the
filter alone) and are held against the extracted macro's noise. The planted faults are
each caught: a filter capacitor of a tenth of its size (by opening_step_p), R_f's
segments typed at a quarter of their length (by the model's row model_noise_10k, at
ff_hot), a sequencer that does not restart its count (by logic_bench), a sink cascode
gate wired to the filtered line in the schematic, and filter_p's R_f drawn without its
n-well (both by LVS of the drawn core). The crossings are in
`doc/crossings.rst`. The datasheet, `doc/datasheet.rst`, gives every figure with its
minimum, typical and maximum over the corners, its source and its run, with the
noise spectra, the wake-up at each corner, the output current against temperature,
supply and pin voltage, and the mismatch spread.

Rows and parts not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints.

## Layout

`make layout` draws invela_core with `layout/invela_core.tcl`, which places the kit's
Magic device generators block by block (one file each under `layout/`) and wires them,
and writes `build/layout/invela_core.gds`. The floorplan:

| Region | x, um | y, um | Contents |
|---|---|---|---|
| filter_n | 0 to 59.4 | 80 to 225 | ten MIM units over R_f on the grounded substrate; the switches in their isolated p-well, the drivers and the delay resistor beside R_f, all under the MIMs |
| middle column | 60 to 100 | 80 to 225 | bmr_core at the top, the three level shifters under it, the VSS and VDDA met4 stripes from the bottom edge to the top |
| filter_p | 100.6 to 160 | 80 to 225 | as filter_n, mirrored, with R_f in an n-well on VDDA |
| channel | 0 to 160 | 64 to 80 | met3 tracks joining the two bands |
| mirror_array | 0 to 94.2 | 0 to 63.7 | each cascode over its unit, the units and their degeneration resistors around one centroid with dummies at both ends, the P devices in their own n-well |
| startup | 106 to 158.8 | 15.4 to 63.7 | kick, sense copy, headroom detector |
| enable buffer | 106 to 122.4 | 1 to 11 | |

The core's shared nets, the level shifters' signals and the four logic ports run on
met4 lines between the stripes; the outputs leave the array on its bottom edge, and
every port is labelled on the bottom edge. `make layout-png` draws the picture below
with KLayout's Python module (`$PYTHON_EXE`).

![Drawn core](doc/layout.png)

## Using it

You need `signoff`, the project's sign-off command, on your PATH, together with
ngspice, Icarus Verilog, Yosys, OpenROAD, Magic and the SKY130 kit under `$PDK_ROOT`.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; both
configurations now end in `SIGNOFF PASS`. Four items are still unmet and stay listed
in `signoff/pending` with their reasons: the two stretch rows, which gate nothing,
core_ok's dropout window against the reference lines' headroom, which the crossings
check outside CI, and the CI time.

Run the main job, the typical wake-up and noise benches, which print their figures:

    make run

Pass the tests, the unit tests and then the sign-off of every configuration in
`signoff/` (`invela.toml` for the macro, `invela_core.toml` for the drawn core's DRC,
LVS and its own noise row):

    make test

`.ci/run` installs what the tests need and calls `make test`, which runs the unit tests
beside the sign-off of both configurations. On 8 cores the clean-clone run of commit
301fd5b with an empty HOME took 3211 s, about 54 minutes (315 unit tests passed, both
configurations SIGNOFF PASS, the stretch rows printed as unmet), and gave every figure
of the run of commit 29e46af that the results table names. That is over the 45 minutes
planned, and it is listed in `signoff/pending`. The extracted start-up ramps set it:
signoff starts benches in the order of the rows, so the start-up bench begins about
14 minutes in, and each of its three 1 ms ramps then takes about 35 minutes beside the
other runs. The power-up row comes last, so its 120 short runs fill the cores beside
the ramps. The times of each bench in the run of commit 301fd5b, from the file times
of its run folders (start and end in minutes after the sign-off began; a run's time
includes waiting for the other runs' cores):

| Bench | Runs | Longest run, min | Start, min | End, min |
|---|---|---|---|---|
| noise | 3 | 0.9 | 0.0 | 0.9 |
| wake (three cases, five macros) | 3 | 25.7 | 0.0 | 25.7 |
| gm | 18 | 1.3 | 0.0 | 4.5 |
| supply | 3 | 2.4 | 3.7 | 6.4 |
| mismatch | 30 | 0.9 | 4.2 | 9.9 |
| pd | 1 | 0.3 | 9.5 | 9.8 |
| idd | 1 | 0.9 | 9.6 | 10.4 |
| dc | 13 | 1.6 | 9.7 | 13.9 |
| step | 3 | 3.3 | 12.8 | 16.8 |
| startup | 3 | 35.2 | 13.8 | 50.8 |
| model | 3 | 0.8 | 16.5 | 18.0 |
| seq_bench | 1 | 0.0 | 17.5 | 17.5 |
| flow | 1 | 1.7 | 17.5 | 19.2 |
| filter | 3 | 0.1 | 18.0 | 18.1 |
| thresholds | 3 | 1.6 | 18.1 | 21.2 |
| dip | 3 | 13.8 | 20.7 | 37.3 |
| powerup_ok (40 samples at each corner) | 120 | 0.9 | 25.6 | 48.0 |

The macro's three planted faults took 110 s after its rows, and the drawn core's
configuration (DRC 61 s, LVS 14 s, extraction 12 s, its noise row 67 s and its two
faults 48 s) ran beside it. The unit tests took 567 s beside the sign-off.

Run the shortest benches at the sixteen crossing corners, outside CI (about an hour
with four runs at once on the schematic); the results, core_ok's thresholds among them,
are in `doc/crossings.rst`:

    make crossings

The sign-off notes that the operating points of several benches came from ngspice's
transient fallback. That is by design: a plain `op` of the weak-inversion core misses
Newton (see `doc/failures.rst`), so the benches take their operating point with
`optran`. The dc-type benches and the wake and dip benches take it in power-down and
release pd by transient; the dc-type benches average each figure over the last
microseconds of a trace that runs 8 us or more past the release. The noise bench
(`scripts/noise_bench.py`) takes it in two ngspice runs: a 20 us pseudo-transient with
the bypass closed, then Newton from all of those nodes with the bypass open.

Run the model at the three corners, its 100,000-draw Monte Carlo and its filter
sizing for the 1 kHz stretch limit, outside CI (a few minutes); the results go to
`doc/model_mc_results.rst` and `doc/model_stretch_results.rst`:

    make model-mc

Run the robustness benches (supply rejection, crosstalk, a shorted load, VDDD absent,
the bypass's kicks) on the extracted core at the three corners, outside CI (about 20
minutes on 8 cores); they write the tables and plot that the datasheet's robustness
section includes:

    make robustness

Draw the datasheet's table and plots from a finished sign-off run (`RUN` is its
`build/signoff/invela/spec` folder; the curves bench runs at each corner, about
3 minutes a corner):

    make datasheet RUN=... RUN_NAME="..."
    make -j3 datasheet-plots RUN=...

## Documents

- `doc/datasheet.rst`: the datasheet, with its generated table `doc/datasheet_table.rst`.
- `doc/design_review.rst`: the review findings and the test or run covering each.
- `doc/failures.rst`: each design failure met on the way, with its cause and fix.
- `doc/crossings.rst`: the crossing runs, with the generated `doc/crossings_results.rst`.
- `doc/robustness_results.rst`, `doc/psrr.png`: the datasheet's robustness tables and
  supply-rejection plot, written by `make robustness`.
- `doc/wake_tt.png`: the wake-up at tt on the extracted core; `make run` draws it again.
- `doc/noise.png`, `doc/wake_corners.png`, `doc/current_vs_temp_supply.png`,
  `doc/compliance.png`, `doc/mismatch.png`: the datasheet's plots.
- `doc/layout.png`: the drawn core; `make layout-png` draws it again.
