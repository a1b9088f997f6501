Design review
=============

This is the project's table of the faults found when the plan was reviewed, before any
transistor was drawn, and of the cases from a second reading of the plan. For each you
get the failing case, its severity, what the design does about it and the test or run
that covers it. "signoff run" means ``signoff run signoff/invela.toml`` on the
schematic; the figures are from the clean-clone CI run of commit b03abbe.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - ngspice turns res_xhigh_po into a B source that is silent in ``.noise``, so R_f,
       the largest noise source, would not be counted.
     - ``set enable_noisy_r`` in the configuration's [spice] init.
     - ``tests/test_resistor_noise.py``: one 25 MOhm res_xhigh_po at 27 C reads
       644 nV/rtHz with the setting and far less without it.
   * - R2
     - high
     - The output stacks run out of headroom at the highest current (105 C, 1.62 V,
       low-resistance poly), and a sink's own diode load can pull its pin under 0.4 V.
     - Stacks sized for that point; each cascode gate from a replica stack that
       includes the degeneration resistor; the sink load keeps the pin at 0.4 V or
       more.
     - The dc bench at every corner prints vds minus vdsat of each output and cascode
       device at the compliance edge; output_compliance met (0.124% worst). The
       thinnest margin is the sink cascode's at ff, 105 C, 1.98 V: 1.6 mV.
       ``tests/test_crossing.py`` runs the ss crossing of case S2.
   * - R3
     - high
     - The noise budget took nominal R_f and C_f; at ff_hot R_f falls and Gm rises,
       so R_f alone gave 4 to 5 pA at 10 kHz.
     - R_f 50 MOhm nominal, C_f 15 pF; budget redone at ff_hot.
     - noise_10k row at every corner: 4.16 pA/rtHz worst (ff_hot) against 5, met.
       The 1 kHz stretch (22.4 against 12) is unmet, as the plan expected. The model
       bench splits the noisiest output's 10 kHz power into its stage's own, the
       line's and R_f's shares (share_stage_pct, share_line_pct, share_rf_pct), and
       ``make model-mc`` gives the R_f and C_f that the 1 kHz stretch would need.
   * - R4
     - high
     - The transmission-gate bypass had a dead band at ss, -40 C in the droop, which
       left about 4 mV on C_f at the opening.
     - A long nfet_01v8 switch (6/0.5 um) with its body tied to the line in an
       isolated p-well; the bridge's high level is the corner's supply.
     - The filter bench prints the switch's on-resistance at the line voltage and
       R_on C_f (project rows bypass_tau_n and bypass_tau_p, at most 1 us; 0.715 us
       at ss_cold). The wake row at ss_cold passes.
   * - R5
     - high
     - A clamp on a filtered node leaks at ff, 105 C and moves the source by about 12%
       with a slow drift.
     - Only vgn_ref and vgp_ref are clamped; C_f discharges through the closed bypass;
       the body-tied switch has no junction into the filtered node.
     - The wake row at ff_hot with its settled value from the same deck's held-closed
       copy, and the wake bench at ff, 105 C with high-resistance poly at both supply
       pairings in the crossing runs (10.22 us, settled value from the same deck).
   * - R6
     - high
     - After power-down the cascode gates sit at their off rails; a start-up that only
       pulls vbp leaves the core at zero current.
     - The kick drives vbp, vcp and vcn; the release senses current through both
       cascodes.
     - ``tests/test_zero_state.py`` (the core without its start-up rests under 1 nA
       from nodesets at the off rails); the wake row at every corner starts from a
       settled power-down.
   * - R7
     - high
     - At ss, -40 C the P reference diode left too little headroom for the N copy that
       sinks its current, so the source followed VDDA.
     - The P reference is a diode over its cascode with res_high_po degeneration, fed
       by a fourth N stack on vgn_ref.
     - supply_change met (0.39% worst). The supply bench also prints vds minus vdsat
       of that N stack at 1.52 V: at ss_cold (run ``signoff sim`` of the supply bench)
       the cascode sits 11 mV inside triode and the unit keeps 55 mV, and the source
       there is 0.31% below its value at 1.62 V. The droop thus moves the source by
       less than the 1% wake-up band; the cascode's missing margin stays a known weak
       point for the next sizing pass.
   * - R8
     - high
     - A fixed count after release opened the bypass before the lines settled, and
       before the core started on a slow ramp.
     - The count of 9 clocks starts only when core_ok has passed a two-flop
       synchroniser and restarts when it falls; the start-up bench holds rst_n low
       until the ramp ends.
     - The wake row at ss_cold with the droop in the bypass window; the startup rows
       at -40 C at every corner; the logic bench case that drops core_ok mid-count
       (``tests/test_wake_sequencer.py`` and the logic_bench row).
   * - R9
     - medium
     - A settling script that took its final value from the last sample reported
       early settling while an output was still several percent off.
     - The settled value comes from the same deck with the bypass held closed; the
       script fails when the last sample is more than 1% from it.
     - ``tests/test_wake_settle.py``: a waveform within 1% of its own last sample but
       3% from the settled value is judged not settled.
   * - R10
     - medium
     - The mismatch budget left out the degeneration resistors.
     - Each degeneration resistor is 2.2 by 51 um of res_high_po (112 um2).
     - The four mismatch rows, 30 samples: sigma 0.262% to 0.426%, all met.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Case
     - Outcome
     - Covered by
   * - S1
     - The inside of R_f has not settled when the bypass opens, and its substrate
       charge then shifts the filtered line; a lumped R_f hides it.
     - Held. R_f is sixteen segments, each with its own substrate terminal, and three
       switches at the quarter taps short it to the line while the bypass is closed.
     - The wake row at every corner (16.05 us worst, ss_cold); project rows
       opening_step_n and opening_step_p (at most 0.3 mV; 0.088 mV worst).
   * - S2
     - Slow transistors with low-resistance poly at 105 C and 1.62 V draw more current
       than ff_hot, and the output stacks would drop out of saturation there.
     - The higher current held (14.1 uA against 13.8 uA at ff_hot); the dropout did
       not: in the run of ``tests/test_crossing.py`` the worst output changes by
       0.127% at the compliance edge (105 C, 1.98 V). The run also found the
       source's unit 8.5 mV inside triode at the same poly, -40 C and 1.62 V; a
       larger Vds allowance in the P cascode bias left every device at that
       crossing with 4.7 mV or more.
     - ``tests/test_crossing.py`` runs the dc bench at that crossing and checks
       compliance and every margin. It is a test, not a row, because a row would run
       every locked row at a fourth corner.
   * - S3
     - filter_p's R_f over grounded substrate couples vgp to ground, so a supply
       recovery after the bypass opens shifts the source.
     - Held for the plan. filter_p's substrate terminal is VDDA: its R_f is drawn over
       an n-well on VDDA. The wake bench's droop runs from 11 to 21.1 us, so the
       bypass opens inside it, and the trace runs 34 us past the recovery.
     - The wake row at every corner. The drawn R_f sits in an n-well on VDDA, which
       LVS of the drawn core checks through the resistor's body terminal; the planted
       layout fault that draws it without the n-well fails LVS.

