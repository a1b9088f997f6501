# Output compliance and saturation margins at the crossings

import pytest

LIMIT_PCT = 1.0
MARGIN_MV = 20.0

# Every device of the output stacks, the reference stacks, the P feed and the cascode bias
MARGINS = (
    "sink_unit_mv", "sink_casc_mv", "source_unit_mv", "source_casc_mv",
    "nref_unit_mv", "nref_casc_mv", "pref_unit_mv", "pref_casc_mv",
    "feed_unit_mv", "feed_casc_mv", "pbias_sink_mv",
    "irefn_unit_mv", "irefn_casc_mv", "ibias_unit_mv", "ibias_casc_mv",
)

# One corner for each process and poly pairing; the margins bench sweeps both temperature
# ends and both supplies at each, and the corner's VDDD sits at the other end of its range.
CROSSINGS = ["ss_cold_lowres_lo", "ff_hot_highres_hi", "ff_cold_lo", "sf_cold_lo", "fs_hot_hi"]


# Both temperature ends and both supplies at each corner
SWEEP = ["temp=-40,105", "vdd=1.62,1.98"]


def check_runs(runs, corner):
    expected = {f"{corner} temp={t:.1f} vdd={v}" for t in (-40, 105) for v in (1.62, 1.98)}
    assert set(runs) == expected, f"expected runs {sorted(expected)}, got {sorted(runs)}"
    for where, figures in sorted(runs.items()):
        worst = min(MARGINS, key=lambda name: figures[name])
        print(f"{where}: outputs {figures['isink0_ua']:.2f} and {figures['isource_ua']:.2f} uA,"
              f" compliance {figures['compliance_pct']:.3f} %, least margin {worst} {figures[worst]:.1f} mV")
        assert figures["compliance_pct"] <= LIMIT_PCT, where
        for name in MARGINS:
            assert figures[name] >= MARGIN_MV, f"{where}: {name} {figures[name]} mV"
        assert figures["min_margin_mv"] == pytest.approx(min(figures[name] for name in MARGINS), abs=0.01)


def test_compliance_at_crossing(run_bench):
    # Slow transistors with low-resistance poly, hot and at the low supply: the most current
    corner = "ss_hot_lowres"
    check_runs(run_bench("margins", corner, SWEEP, "tests/cases/crossing.toml", schematic=True), corner)


@pytest.mark.parametrize("corner", CROSSINGS)
def test_margins_at_crossings(run_bench, corner):
    check_runs(run_bench("margins", corner, SWEEP, "tests/cases/crossings.toml", schematic=True), corner)
