Crossings
=========

The three locked corners pair slow transistors with high-resistance poly and fast
transistors with low-resistance poly, each with the logic supply at the other end of
its range. The specification's ranges also allow the opposite pairings, which move the
output current, the headroom and the noise in other directions. Each block's shortest
benches are therefore run once, outside CI, at sixteen crossing corners. You run them
with ``make crossings``, which calls ``scripts/crossings.py`` on the schematic and
writes the generated table in ``doc/crossings_results.rst``; the script without
``--schematic`` simulates the extracted core instead, several times longer.

Corners
-------

The corners are in ``tests/cases/crossings.toml``. Each runs at both supply pairings:
``_lo`` has VDDA at 1.62 V with VDDD at 1.98 V, and ``_hi`` has VDDA at 1.98 V with VDDD
at 1.62 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Poly and MIM
     - Temperature
     - Why
   * - ss_cold_lowres
     - ss
     - low
     - -40 C
     - slowest devices with the most current
   * - ss_hot_lowres
     - ss
     - low
     - 105 C
     - the highest output current of any corner
   * - ff_hot_highres
     - ff
     - high
     - 105 C
     - fast devices with the least current, leakage at its worst
   * - ff_cold
     - ff
     - low
     - -40 C
     - fast and cold
   * - sf_cold, sf_hot
     - sf
     - typical
     - -40 C, 105 C
     - the source and the sinks use opposite devices
   * - fs_cold, fs_hot
     - fs
     - typical
     - -40 C, 105 C
     - the same, skewed the other way

The benches are dc (output current and compliance), margins (vds minus vdsat of every
output-stack and cascode-bias device, on the schematic, at both temperature ends and both
supplies), gm, supply, noise, pd, wake (with its droop-at-release and floor cases), dip
and thresholds (core_ok's pass and dropout against the reference lines' headroom). The
rows' own temperature and supply
points are run too, so the dc and gm benches also sweep -40 C, 105 C, 1.62 V and 1.98 V
at each corner. The start-up, step, mismatch, power-up and idd benches were not run at
the crossings.

Results
-------

The figures come from one ``make crossings`` run on the schematic at commit 78d4ca4
(144 runs), and all 144 gave their figures. It took about 60 minutes with four runs at
once while other runs shared the 8 cores. The table gives each row's worst
figure over the corners and the row's own temperature and supply points.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst at the crossings
     - Where
     - Limit
     - Outcome
   * - noise_10k
     - 4.21 pA/rtHz
     - ss_hot_lowres_lo
     - at most 5
     - met
   * - output_compliance
     - 0.157%
     - ff_cold_lo, 105 C, 1.98 V
     - at most 1%
     - met
   * - vds minus vdsat, every stack and bias device
     - 22.1 mV
     - ss, low-resistance poly, -40 C, 1.62 V (source unit)
     - at least 20 mV (project)
     - met
   * - constant_gm
     - 1.93%
     - ff_hot_highres_lo, -40 C, 1.98 V
     - at most 10%
     - met
   * - supply_change
     - 0.28%
     - sf_cold_lo
     - at most 2%
     - met
   * - pd_current
     - 15.4 nA
     - fs_hot_hi
     - at most 200 nA
     - met
   * - wakeup
     - 11.77 us
     - sf_cold_hi
     - at most 20 us
     - met
   * - wakeup_droop_release
     - 10.53 us
     - ff_cold_hi
     - at most 20 us (project)
     - met
   * - wakeup_floor
     - 10.35 us
     - ff_cold_hi
     - at most 20 us (project)
     - met
   * - dip_recovery
     - 11.68 us
     - sf_cold_hi
     - at most 20 us (project)
     - met
   * - core_ok_pass
     - 1.462 V
     - sf_cold_lo and _hi
     - at most 1.47 V (project)
     - met
   * - core_ok_hysteresis
     - 51.4 mV
     - sf_cold_lo
     - at least 40 mV (project)
     - met
   * - dropout above the first line's exit
     - 258 mV under it
     - ff_hot_highres_lo
     - at or above it (project)
     - missed at every crossing, listed in ``signoff/pending``
   * - noise_1k (stretch)
     - 22.6 pA/rtHz
     - ss_hot_lowres_hi
     - at most 12
     - missed at every corner, as at the locked corners
   * - wakeup_fast (stretch)
     - 11.77 us
     - sf_cold_hi
     - at most 10 us
     - missed at every crossing (10.22 us at the fast ones)
   * - output_typical
     - 41.1%
     - ss_hot_lowres_hi
     - at most 5%, specified at tt only
     - not applicable: the output follows 1/(mu R^2) without trim, 14 uA there

core_ok's thresholds
~~~~~~~~~~~~~~~~~~~~

The thresholds bench sweeps VDDA from 1.62 V to 1.05 V and back at 2.5 mV/us with pd
released and the bypass closed, the sinks held at 0.4 V and the source's pad at 0.8 V.
It reads the VDDA at which core_ok drops out and passes again, and where each reference
line first leaves 0.5% of its value at 1.62 V: vgn_ref and ibias against VSS, vgp_ref
and vcpa against VDDA. The two supply pairings of a crossing differ only in VDDD, which
feeds no part of the detector, and gave the same figures to the millivolt, so each pair
takes one line below. The locked corners come from the same bench on the schematic
(``signoff sim`` at commit 78d4ca4).

.. list-table::
   :header-rows: 1

   * - Corner
     - Pass, V
     - Dropout, V
     - First line out, V
     - vgp_ref out, V
     - Dropout less first line, mV
   * - ss_cold_lowres
     - 1.460
     - 1.407
     - 1.528 (vcpa)
     - 1.421
     - -121
   * - ss_hot_lowres
     - 1.326
     - 1.266
     - 1.513 (vcpa)
     - 1.356
     - -247
   * - ff_hot_highres
     - 1.269
     - 1.204
     - 1.462 (vcpa)
     - 1.291
     - -258
   * - ff_cold
     - 1.439
     - 1.382
     - 1.508 (vcpa)
     - 1.399
     - -127
   * - sf_cold
     - 1.462
     - 1.411
     - 1.539 (vcpa)
     - 1.431
     - -128
   * - sf_hot
     - 1.321
     - 1.263
     - 1.516 (vcpa)
     - 1.357
     - -253
   * - fs_cold
     - 1.412
     - 1.350
     - 1.472 (vcpa)
     - 1.358
     - -122
   * - fs_hot
     - 1.269
     - 1.202
     - 1.455 (vcpa)
     - 1.285
     - -253
   * - tt
     - 1.370
     - 1.311
     - 1.490 (vcpa)
     - 1.356
     - -179
   * - ss_cold
     - 1.438
     - 1.382
     - 1.505 (vcpa)
     - 1.394
     - -123
   * - ff_hot
     - 1.305
     - 1.240
     - 1.493 (vcpa)
     - 1.333
     - -253

The pass lies at or under 1.47 V everywhere, so a wake-up at the droop's floor opens
the bypass, and the hysteresis is 51 mV or more. The dropout does not lie above the
VDDA at which the P cascode bias vcpa leaves 0.5%: vcpa sits 1.21 to 1.40 V under VDDA
and its replica's sink needs about 0.13 V more. The attempts to give it more room are in
the design failures.

.. include:: crossings_results.rst