Third review
------------

The landed first circuit was reviewed from its netlists and waveforms, with runs of its
own benches outside the three locked corners, at mode changes and with the second
supply. Each finding below has a run that fails on the first circuit and passes on
this one. The figures are from the schematic (``signoff sim`` of the bench named) unless
the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - Power-down at ff, 105 C with VDDA at 1.98 V and pd from VDDD at 1.62 V: VDDA
       drew 4.68 uA through the VDDA-side enable inverter that took pd.
     - pd and byp cross into VDDA, and core_ok into VDDD, through cross-coupled level
       shifters with 0.5 um inputs and a clamp that holds the output low while the input
       supply is absent. Every bench drives VDDD and the digital inputs from the
       corner's ``vddd``.
     - pd_current at ff_hot with pd at ``vddd``: 11.1 nA against 200. The pd bench at
       both pairings of the swapped corners in ``tests/cases/supply_pairings.toml``:
       0.5 to 8.8 nA.
   * - T2
     - high
     - A VDDA dip while running left core_ok high, so the bypass stayed open and the
       outputs returned through R_f C_f: 1.7 to 2.1% off 50 us after the supply came
       back, at tt, ss_cold and ff_hot.
     - core_ok is the kick's release AND a headroom detector: a 1/8 replica of the
       iref_n copy and of the P feed, with a margin resistor, compared with a core copy
       with hysteresis. It passes at VDDA 1.50 to 1.53 V and drops out at 1.37 to
       1.41 V, clear of the wake bench's 1.52 V droop floor.
     - The dip bench (VDDA to 1.0 V for 10 us) and the project row dip_recovery, at most
       20 us at every corner: at least 49.95 us on the first circuit, 10.2 to 11.2 us
       on the schematic now. On the first extracted core the ss_cold case failed
       (core_ok stayed high in the dip); a weak pull-up on the detector's output now
       lets core_ok fall, and the extracted core recovers in 10.2 to 11.25 us.
   * - T4
     - high
     - VDDD up and rst_n high while VDDA ramps over 1 ms: core_ok rose near 0.9 V and
       the bypass opened eleven clocks later, with the outputs 100% off 20 us after the
       ramp.
     - The same core_ok, and the down level shifter's clamp.
     - The startup bench now ramps VDDA with VDDD up and rst_n high from the start (it
       replaces the case with rst_n held low). Row startup: 0.18 to 0.69% against 1%;
       core_ok rises at VDDA 1.52 to 1.56 V.
   * - T3
     - high
     - At ss, -40 C, 1.62 V with low-resistance poly the source gave 7.0 pA/rtHz at
       10 kHz with its unit 4.7 mV from triode; the sink cascode kept 1.6 mV at
       ff_hot, 1.98 V, and the source cascode fell 0.8 mV into triode at ff, 105 C,
       1.62 V with high-resistance poly.
     - The noise came from the undegenerated nfet that fed the P cascode bias, through
       the source's thin margin. Both cascode biases are now replicas of a degenerated
       unit over a resistor of 2.7 R at the degeneration's width, at full current, so the
       allowance tracks the
       units' IR drop; the core's vcp diode is narrower. Every output-stack and
       cascode-bias device keeps 22.4 mV or more.
     - The dc bench prints each margin (``min_margin_mv``) and the noise bench each
       output: over the three locked corners and 16 crossings, 95 dc points and 19 noise
       runs, noise_10k 4.18 pA/rtHz worst (ss, 105 C, low-resistance poly) and the source
       2.46 pA at the failing case. ``tests/test_crossing.py`` checks compliance and 20 mV
       at six crossings.
   * - T5
     - medium
     - The degeneration (2.2 by 51 um), RCORE (1 um) and the replicas (0.5 um) had
       widths that the kit's generators do not draw.
     - Every poly resistor is at a drawable width with that width's own model, and the
       schematic writes it as its drawn bars, each shortened for its contact heads:
       degeneration two bars of 1.41 by 15.6 um (7.74 kOhm, 44 um2, narrowed from
       2.85 um so the core fits the tile), RCORE four of 2.85 by 9.23 um, the bias
       replicas six bars at 1.41 um, R_f and the trailing delay 0.35 um. The headroom
       detector's margin resistor is 0.35 um, because it tracks no drawn resistor and
       would be 2.8 mm long at 2.85 um.
     - LVS of the drawn core (``signoff/invela_core.toml``): match. Mismatch, 30
       samples at tt on the extracted core: sigma 0.35 to 0.46%. Noise on the
       extracted core at tt, ss_cold and ff_hot: in the sign-off run the README
       names.

