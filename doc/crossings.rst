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
supplies), gm, supply, noise, pd, wake and dip. The rows' own temperature and supply
points are run too, so the dc and gm benches also sweep -40 C, 105 C, 1.62 V and 1.98 V
at each corner. The start-up, step, mismatch and idd benches were not run at the
crossings.

Results
-------

The figures come from one ``make crossings`` run of commit 0d99977 on the schematic (128
runs), and all 128 gave their figures. The noise bench now takes its operating point in
two runs, with the bypass closed and then open from those nodes (see the design
failures); the run of commit 6c8ca42 before it gave no noise figures at nine corners,
where the bench's old pseudo-transient stopped at its start. The other benches gave the
same figures in both runs. The table gives each row's worst figure over the corners and
the row's own temperature and supply points.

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
     - ff_hot_highres_hi, -40 C, 1.98 V
     - at most 10%
     - met
   * - supply_change
     - 0.28%
     - sf_cold_lo
     - at most 2%
     - met
   * - pd_current
     - 15.5 nA
     - fs_hot_hi
     - at most 200 nA
     - met
   * - wakeup
     - 12.51 us
     - sf_cold_lo
     - at most 20 us
     - met
   * - dip_recovery
     - 11.68 us
     - sf_cold_hi
     - at most 20 us (project)
     - met
   * - noise_1k (stretch)
     - 22.6 pA/rtHz
     - ss_hot_lowres_hi
     - at most 12
     - missed at every corner, as at the locked corners
   * - wakeup_fast (stretch)
     - 12.51 us
     - sf_cold_lo
     - at most 10 us
     - missed at every crossing (10.22 us at the fast ones)
   * - output_typical
     - 41.1%
     - ss_hot_lowres_hi
     - at most 5%, specified at tt only
     - not applicable: the output follows 1/(mu R^2) without trim, 14 uA there

The run of commit 651af2f, before the core was drawn and the degeneration resistors
narrowed, gave all 128 runs with 0.5 us steps in the noise bench (noise_10k 4.18 pA/rtHz
worst). The first run of the same benches, before the wake and dip benches took their
operating point by pseudo-transient, did not measure wakeup and dip_recovery at
ss_cold_lowres_hi, ff_cold_hi, sf_cold_hi and fs_cold_hi: ngspice stopped on the
res_xhigh_po model's sqrt error during gmin stepping. That is mended in the benches (see
the design failures). The earlier runs that found finding T3 (the source at 7.0 pA/rtHz
at ss_cold_lowres_lo, the source cascode 0.8 mV into triode at ff_hot_highres_lo) are in
the design review.

.. include:: crossings_results.rst
