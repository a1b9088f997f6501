Design failures
===============

Each failure met while building the circuit, with its cause and the fix. Figures are
from schematic simulations on this machine unless a note says that they come from the
extracted layout.

Core
----

**Core in moderate inversion drifted with the corner.**
The first core ran its NMOS pair near moderate inversion, where gm times R moves between
ln(K) and 1 with the corner, and its cascoded branches ran out of headroom at ss, -40 C
in the droop. *Fix:* MN1 is 50/1 and MN2 four such units, in weak inversion, so that gm
times R stays near ln(K); wide PMOS keep vbp above 0.3 V at ss, -40 C, 1.52 V. The gm
deviation is now 1.1% at tt and 1.6% at ff_hot.

**Operating point did not converge.**
A plain ``op`` of the cascoded weak-inversion core misses Newton in the signoff's
ngspice mode, and the gmin stepping that follows drives the res_xhigh_po B sources out
of range for sqrt, which voids the run. *Fix:* DC-type benches start from the
power-down operating point and step into the on state by transient; the noise bench
takes its operating point by pseudo-transient (``optran``, 1 us steps up to 20 ms).

Start-up
--------

**Start-up held its kick on.**
The first start-up's pull-up on the sense node was too strong against its sense copy at
a slow corner, so the kick stayed on with the core conducting. *Fix:* the sense copies
MN1 through a device on vcn, so it sees only current that passes both core cascodes;
the pull-up is six 0.42/8 PMOS in series, weaker than the sense by 5x or more at every
corner. The kick drives vbp, vcp and vcn, never vbn.

**A 20 um long device failed the model's check.**
An nfet of L = 20 um for a weak pull-down fails BSIM's parameter check at ss, -40 C.
*Fix:* no MOS in the design is longer than 12 um.

**``mult=`` did not multiply.**
``mult=`` on a kit device left one device's current in the simulation. *Fix:* every unit
is a separate instance, which also gives each its own mismatch draw.

Mirror array
------------

**P cascode bias left the source in triode at ss, -40 C.**
The first P cascode bias, a plain PMOS diode, sat too low for the source's unit at
1.52 V. *Fix:* a replica diode under a resistor of four unit resistances plus a Vds
allowance, fed by an N copy without degeneration.

**Source mismatch above budget.**
The P reference was fed from its own core copy, whose error did not cancel in the
deviation from the mean of the four outputs: sigma 1.97%. *Fix:* a fourth N stack on
vgn_ref feeds the P reference, so the source shares the sinks' reference: sigma 0.42%.

**The array latched off.**
Taking the N cascode bias from the P feed's node made a loop with no current in it that
held. *Fix:* the N cascode bias comes from the core's quarter copy into its own replica
diode.

**Source unit in triode at the slow, low-resistance crossing.**
With ss transistors, low-resistance poly, -40 C and 1.62 V, the source's unit device sat
8.5 mV inside triode at the 1.2 V compliance edge, while its cascode had 193 mV to
spare: the Vds allowance of the P cascode bias was too small there. *Fix:* its
resistor went from 125 to 135 um long. The unit now keeps 4.7 mV at that point and the
source cascode 12 mV at ff, 105 C, 1.62 V, its tightest (tests/test_crossing.py and
``signoff sim`` of the dc bench at ff_hot).

**Source noise and headroom at the slow, low-resistance crossing.**
At ss, -40 C, 1.62 V with low-resistance poly the source gave 7.02 pA/rtHz at 10 kHz
against 5. Its largest share, 4.80 pA and nearly all flicker, came from the
undegenerated 2/2 nfet that fed the P cascode bias: the source unit kept only 4.7 mV of
vds minus vdsat, so the cascode's gate noise reached the output. *Fix:* the P cascode
bias is a 60/1 replica diode under a 2.85 um res_high_po of 2.7 R, fed by a degenerated
30/2 unit copy on vgn_ref. The source gives 2.46 pA there and its unit keeps 22.4 mV.

