Invela datasheet
================

Invela is a low-noise constant-gm bias macro for SKY130. It gives you four cascoded
10 uA outputs, three sinks and one source, from a beta-multiplier core whose gm times
its resistor holds over process, supply and temperature. Each mirror gate line passes
through an RC filter of about 50 MOhm of res_xhigh_po and 15 pF of MIM, which takes the
core's and the reference diodes' noise off the outputs above a few hundred hertz. A
switch shorts each filter while the core wakes, so the lines settle in microseconds
instead of R_f C_f (about 0.75 ms). A SystemVerilog sequencer holds the bypass for a
count of clock cycles once the core reports that it runs, then opens it. The analog
core is drawn in Magic from the kit's generators and fits a Tiny Tapeout 1x2 tile,
160 by 225 um.

Every figure below names the run that made it and says whether it comes from the
extracted layout, a schematic, or the Python model in ``model/``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA, VSS
     - supply
     - 1.62 to 1.98 V
     - analog supply and ground
   * - VDDD
     - supply
     - 1.62 to 1.98 V
     - sequencer and logic-side supply, either side of VDDA
   * - pd
     - in
     - VDDD
     - high: power-down, outputs off, bypass closed
   * - clk
     - in
     - VDDD
     - sequencer clock, 1 MHz
   * - rst_n
     - in
     - VDDD
     - active-low sequencer reset
   * - isnk0, isnk1, isnk2
     - out
     - 0.4 V to VDDA
     - 10 uA sinks
   * - isrc
     - out
     - 0 to 1.2 V at the pad
     - 10 uA source, through the shuttle's pad path of 500 ohm and 5 pF
   * - ready
     - out
     - VDDD
     - high once the bypass has opened

The sequencer has one parameter, ``COUNT`` (9): the number of clock cycles that it
holds the bypass after its two-flop synchroniser has seen core_ok. A fall of core_ok
closes the bypass and restarts the count.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - VDDA
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - VDDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - Sink pin voltage
     - 0.4 V
     -
     - VDDA
   * - Source pin voltage at the pad
     - 0 V
     -
     - 1.2 V
   * - Sequencer clock
     -
     - 1 MHz
     -

The corners are tt (1.8 V, 27 C), ss_cold (ss transistors, high-resistance poly and
MIM, 1.62 V, -40 C, VDDD 1.98 V) and ff_hot (ff, low-resistance poly and MIM, 1.98 V,
105 C, VDDD 1.62 V). The crossings that the ranges also allow are in
``doc/crossings.rst``.

Electrical characteristics
--------------------------

Min and Max span the three corners and every condition a row runs at; Typ is the tt
corner (the median where a row runs at several conditions there). The source column
says what was simulated: *extracted* is the drawn invela_core as Magic extracts it
(capacitance only) with the kit's models, *schematic* a block's SPICE netlist alone,
*model* the Python model. Mismatch rows are the sigma of 30 fixed-seed samples at tt,
but core_ok_powerup, which spans its 120 samples at -40 C (40 at each corner).

.. include:: datasheet_table.rst

Output noise
------------

The model in ``model/`` predicts each output's noise from block simulations at the same
corner: the reference line's noise ahead of the filter (the core without its filters,
``.noise`` at vgn_ref and vgp_ref), R_f and C_f (the filter alone), and each output
stage's own noise and transconductance with its gate held by a noiseless copy of the
line:

.. math::

   S_{out}(f) = S_{stage}(f) + G_m^2 \, |H(f)|^2 \left(S_{line}(f) + 4kTR_f\right),
   \qquad H(f) = \frac{1}{1 + j 2\pi f R_f C_f}

It compares the result with the extracted macro's ``.noise`` at each output (the noise
bench's decks) and prints the worst output's error at 10 kHz as ``noise_err_pct``,
held to 20% by the row model_noise. The plot shows sink 0 and the source at the three
corners, the extracted macro in colour and the model dashed over it, from the model
bench's runs in the clean-clone CI run of commit 29e46af.

