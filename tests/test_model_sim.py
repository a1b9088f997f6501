# Model simulation results: missing or garbled ones fail

import numpy as np
import pytest

from model import bench
from model import equations as eq
from model import simulate as sim


def write(path, text):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    return str(path)


def test_header_needs_its_lines(tmp_path):
    source = write(tmp_path / "h.spice", ".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    target = str(tmp_path / "out.spice")
    sim.write_header(source, target, temp=37, seed=5, mismatch=True)
    with open(target, encoding="ascii") as handle:
        text = handle.read()
    assert ".temp 37" in text and ".option seed=5" in text and "MC_MM_SWITCH=1" in text
    bare = write(tmp_path / "bare.spice", ".param vdd=1.8\n")
    with pytest.raises(sim.SimError):
        sim.write_header(bare, target, temp=37)


def test_deck_fields_must_all_be_filled(tmp_path):
    with pytest.raises(sim.SimError):
        sim.write_deck("filter.sp", str(tmp_path / "f.sp"), {"HEADER": "h", "NETLIST": "n"})


def synthetic_params():
    """Parameters whose macro spectra are the model's own, so the error is zero."""
    freq = np.logspace(0, 6, 61)
    params = {"corner": "tt", "vdd": 1.8, "temp": 27.0, "freq": freq.tolist(), "t_ok": 0.1e-6,
              "sequencer_count": 9,
              "blocks": {"line_n_v": 0.7, "drop_p_v": 1.2, "i_sink0_a": 1e-5, "i_sink1_a": 1e-5,
                         "i_sink2_a": 1e-5, "i_source_a": 1e-5, "gm_sink0_s": 6.6e-5, "gm_sink1_s": 6.6e-5,
                         "gm_sink2_s": 6.6e-5, "gm_source_s": 5.8e-5,
                         "edge_sink0_pct": 0.3, "edge_source_pct": 0.5},
              "line_psd": {"n": (1e-14 + 1e-11 / freq).tolist(), "p": (1e-14 + 1e-11 / freq).tolist()},
              "stage_psd": {out: np.full_like(freq, 9e-24).tolist() for out in bench.OUTPUTS},
              "filter": {"rf_n_ohm": 5e7, "cf_n_f": 1.5e-11, "rf_p_ohm": 5e7, "cf_p_f": 1.5e-11,
                         "ron_n_ohm": 3e4, "ron_p_ohm": 3e4},
              "filter_tnom": {"rf_n_ohm": 5e7, "cf_n_f": 1.5e-11, "rf_p_ohm": 5e7, "cf_p_f": 1.5e-11},
              "slope_v": {"sink0": 0.003, "source": 0.005}, "slope_t": {out: 0.002 for out in bench.OUTPUTS},
              "mismatch_samples": [[1.0e-5, 1.01e-5, 0.99e-5, 1.0e-5], [1.01e-5, 1.0e-5, 1.0e-5, 0.99e-5]]}
    _, model = bench.predict(params)
    params["macro_psd"] = {out: psd.tolist() for out, psd in model.items()}
    return params


def test_evaluate_agrees_with_itself_and_flags_a_doubled_output():
    params = synthetic_params()
    figures, _, _ = bench.evaluate(params)
    assert figures["noise_err_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["tau_n_us"] == pytest.approx(750)
    # the kit's coefficient at 27 C: 2 K above its 25 C
    assert figures["rf_n_kit_mohm"] == pytest.approx(50 * eq.xhigh_factor(27.0))
    # the source's transistors twice as noisy: the model reads 1/sqrt(2) of them
    params["macro_psd"]["source"] = (np.array(params["macro_psd"]["source"]) * 4).tolist()
    figures, worst_output, _ = bench.evaluate(params)
    print(f"model_sim: worst output {worst_output}, error {figures['noise_err_pct']:.1f} %")
    assert worst_output == "source"
    assert figures["noise_err_pct"] == pytest.approx(50.0)


def test_evaluate_fails_on_a_missing_result():
    params = synthetic_params()
    del params["filter"]["rf_p_ohm"]
    with pytest.raises(KeyError):
        bench.evaluate(params)
    params = synthetic_params()
    params["stage_psd"]["sink1"][3] = -1.0
    with pytest.raises(eq.ModelError):
        bench.evaluate(params)


def test_the_bench_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(sim.SimError):
        bench.Corner()


def test_sequencer_count_is_read(tmp_path):
    assert bench.sequencer_count() >= 1
    with pytest.raises(sim.SimError):
        bench.sequencer_count(write(tmp_path / "x.sv", "module x; endmodule\n"))


def test_shares_add_up_to_the_output():
    params = synthetic_params()
    figures, _, _ = bench.evaluate(params)
    total = figures["share_stage_pct"] + figures["share_line_pct"] + figures["share_rf_pct"]
    print(f"model_sim: shares add up to {total:.6f} %")
    assert total == pytest.approx(100, rel=1e-9)
    parts = bench.shares(params, "source")
    _, model = bench.predict(params)
    assert sum(parts.values()) == pytest.approx(model["source"], rel=1e-12)


def test_a_supply_edge_beyond_the_band_sets_the_wake_up():
    params = synthetic_params()
    figures, _, _ = bench.evaluate(params)
    assert figures["wake_us"] == pytest.approx(figures["t_open_us"])
    params["blocks"]["edge_source_pct"] = 1.2
    figures, _, _ = bench.evaluate(params)
    print(f"model_sim: wake-up {figures['wake_us']:.2f} us with a 1.2% edge")
    assert figures["wake_us"] == pytest.approx(bench.SUPPLY_RETURN_S * 1e6)