Fourth review
-------------

The macro that signed off on its extracted core was reviewed from its netlists,
layout, waveforms and datasheet, with runs that no row made: supply phases and levels
around the wake-up's droop, mode changes, pin faults, supply rejection and mismatch
(U1 to U6).
The plan's section on core_ok's pass threshold and the tile was reviewed in turn (V1 to
V4; V2 and V3 concern the tile, which is not drawn yet). "Sign-off run" means the
clean-clone CI run that the README names, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - high
     - core_ok passed as VDDA rose through 1.52 to 1.54 V (up to 1.61 V at sf, -40 C),
       the wake-up's droop floor. With VDDA held at the floor the bypass never opened
       at ss_cold; with the droop starting 0.1 us after the release ss_cold woke in
       20.25 us.
     - The comparator's sink is the size of the replica feed, on the same gate, so the
       ratio tracks over the corners, and the margin resistor is 82 kOhm. The pass
       lies at 1.27 to 1.46 V over the locked corners and the 16 crossings, with 51 to
       67 mV of hysteresis.
     - The wake bench runs two more cases in its one transient, with project rows of
       at most 20 us: wakeup_droop_release and wakeup_floor. On the landed design at
       ss_cold (extracted): 20.25 us, and no opening. Now: 11.25 and 11.23 us at
       ss_cold, 10.22 to 10.25 us at tt and ff_hot. The thresholds bench and its
       project rows core_ok_pass (at most 1.47 V) and core_ok_hysteresis (at least
       40 mV) at the locked corners; ``make crossings`` at the 16 crossings.
   * - U2
     - low
     - Each bypass transition kicks the outputs (the source about 6% for under 50 ns,
       the sinks about 1.5%), which the datasheet did not state.
     - Measured and stated: peak, time outside 1% and charge, for the opening, the
       closing by a reset while running and the reopening.
     - The kick bench in the datasheet's robustness section (``make robustness``,
       extracted core, three corners).
   * - U3
     - medium
     - The datasheet gave no supply rejection, crosstalk, shorted output, missing VDDD
       or reset while running.
     - A robustness section with a bench for each, on the extracted core at the three
       locked corners. It found two behaviours that the datasheet now states: a sink
       shorted to 0 V moves the other sinks about 2% for milliseconds with the bypass
       open, and a power-up without VDDD leaves the bypass open, so the lines charge
       through R_f.
     - ``make robustness``; each measurement script has its own tests.
   * - U4
     - low
     - The plan's mismatch budget said 100 um2 of body for each degeneration resistor;
       the drawn ones have 44 um2.
     - The plan now says 44 um2; no change to the circuit.
     - The mismatch rows on the extracted core, 30 samples at tt, in the sign-off run.
   * - U5
     - low
     - Three readers of ngspice's wrdata tables and three detectors of its error lines
       stood side by side, and the model reached the noise bench through sys.path.
     - One package, ``simulation/``: the strict table reader, the error check, deck and
       run helpers and the macro's noise measurement, imported by the settling, plot,
       crossing, robustness and noise scripts and by the model.
     - ``tests/test_simulation.py`` and the earlier tests of each reader, which now run
       against the shared one with their assertions unchanged.
   * - U6
     - high
     - core_ok never rose on a slow power-up in 3 of 80 mismatch samples at -40 C.
     - Comparator pull-up twice the feed's current; feed and sink 7.5/2 um.
     - core_ok_powerup: 40 samples per locked corner, -40 C.
   * - V1
     - high
     - With a pass at or under 1.47 V the dropout may fall under the VDDA at which the
       reference paths lose their headroom, so a long sag could leave the bypass open
       with a line off.
     - The dropout is defined on vgn_ref, vgp_ref, ibias and vcpa, each within 0.5% of
       its value at 1.62 V with the pins held inside compliance. Not met: vcpa, 1.40 V
       under VDDA at sf, -40 C, leaves first at 1.455 to 1.539 V, and the dropout lies
       121 to 258 mV under it. Three attempts are in the design failures; the item
       stays open in ``signoff/pending``. The datasheet states the pin voltages that a
       load must keep.
     - The thresholds bench at the 16 crossings (``doc/crossings.rst``); the start-up
       rows rerun in the sign-off run; dip_recovery.
   * - V4
     - medium
     - CI grew past the plan's 30 minutes, and the new wake cases would add more.
     - The new cases share the wake bench's transient and the wake case's settled
       reference (five macros in one run); the README has a table of each bench's CI
       time.
     - The clean-clone CI run and its time in the README: 3211 s, over the 45 minutes
       planned, so the CI time stays open in ``signoff/pending``. The start-up
       bench's 1 ms ramps set it (about 35 minutes a corner, starting about 14 minutes
       in).