**Sink cascode at ff, 105 C.**
The sink cascode kept 1.6 mV at ff, 105 C, 1.98 V. The unit's and the cascode's vdsat
each grow by about 45 mV from -40 to 105 C, while the quarter-current replica over a
0.5 um resistor held the allowance nearly flat. *Fix:* a full-current 30/2 replica over
a 2.85 um res_high_po of 2.7 R (183 um), which tracks the units' IR drop over the poly
corners. The sink cascode keeps 23.2 mV or more everywhere. A longer replica lowered
the sink noise at ff_hot (4.30 pA at 166 um, 4.15 pA at 186 um) but took the cascode
under 20 mV at 186 um, so 183 um was kept.

**Core PMOS copies at fs, -40 C.**
The core's PMOS copies kept 5.9 mV at fs, -40 C, 1.62 V. *Fix:* the vcp diode went from
1.5/1 to 0.75/1; they keep 41.8 mV or more.

Sequencer and benches
---------------------

**d_cosim ran once.**
Icarus runs once an ngspice session, so a bench cannot take an ``op`` and then a
transient with the sequencer in it. *Fix:* the wake bench takes its settled values
from a second macro in the same deck whose bypass is held closed.

**ngspice lowercases d_cosim's sim_args.**
A checkout path with capitals could not be loaded. *Fix:* CI links the lowercase
spelling of the checkout to it.

**The source glitched at supply recovery.**
With the droop recovering inside the window, the source current at ss_cold stepped
when the supply returned, which sets the 16 us wake-up there. *Fix:* none needed
against the limit; the bench keeps the recovery after the bypass opening so the step
is judged. Attempts to mend the step follow in the next note.