.. image:: noise.png

.. list-table:: Model against the extracted macro (clean-clone CI run of commit 29e46af)
   :header-rows: 1

   * - Corner
     - 10 kHz, model
     - 10 kHz, extracted
     - Error, worst output
     - 1 kHz, model
     - 1 kHz, extracted
     - rms 1 Hz to 1 MHz, model
     - rms, extracted
   * - tt
     - 3.31 pA/rtHz
     - 3.35 pA/rtHz
     - 1.2%
     - 15.8 pA/rtHz
     - 15.0 pA/rtHz
     - 2.71 nA
     - 2.77 nA
   * - ss_cold
     - 2.78
     - 2.83
     - 1.9%
     - 11.5
     - 11.0
     - 2.23
     - 2.28
   * - ff_hot
     - 4.11
     - 4.12
     - 2.3%
     - 23.2
     - 21.6
     - 3.37
     - 3.44

At 10 kHz the stage's own noise is most of the output's: 85% of the noisiest output's
power at tt, 90% at ss_cold and 76% at ff_hot, where R_f's share is 23% and the
reference line's 1%. Of sink 0's 2.71 nA rms at tt, 2.2 nA comes from 1 Hz to 1 kHz,
where the line's and R_f's noise pass the filter, and 1.6 nA from 1 kHz to 1 MHz,
mostly the stage's own (model). The model reads the 1 kHz figure 4 to 7% high. It
leaves out the filter's distributed poly capacitance and the line's source impedance,
the likeliest places for the two to part; that was not checked further.

ngspice drops the temperature coefficient of res_xhigh_po's body: the simulated R_f
moves by under 0.002% between 25 C and -40 C, and by -3.1% between 25 C and 105 C,
against the kit's -18%. The model applies the kit's own coefficient, from the kit's
primitive models, resistor models, section "2K Ohm/sq Poly Resistors": tc1 = -1.47e-3
- 5e-7 Rs per kelvin with Rs = 2000 ohm per square (-2.47e-3 per kelvin), tc2 = 2.7e-6
per kelvin squared, about 25 C. Its figures named ``_kit`` use it; the others use R_f as
ngspice simulates it, as the transistor rows do.

.. list-table:: R_f with the kit's coefficient (model, CI run of commit 29e46af)
   :header-rows: 1

   * - Corner
     - R_f simulated
     - R_f, kit's coefficient
     - R_f C_f, kit's coefficient
     - 10 kHz noise, kit's coefficient
     - 1 kHz noise, kit's coefficient
   * - tt
     - 50.0 MOhm
     - 49.7 MOhm
     - 749 us
     - 3.31 pA/rtHz
     - 15.9 pA/rtHz
   * - ss_cold
     - 57.5
     - 67.4
     - 1138
     - 2.76
     - 10.8
   * - ff_hot
     - 41.2
     - 34.8
     - 463
     - 4.20
     - 25.1

With the kit's coefficient the 10 kHz noise at ff_hot rises from 4.11 to 4.20 pA/rtHz,
still under 5; the noise rows, which ngspice judges, cannot see this.

Wake-up
-------

The wake bench releases pd at 5.05 us on a supply with 100 ns edges and a 0.1 V droop
from 6 to 16 us after the release, with the sequencer in the loop (Icarus through
d_cosim) and a 1 MHz clock. The wake-up time runs from the release until every output
stays within 1% of its settled value, and not before the bypass opens. The same
transient runs two more cases, each with its own macro and sequencer: the droop
starting 0.1 us after the release, and the supply at the droop's floor throughout
(rows wakeup_droop_release and wakeup_floor). The plot is the first case on the
extracted core in the clean-clone CI run of commit 29e46af
(``scripts/plot_wake_corners.py``).

.. image:: wake_corners.png