**A 0.1 V supply edge took the outputs out of their 1% band.**
On the extracted core at ss_cold the source leaves the band at the supply's return from
the droop, 16.01 us after the release (+1.14% at the edge), and with the bypass open a
falling edge takes the sinks to -1.13% and the source to -1.42% (a bench of the macro
with the bypass open and both edges). Probes showed the path: during the 100 ns edge
the core's P copies lag VDDA, the N cascode bias ibias moves by -12 mV (through xp5 and
the overlap of the cascodes above it) and the P cascode bias vcpa lags VDDA by 17 mV
(vgn_ref's -5 mV, amplified about 2.5 times by its feed), for about 150 ns; the filtered
gate lines move by 0.15 mV or less. The outputs' own capacitance adds an immediate
0.4 to 0.5%. Attempts, all toward the stretch row wakeup_fast:

1. 5 pF on ibias mended the sinks but delayed core_ok by 0.27 us at tt, past the
   first clock edge, a cycle more of wake-up (schematic). Rejected.
2. Feeding the P bias's N device from the filtered vgn coupled VDDA into that line,
   with a lasting -0.2% on the sinks after each edge (schematic, ss_cold). Rejected.
3. The output cascodes alone took their gates through 300 kOhm of res_xhigh_po (four
   10 um bars) into 2 pF of MOS capacitance, to VSS for the sinks and to VDDA for the
   source, the other loads of both bias lines staying on the unfiltered lines. Drawn
   beside the array in 850 um2 that was empty (commit 25beef7, DRC and LVS clean), it
   kept every output within 1% through both edges at all three corners on the
   schematic; on the extracted core the wake-up at ss_cold fell from 16.01 to 11.22 us,
   set by the bypass opening, and noise at 10 kHz rose by 0.01 pA/rtHz. But the new
   res_xhigh_po bars sit in the array, which every bench simulates, and benches that
   take a Newton operating point stopped on them: the margins bench at ff_cold_lo,
   -40 C, 1.98 V (unit test of the crossings) and the model's block runs at ss_cold,
   each with "out of range for sqrt" in gmin stepping. *Reverted* (commit 7980dcc).
   *Next:* a filter resistor that is not res_xhigh_po (res_high_po at about 350 um of
   0.35 um bars, or a long-channel MOS resistor), or those benches' operating points
   taken by pseudo-transient as the others are.

**A via on the same net passed the layout script's clash check.**
The first drawing of the split cascode gate bars of attempt 3 above failed DRC (met1 spacing under
0.14 um, 2 KLayout and 6 Magic errors in xbnd): a new ibias via sat 0.105 um from the
bias device's own strip-to-gate tie. Both shapes are ibias, and the script's clash
check compares only different nets. *Fix:* the via sits at the middle of the gate pad.

**The datasheet's sweeps read low at their first points.**
Newton misses every dc point of the extracted core, even in 1 mV steps, so each point
of the curves bench falls back to a 20 us pseudo-transient from the one before. With
trapezoidal integration the points came out 0.02 to 0.05% low, depending on the sweep's
history, and a sweep's first point 0.8% low (8.530 against 8.597 uA at -40 C, tt):
trapezoidal steps do not damp the stiff nodes within the 20 us. *Fix:* gear
integration with 0.4 us steps; every point then agrees within 1 ppm with a 300 us
transient from power-down (10.10041 uA at tt), and the supply change matches the
supply bench's at all three corners.

Filter
------

**Minimum-length switch was too resistive.**
At L = 0.15 um the switch threshold rose so far at ss, -40 C in the droop that a
square was over ten times more resistive. *Fix:* L = 0.5 um, W = 6 um; R_on C_f is
0.72 us there.

**Opening step on the N line.**
At ss, -40 C the main switch is in weak inversion when it opens, and its channel
charge landed on C_f. *Fix:* a half-size dummy on out, one inverter behind, and a
trailing switch that opens 1.5 us later and bleeds the rest back to the line; the step
is under 0.1 mV at every corner.

**Inside of R_f unsettled at the opening.**
A lumped R_f hides the substrate charge held in the middle of a 6.8 mm poly line.
*Fix:* R_f is sixteen segments, each with its own substrate terminal, and three
switches at the quarter taps short it to the line while the bypass is closed.

**Driver leakage at ff, 105 C.**
Minimum-length PMOS in the bypass drivers leaked 75 nA each in power-down. *Fix:* L =
0.5 um throughout the drivers.

**Well diodes broke KCL.**
The kit's pw2dn and ps2dn diodes carry a series resistance of 900e-12 ohm over their
area, which broke KCL by microamps. *Fix:* only their capacitance is kept, as an
estimate.

**res_xhigh_po out of range at ff, 105 C.**
With enable_noisy_r the first Newton pass drove the resistor's B sources out of range
for sqrt. *Fix:* the filter bench uses ``noopiter``, gmin stepping from the start. The start-up
bench met the same error at -40 C from its all-zero start and uses it too.

Supplies and core_ok
--------------------

**Power-down current through the enable inverter.**
With pd driven from VDDD at 1.62 V and VDDA at 1.98 V (ff, 105 C), the VDDA-side
enable inverter's minimum-length pfet (1/0.15 um) was 0.36 V short of off and drew
4.68 uA against the 200 nA limit (``signoff sim`` of the pd bench at ff_hot).
*Fix:* pd, byp and core_ok cross between the supplies through cross-coupled level
shifters with L = 0.5 um inputs, and the enable buffers are 0.5 um long: 11.1 nA.

**core_ok stayed high through a supply dip.**
core_ok was the kick's release alone, which a starved core still passes. In a dip of
VDDA to 1.0 V for 10 us the bypass stayed open and the outputs were still 1.7 to 2.1%
off 50 us after the supply returned, at tt, ss_cold and ff_hot (dip bench).
*Fix:* core_ok is also gated by a headroom detector, a 1/8 replica of the iref_n copy
and of the P feed with a margin resistor, whose current is compared with a core copy
with hysteresis. It passes as VDDA rises through 1.50 to 1.53 V and drops out falling
through 1.37 to 1.41 V. The dip bench now recovers in 10.2 to 11.2 us.

**core_ok rose during a slow ramp with the logic already up.**
With VDDD up and rst_n high from the start, core_ok rose near VDDA = 0.93 V and the
bypass opened long before the reference paths could work: outputs 100% off 20 us after
a 1 ms ramp (startup bench). *Fix:* the headroom detector above, and a clamp in the
down level shifter that holds its output low while its input supply is absent. core_ok
now rises at VDDA 1.52 to 1.56 V and the error is 0.18 to 0.69%.

**Detector too soft, first two tries.**
A 200 um margin resistor at 0.69 um (about 48 mV) did not drop out at tt, where the core
still conducts 25% of its current at 1.0 V. A 470 um resistor at 0.35 um with a 0.5x
hysteresis step dropped out at 1.46 V but never passed again at 1.62 V at ss_cold,
because the resistor's drop shrinks with the replica current. *Fix:* 330 um and a 0.14x
hysteresis step.

**core_ok passed at the wake-up's droop floor.**
The detector above passed as VDDA rose through 1.52 to 1.54 V at the locked corners and
up to 1.61 V at sf, -40 C (thresholds bench, schematic), which is the 1.52 V floor of the
wake-up's droop. With the supply held at the floor the bypass never opened at ss_cold,
and with the droop starting 0.1 us after the release ss_cold woke in 20.25 us (wake
bench, extracted core). Two causes added up: the 329 kOhm margin resistor, and a
comparator reference, a core copy on vbn, whose ratio to the replica moved by tens of
percent over the corners. *Fix:* the comparator's reference is a replica feed of the
same size on vgr, so the ratio is one wherever the headroom is full; the margin
resistor is 146 kOhm (16 bars of 8.23 um) and the hysteresis pull-up 0.42 um wide. The
pass now lies at 1.27 to 1.46 V over the locked corners and the crossings, with 60 to
103 mV of hysteresis. A reference sink with its own cascode tracked about 10 mV better at
-40 C, but its two 2 um devices would lengthen the start-up's NMOS row by about 5 um
(from the devices' drawn lengths), where the tile leaves 1.2 um.

**core_ok's dropout lies under the reference lines' headroom (three attempts).**
The dropout should lie above the VDDA at which the first of vgn_ref, vgp_ref, ibias and
vcpa leaves 0.5% of its value at 1.62 V, with 40 mV or more under a pass at or under
1.47 V, at every crossing. The P cascode bias vcpa leaves first everywhere, at 1.455 to
1.539 V, and vgp_ref at 1.285 to 1.431 V (thresholds bench, schematic).

- First attempt, the retuned detector above: its dropout lies 148 to 262 mV under the
  first line's exit. The landed detector's lay 50 to 145 mV under it, with its pass
  above the floor.
- Second attempt, the source cascode, the P reference cascode and the vcpa replica diode
  each in an n-well tied to its own source (schematic only): vcpa rose 43 mV towards
  VDDA and its exit at sf, -40 C fell from 1.539 to 1.498 V, still above 1.43 V. Not
  drawn.
- Third attempt, the P feed without its cascode (gate on VDDA, schematic only):
  vgp_ref's exit at sf, -40 C fell only from 1.431 to 1.425 V, and the P line moved
  0.07% already at 1.52 V, because the feed's drain follows VDDA. Reverted.

At sf, -40 C vcpa sits 1.40 V under VDDA (a pfet_01v8 threshold near 1.2 V plus 2.7 I R),
so below VDDA = 1.43 V its node is within 30 mV of VSS, where no sink keeps its current
within the 2.7% that 0.5% of the line allows. With a pass at or under 1.47 V and 40 mV of
hysteresis the dropout is at or under 1.43 V, so the window needs P devices of lower
threshold than the specification's pfet_01v8. It stays listed in ``signoff/pending``
with its best figure.

**core_ok never rose on a slow power-up in some mismatch samples.**
With the kit's mismatch on the extracted core, core_ok never rose as VDDA climbed from
1.25 to 1.62 V at 2.5 mV/us in 3 of 80 fixed-seed samples at -40 C (ss_cold samples 7
and 29, tt sample 29; powerup_ok bench, ``signoff sim`` on the extracted core), so the
bypass never opened and the outputs stayed unfiltered. The other samples passed at up
to 1.595 V. The comparator pulled hd up with 1.25 times the replica feed's current
against a sink of the feed's size. Its devices ran near weak inversion at about
1.25 uA, where the two pairs mismatch by about 5% in current at -40 C, and the
uncascoded sink's higher drain voltage cost about 12% more: with hd held at VDDA/2 and
VDDA at 1.62 V, the ratio of pull-up to sink was 1.09 on average at ss, -40 C with a
sigma of 0.061 and a lowest of 1.003 over 40 samples (schematic). No bench had run the
detector with mismatch, and the mismatch bench's pd release trips core_ok in the
start-up transient, where its hysteresis holds it. *Fix:* the pull-up is twice the
feed's current (xhpd 4.7 um, xhcu 9.4 um), the feed and the sink are 7.5/2 um at about
2.5 uA, the margin resistor is 82 kOhm (10 bars of 7.31 um) and the hysteresis pull-up
1.1 um wide. The same ratio is now 1.52 on average with a sigma of 0.062 and a lowest
of 1.42 (schematic), and all 80 samples of the power-up bench at tt and ss_cold, -40 C
pass at 1.405 to 1.486 V with a sigma of 18 mV (extracted). The powerup_ok bench and
its row core_ok_powerup keep the case in CI, at -40 C at every locked corner.

**Longer pseudo-transient steps voided the noise bench.**
To shorten the noise bench's operating point, steps of 3 and 5 us were tried; the
res_xhigh_po model's square root went out of range at ss, -40 C with low-resistance
poly, and signoff voided the run. Holding the bypass closed with a time-dependent
source did not help, because the pseudo-transient evaluates sources at t = 0. *Fix:*
2 us steps up to 10 ms, which ran at every locked and crossing corner and give the
same figures as 1 us up to 20 ms within 0.03%, in about a quarter of the time.

**res_xhigh_po out of range in the wake and dip benches.**
With the filter resistors on their fixed-width model, the first Newton pass of the wake
bench's operating point drove the B sources out of range for sqrt at ss_cold and
ff_hot, as the start-up and filter benches had met before. ``noopiter`` cured the
locked corners, but the crossing runs met the same error during gmin stepping at the
four cold crossings with VDDA at 1.98 V (ss with low-resistance poly, ff, sf and fs),
and signoff voids a run on any ngspice error. *Fix:* both benches take their operating
point in power-down by pseudo-transient (``optran``) like the dc-type benches. The
sequencer's co-simulation still starts with the transient, and the figures at tt,
ss_cold and ff_hot are unchanged (wake-up 10.22, 16.01 and 10.22 us).

Layout
------

**The drawn core does not fit the tile (first attempt).**
The drawn core is 296.4 by 225 um against the 160 by 225 um tile: the mirror array and
the start-up sit in an extension right of filter_p. Outside the two MIM and R_f stacks
the tile leaves about 18,300 um2, and the device boxes there add up to about
10,400 um2, of which about 4,900 um2 are resistors after the drawable widths and the
full-current bias replicas. That needs 57% of the space covered by devices, where the
generator-placed blocks reach 11% (filter switch bands) to 49% (bmr_core). *Next:* the
non-matching resistors (bias replicas, RCORE, the detector's margin resistor) in the
free strips under the MIMs, a denser array, compact filter bands, and less resistor
area in the circuit.

**The drawn core does not fit the tile (second attempt, layout only).**
The bias replicas and the detector's margin resistor were placed in the free strips
under the MIM stacks (xbnrr over the substrate under filter_n, xbprr in filter_p's
n-well on VDDA, the margin resistor beside filter_n's delay resistor), and the core
passed DRC there. It gained almost nothing while the array stayed outside, so the move
was not kept. The count that decides it: with those resistors under the MIMs, about
5,450 um2 of device boxes remain to place (degeneration banks 2,700, array transistors
2,240, start-up 510); at bmr_core's 49% coverage, the densest block drawn, they need
about 11,100 um2, and the tile offers about 10,500 um2 before the wiring between the
pieces (about 1,500 um2 today). The gap is 2,000 to 3,000 um2. *Next:* the degeneration
resistors as res_high_po_1p41 at half the length (banks from about 2,700 to 950 um2),
which takes each resistor's body from 190 to 47 um2 and its matching from about 0.3 to
0.6%, with the replicas at the same width. Row core_width stays open at 296.4 um; the
height is 225 um.

**The drawn core fits the tile (third attempt).**
The degeneration resistors and both bias replicas moved to res_high_po_1p41 at the same
resistance (two bars of 15.6 um each; the replicas six bars of 13.98 and 14.06 um),
which takes each resistor's body from 190 to 44 um2; the outputs' mismatch at tt on the
extracted core is now 0.46% at worst (sigma of 30 samples, against 1.5%). Every filter
device lies under its own MIMs (R_f drawn as 56 bars of 121.115 um, the delay resistor
as six bars of 90.4 um, the switches in their isolated p-well beside R_f), the array
stacks each cascode on its unit with no channel between the rows, the start-up's
channels run over its rows, and the level shifters sit under the core. The top level
joins the two bands through a channel of met3 tracks and runs the core's shared nets,
the level shifters' signals and the four logic ports on met4 lines between the
stripes. The drawn core is 160 by 225 um, and DRC and LVS pass.

**Guard rings of unequal neighbours.**
Overlapping the guard rings of neighbouring devices of unequal height put their
contact rows out of line (about 100 licon.2 errors), and rings of equal height left
their top met1 0.05 um apart (met1.2). *Fix:* unequal neighbours overlap less, with a
strip of tap between them; equal ones get a met1 bridge.

**Via pads wider than their lines.**
0.32 um via pads on 0.30 um met1 and met2 lines left same-net notches of 0.01 um (m1.2
and its met2 and met3 kin). *Fix:* lines as wide as their pads.

**No via3 in a small contact.**
The top level's first met4 lines met their met3 tracks through 0.2 um via3 contacts.
Magic cuts no via in a contact that small, DRC passed, and LVS found 121 nets against
101. *Fix:* 0.4 um contacts; the met4 lines then stand 1 um apart, since 0.6 um pads on
lines 0.8 um apart came 0.28 um close on the diagonal (m3.2, m4.2).

**A second GDS write dropped res_xhigh_po's marker.**
Writing the GDS twice in one Magic session silently dropped the URPM layer (79/20), and
the filter resistors then extracted as res_generic_po. *Fix:* the script writes the GDS
once, at the end.

**Block LVS hid an open.**
A block checked alone reads its own labels, and same-named labels join pieces there, so
bmr_core's VDDA track, 0.6 um short of its stripe tap, passed. The whole core's LVS
found it. *Fix:* the track reaches the tap, and only the whole core's LVS is trusted.

**Wrong device width and a floating net.**
A PMOS of the level shifter was drawn 0.84 um wide where the schematic has 0.42 um, and
a lone piece of vgn_ref metal in the start-up extracted as a net with only capacitors.
LVS caught both. *Fix:* the width from the block's device table, the piece removed.

**Met3 too close to the MIM top plate.**
Exit tracks ended 1.1 um from filter_p's plate: KLayout's capm.2b_a (1.2 um) and
Magic's capm.11 (1.34 um) flagged them. *Fix:* the vertical tracks start 1.9 um clear.

**Magic exits 0 after a Tcl error.**
A script error left the previous GDS in place and ``make layout`` passed. *Fix:* the
target deletes the GDS first and checks that a new one was written.

**Noise bench's pseudo-transient diverged on the extracted core.**
The 2 us steps that served the schematic stopped with "timestep too small" at tt and
ff_hot on the extracted core. res_xhigh_po's voltage coefficient makes a bar's
resistance negative above about 1.2 kV across it, and the nodes between the drawn bars
of the trailing delay resistor carry only femtofarads, so an overshoot runs away; the
noisy resistor's sqrt(4kT/R) then fails. A supply ramp in the pseudo-transient and a
1e15 ohm node shunt did not help. *Fix:* 0.5 us steps.

**Noise bench's pseudo-transient stopped on the redrawn core.**
On the extracted core of the tile-sized layout the noise bench's 0.5 us pseudo-transient
stopped at its start at ff_hot with "out of range for sqrt" in an R_f bar, and "timestep
too small". The kit's res_xhigh_po takes its resistance from the voltage across the bar,
which turns negative above about 1 kV, and with noisy resistors ngspice then fails on
sqrt(4kT/R) instead of going on to the next Newton step; the run has no error without
noisy resistors, so a wild first Newton step sets it off. The start is erratic: 0.5 us
steps failed at ff_hot and passed at tt and ss_cold, and a 10 us supply ramp passed at
ff_hot and failed at tt and ss_cold. Ramps of 1 and 100 us, gear integration, a reltol
of 1e-4 and a gmin of 1e-9 each failed at tt or ss_cold, and a Newton op ahead of the
pseudo-transient left one such error at ss_cold. *Fix:* 1 us steps without
a ramp, which passed at all three corners (noise_10k 3.35, 2.83 and 4.12 pA/rtHz at tt,
ss_cold and ff_hot) and halve the bench's time.

**Noise bench stopped at most crossings.**
The same start stopped the noise bench at 9 of the 16 crossing corners on the schematic
(``make crossings`` of the redrawn design), in an R_f bar or the trailing delay
resistor, with the same out-of-range value under every option tried (pivot thresholds,
a node shunt, gear) and failing as well with 0.5 to 3 us steps, supply ramps, and gmin
or source stepping ahead of it. With the KLU solver every case starts cleanly, but
ngspice runs no noise analysis with KLU; the start therefore seems to lie in the Sparse
solver's first solves rather than in the circuit. *Fix:* the noise bench became a
command bench (``scripts/noise_bench.py``) that takes the operating point in two
ngspice runs. The first holds the bypass closed, where the lines settle within a 20 us
pseudo-transient; no DC current flows in R_f, so every node but the bypass drivers'
keeps its value when the bypass opens. The second opens the bypass and starts Newton
from all of those nodes (``.nodeset``), which converges at once, and runs ``.noise``
at all four outputs. On the extracted core it gives the figures of the old bench
(noise_10k 3.348, 2.827 and 4.119 pA/rtHz at tt, ss_cold and ff_hot) in seconds
instead of about ten minutes a corner, and ``make crossings`` of commit 0d99977 measured
it at all sixteen crossing corners on the schematic.

**The extracted core gave 8% less current.**
On the first extracted core the outputs at tt were 9.20 uA (output_typical 8.0%) while
the schematic gave 10.10 uA. RCORE was drawn as four bars, and each bar's two contact
heads add about 0.14 kOhm, so the drawn RCORE was 5.21 kOhm against 4.78; the
detector's margin resistor (28 bars) was 8% high and each degeneration resistor (two
bars) 1.9% high. *Fix:* the schematics describe every drawn bar as its own series
resistor, shortened so that the total keeps its designed value (RCORE four bars of
9.23 um, degeneration two of 32.72 um, the bias replicas two of 90.87 and 91.37 um, the
margin resistor 28 of 10.853 um), and every multi-finger transistor carries its drawn
finger count (nf), which selects the same model bin as the drawn fingers. Schematic and
extracted core now both give 10.10 uA at tt.

**core_ok stayed high through the dip on the extracted core at ss_cold.**
On the extracted core at ss_cold the dip to 1.0 V for 10 us starves the core to 1.7% of
its current, and core_ok stayed high through the dip, so the bypass stayed open and the
outputs were still 1.9% off 50 us after the supply returned (dip bench, sign-off run on
the extracted core; t_recover_us 49.95 us, a lower bound). The schematic recovered in
11.2 us there. Probes on the detector showed the cause: in the dip every current of the
detector starves with the core, its output hd sinks at about 70 mV/us against 42 fF of
extracted wiring and reaches only 0.3 V by the end of the dip, and the output inverter's
PMOS, driven by hd itself, has too little gate drive at 1.0 V to lift hdb. The
schematic with the extracted capacitances added to the detector's nodes failed the same
way (ngspice run of the dip deck). *Fix:* a weak pull-up on hdb, two 0.42/4 um PMOS in
series with their gates on VSS, whose drive is the supply itself. It draws about 1.4 uA
at tt while the core runs and nothing in power-down. With the extracted capacitances on
the schematic, core_ok then falls 6.6 us into the dip and the outputs recover in
11.2 us; on the extracted core of the redrawn layout the dip bench at ss_cold gives
11.25 us.

Model
-----

**A plain op found the core switched off under mismatch.**
The model's block runs first took a plain ``op``; with the kit's mismatch on, 3 of the
30 fixed seeds at tt landed on the self-biased core's zero-current state (outputs near
0.2 uA or below). *Fix:* the model runs the start-up transient first, from power-down
with the enable released, and every block run starts Newton from its end nodes
(``.nodeset``); each run also fails if an output carries under 1 uA.

**A short pseudo-transient op was not settled.**
``optran`` over 20 us with the core on gave outputs 3.8% high at tt (10.48 against
10.10 uA) and 9.7% high with the lines held: the pseudo-transient hands over its end
state as the operating point, without a Newton pass. *Fix:* the Newton start from the
start-up run's nodes above, which gives 10.10 uA as the plain op does where it works.

**A dc sweep of temperature misread the kit.**
``dc temp 17 37 10`` gave 9.87, 10.10 and 10.15 uA on sink 0 and a source current that
fell above 27 C, while separate runs at 17, 27 and 37 C gave 9.87, 10.10 and 10.33 uA.
*Fix:* the model takes its temperature slope from separate runs, each with its own
``.temp``.