The model predicts the wake-up as the later of the bypass opening (the first clock
edge after core_ok, then the synchroniser and the count), the lines' settling through
the closed bypass, and the supply edges below. Each reference diode first slews its
C_f with its own current, then settles with C_f times its 1/gm plus the switch's
on-resistance (from the filter's own run); the P line starts once the N line has
slewed, because the P reference's feed hangs on vgn_ref. It takes core_ok's delay from
the blocks' start-up run, which drives the enable directly.

.. list-table:: Wake-up, model against the extracted macro (CI run of commit 29e46af)
   :header-rows: 1

   * - Corner
     - core_ok after release, model
     - Sinks within 1%, model
     - Source within 1%, model
     - Bypass opening, model
     - Bypass opening, extracted
     - Wake-up, model
     - Wake-up, extracted
   * - tt
     - 0.075 us
     - 2.00 us
     - 3.67 us
     - 10.21 us
     - 10.21 us
     - 10.21 us
     - 10.22 us
   * - ss_cold
     - 0.121 us
     - 2.88 us
     - 5.55 us
     - 10.21 us
     - 10.21 us
     - 10.21 us
     - 16.01 us
   * - ff_hot
     - 0.065 us
     - 1.42 us
     - 2.41 us
     - 10.21 us
     - 10.21 us
     - 10.21 us
     - 10.22 us

The lines settle well before the bypass opens: the count, not the filter, sets the
wake-up at tt and ff_hot. The plot above shows the extracted sinks inside the band
about 2 to 3 us after the release and the source later, as the model does.

The model meets the transistors at tt and ff_hot and misses once at ss_cold. The
bypass opening agrees at every corner: at ss_cold core_ok comes 84 ns before the first
clock edge in the blocks' run (the model prints this as ``edge_margin_ns``), which
leaves room for the level shifter, the enable buffers and the extracted wiring that
the run leaves out. The model also runs the blocks through the supply's return from the
droop, 16 us after the release, with the lines held as C_f holds them, and counts that
edge if an output leaves the 1% band there (``edge_peak_pct``). On the schematic blocks
the source's excursion at ss_cold is 0.94%, just inside the band; on the extracted
macro it is 1.14%, which sets the extracted figure of 16.01 us. The excursion comes
from the cascode bias lines, which follow the core through the edge; a filter on the
output cascodes' gates cured it but its res_xhigh_po bars stopped other benches, and
it was taken out again (see the design failures). The stretch row wakeup_fast (10 us)
stays open.

Output current
--------------

The curves bench sweeps each corner's temperature from -40 to 105 C, VDDA from 1.62 to
1.98 V, and each output's own pin voltage with the others on their loads, on the
extracted core with the bypass closed (``make datasheet-plots``, run on the circuit of
commit 29e46af). The output follows 1/(mu R^2) of the constant-gm core: about
+2200 ppm/K, while a supply step from 1.62 to 1.98 V moves it by 0.12 to 0.26%.

.. image:: current_vs_temp_supply.png

A sink holds its current down to 0.4 V and below; the source, behind the pad's
500 ohm, holds its current up to 1.2 V at the pad and beyond.

.. image:: compliance.png

Mismatch
--------

Each output's deviation from the mean of the four in the 30 fixed-seed samples of the
mismatch bench at tt, extracted core, clean-clone CI run of commit 29e46af
(``scripts/plot_mismatch.py``):

.. image:: mismatch.png

The model's Monte Carlo (``make model-mc``) draws 100,000 sets of outputs at each
corner from the covariance of the model bench's 30 fixed-seed mismatch samples of the
blocks, and spreads them over supply and temperature with the simulated slopes. The
mismatch samples run on the schematic blocks, where a multi-finger device carries one
mismatch draw; the mismatch rows run on the extracted core, whose fingers draw apart,
so the model's sigma is the higher of the two. A draw fails where an output lies beyond
three times the specification's 1.5% sigma from the mean of the four, or, at tt, beyond
5% from 10 uA.

.. include:: model_mc_results.rst

The table comes from ``make model-mc`` at commit 78d4ca4 (model bench on the schematic
blocks, then 100,000 draws a corner). No draw leaves an output more than 4.5% from the
mean of the four. The core's own mismatch moves all four outputs together by about
2.8% sigma at tt, so 13,279 of the 100,000 draws at tt (13%) put an output more than 5%
from 10 uA. The specification judges the typical output without mismatch
(output_typical, 1.0%), so no row fails; a user who needs 5% absolute accuracy per die
must trim or calibrate.

Toward the 1 kHz stretch limit
------------------------------

At 1 kHz most of the noise is R_f's own, across C_f, times the stage's
transconductance. ``make model-mc`` also asks the model what R_f, C_f or the
transconductance must become for 12 pA/rtHz at 1 kHz at each corner, and what area
the filters would then take:

.. include:: model_stretch_results.rst

R_f alone would have to grow 5.9 times at ff_hot, to about 240 MOhm there and 290
MOhm at tt, as the plan expected, and its poly no longer fits under the MIMs. Growing
R_f and C_f together by 1.86 times meets the limit at every corner, but the two filters
would take 27,700 um2 of MIM against 14,840 now, and the tile is 36,000 um2 in all.
Lowering the stages' transconductance to 0.48 of its value would meet it too (the
model scales the stages' own noise with it); that means more degeneration, whose drop
comes out of the outputs' headroom, and no circuit for it was tried. The stretch row
therefore stays open (``signoff/pending``).

Supply headroom and core_ok
---------------------------

core_ok tells the sequencer that the core runs with the headroom its reference paths
need. A 1/8 replica of the iref_n copy sets a replica gate line. A replica of the P
feed, a P diode and a margin resistor of 82 kOhm, sinks on that line through a device
twice the replica's size, and a comparator pulls up with twice the feed's current
against a sink of the feed's size on the same line. core_ok passes when the feed keeps
half of its full-headroom current and drops out under 0.45 of it. A fall of core_ok
closes the bypass and restarts the count, so a deep supply dip closes the bypass, and
on a slow ramp it stays closed until the replica has its headroom.

The thresholds bench (``benches/thresholds.sp``) sweeps VDDA from 1.62 V down to
1.05 V and back at 2.5 mV/us with pd released and the bypass closed, the sinks held at
0.4 V and the source's pad at 0.8 V, and reads where core_ok falls and rises and where
each reference line (vgn_ref, vgp_ref, ibias, vcpa) first leaves 0.5% of its value at
1.62 V. The rows core_ok_pass (at most 1.47 V) and core_ok_hysteresis (at least 40 mV)
in the table above come from it on the extracted core. Over the 16 crossings on the
schematic (``doc/crossings.rst``) the pass lies at 1.27 to 1.46 V, under the wake-up's
1.52 V droop floor, and the hysteresis at 51 to 67 mV.

These thresholds are those of nominal devices. The factor of 2 in the comparator leaves
room for its pairs' mismatch, about 4% sigma at -40 C, which moves each part's pass. The
power-up bench (``benches/powerup_ok.sp``) releases pd at VDDA = 1.25 V, holds the
bypass closed and the pins at their compliance edges (the sinks at 0.4 V, the source's
pad at 1.2 V behind the pad path), ramps VDDA to 1.62 V at 2.5 mV/us and reads where
core_ok first rises. Its row core_ok_powerup runs 40 fixed-seed mismatch samples at
each locked corner at -40 C on the extracted core, and a sample in which core_ok never
rises fails it. The table gives the spread of the pass; the runs at the corners' own
temperatures were made outside CI with ``signoff sim signoff/invela.toml powerup_ok
--corner tt --at temp=27`` (and ``--corner ff_hot --at temp=105``) at commit 78d4ca4.

.. list-table:: core_ok's pass on a slow power-up with mismatch (extracted core)
   :header-rows: 1

   * - Corner
     - Samples
     - Lowest, V
     - Mean, V
     - Highest, V
     - Sigma, mV
     - Run
   * - tt, -40 C
     - 40
     - 1.405
     - 1.441
     - 1.485
     - 18.0
     - CI run of commit 29e46af
   * - ss_cold, -40 C
     - 40
     - 1.407
     - 1.442
     - 1.486
     - 18.0
     - CI run of commit 29e46af
   * - ff_hot, -40 C
     - 40
     - 1.407
     - 1.443
     - 1.486
     - 17.9
     - CI run of commit 29e46af
   * - tt, 27 C
     - 40
     - 1.340
     - 1.374
     - 1.414
     - 16.8
     - ``signoff sim``, commit 78d4ca4
   * - ff_hot, 105 C
     - 40
     - 1.275
     - 1.308
     - 1.348
     - 16.4
     - ``signoff sim``, commit 78d4ca4

Every sample passes under the wake-up's 1.52 V droop floor. Note that the three cold
corners give nearly the same spread: at -40 C the pass hardly depends on the process,
and each seed's pass at ss_cold and ff_hot lies within 3 mV of its pass at tt.

Note that the dropout lies under the VDDA at which the P cascode bias vcpa leaves 0.5%
of its value (1.455 to 1.539 V over the crossings), by 121 to 258 mV. Between those two
supplies the bypass stays open while the source's cascode bias has moved by a few
millivolts. This is listed as unmet in ``signoff/pending``; the design failures give
the three attempts and why pfet_01v8 leaves no room for it.

Your loads must keep each sink's pin at 0.4 V or more and the source's pad 0.42 V or
more under VDDA (1.2 V at VDDA = 1.62 V), through any supply dip too. The compliance
figures are taken at those pins with VDDA at its row's value. A load that follows VDDA
down can take an output out of compliance, which core_ok does not see and the bypass
cannot repair.

Robustness
----------

Five benches look past the specification's rows: supply rejection, crosstalk between
the outputs, one load shorted, VDDD absent, and the kicks of the bypass transitions.
They set no limit. Where it helps, a figure is set against the 1% band of the wake-up
row; otherwise it is only measured. Every run simulates the extracted invela_core
(Magic extraction with capacitance, kit models) at the three locked corners. Each bench
needs all three: ss_cold has the least headroom (VDDA 1.62 V), the slowest core and
the bypass switch in weak inversion, ff_hot the largest transconductance and leakage,
and tt is the typical part. You run them with ``make robustness``, outside CI (the
configuration ``tests/cases/robustness.toml`` adds the benches to the macro's), three
ngspice runs at once; the run the tables name took 26 minutes while other runs shared
the 8 cores (18 minutes in an earlier run without them), the kick bench about 13
minutes a corner, the others 1 to 4. It writes the tables below,
``robustness_results.rst``, and the plot. The tables name the commit that was run.

.. list-table:: The robustness benches
   :header-rows: 1

   * - Bench
     - What runs
     - Figures
   * - Supply rejection (``scripts/psrr_bench.py``)
     - Two runs, as in the noise bench: the operating point with the bypass closed, then
       Newton from those nodes with the bypass open and ``.ac`` with 1 V on VDDA, 10 Hz
       to 10 MHz. Two macros run: one with each pin held by a fixed source to ground
       (the sinks at VDDA - 0.85 V, the source at 0.71 V, as in the noise bench), which
       gives the macro's own rejection, and one on the benches' loads, whose sink loads
       hang on VDDA, so that the sinks' pins follow the supply
     - each output's current change per volt of VDDA in nA/V (100 nA/V is 1%/V of
       10 uA); at 10 Hz with its sign (+: rises with VDDA)
   * - Crosstalk (``benches/crosstalk.sp``)
     - bypass open; sink 0's pin held by a source that steps from 0.5 to 1.5 V with
       10 ns edges and back 3 us later, inside the sinks' compliance at every corner;
       the other outputs on their loads
     - each other output's peak deviation and its deviation 50 ns and 1 us after each
       edge, against its mean over the 0.5 us before the edge
   * - One load shorted (``benches/short.sp``)
     - two macros, bypass open: sink 0's pin pulled to 0 V in one, the source's to
       VDDA in the other, each through a conductance that rises to 1 S in 10 ns. The
       bypass closes 3 us later so that the filtered lines settle.
     - the other outputs' peak and their change over the microsecond before the
       bypass closes ("bypass open"), both against their value before the short; their
       change once the lines have settled, against their value with the bypass closed
       before it first opened (opening it leaves a step of its own); and the macro's
       own VDDA current (the loads hang on the supply ahead of its sense)
   * - VDDD absent (``benches/vddd.sp``)
     - one macro runs with its bypass open and loses VDDD (100 ns fall); another gets
       VDDA from 0 V in 1 us with VDDD at 0 V. pd and byp sit at 0 V, as their drivers
       on VDDD leave them
     - over the record's last microsecond: each supply's current, core_ok at the
       VDDA side (and at its pin), byp at the filters, the outputs and the filtered
       lines' distance from their references
   * - Bypass transitions (``benches/kicks.sp``)
     - the sequencer in the loop (Icarus through d_cosim), pd released at 2 us; the
       bypass opens after the count, rst_n is held low for 3 us while running, which
       closes it at once, and the count reopens it
     - each output's peak against its mean over the microsecond before the
       transition, time outside the 1% band and last exit from it, the charge of its
       deviation up to 1.4 us (before the filter's trailing switch moves, 1.5 to 1.8 us
       after), and the step that the trailing switch leaves

.. include:: robustness_results.rst

The plot shows the held outputs' rejection from the same runs. Below the filter's
corner (R_f C_f, about 200 Hz at tt) the lines follow the reference; above it C_f holds
the N line to VSS and the P line to VDDA, and the change rises to a plateau. Above about
1 MHz it grows with frequency, the displacement current of the outputs' own capacitance.

.. image:: psrr.png

What the runs show:

- A step on one sink's pin reaches the others through the shared cascode bias and the
  filtered lines for a few tens of nanoseconds; what lasts is the small share that C_f
  holds on the lines.
- A sink shorted to 0 V leaves its unit device out of saturation, and its gate charge
  moves the shared filtered N line. With the bypass open C_f holds that step and R_f
  C_f returns it only over milliseconds, so the other sinks stay off by about 2% that
  long; core_ok stays high, so nothing closes the bypass. Once the lines settle the
  change is a few thousandths of a percent. A source held at VDDA stops its own current
  (the VDDA current falls by about its 10 uA) and leaves the sinks almost unchanged.
- Without VDDD, the level shifters' supply-absent clear holds pd and byp low on the
  VDDA side, so the core runs with its bypass open. Lost while running, VDDD takes
  nothing from the outputs; core_ok's pin is left undriven and drifts. At a power-up
  without VDDD the core starts, but the bypass never closes, so the lines charge only
  through R_f: the outputs stay off through the record and need several R_f C_f
  (milliseconds) to come up, which was not simulated.
- The bypass's opening and reopening kick the outputs alike and its closing with the
  opposite sign. The source's kick is the tallest, but swings both ways and carries
  little charge; the sinks' charge is mostly a slower part of a few hundred
  nanoseconds, common to the three sinks, as the trailing switch bleeds the N line. The step that the trailing switch leaves decays
  with R_f C_f. The wake-up row counts the opening's kick; a reset while running adds
  the closing's and the reopening's, each back inside the 1% band within tens of
  nanoseconds.

Layout
------

.. image:: layout.png

The floorplan is in the README. DRC (KLayout and Magic rules) and LVS (netgen) of the
drawn core are clean in the same sign-off run.
