# Invela model bench
"""Simulate the blocks at one corner, build the model, and hold it against the macro.

Runs as signoff's command bench 'model' from the project's root, with the corner in
SIGNOFF_* and the cells in $SIGNOFF_NETLIST: the core, start-up and array without
their filters (schematics), the filter alone (schematic), and the whole macro
(extracted when the configuration has its layout) through the noise bench's decks. Prints the model's figures as
'name = number' and leaves model.json and spectra.csv in $SIGNOFF_DIR.
"""

import json
import os
import re
import sys

import numpy as np

from model import equations as eq
from model import simulate as sim
from simulation import SimError, ngspice, noise, tables

OUTPUTS = noise.OUTPUTS
LINE_OF = {"sink0": "n", "sink1": "n", "sink2": "n", "source": "p"}
SPOTS = {"1k": 1e3, "10k": 1e4}
RMS_LOW, RMS_HIGH = 1.0, 1e6
SLOPE_DT = 10.0
MISMATCH_SEEDS = range(1, 31)
BAND = 0.01
# A running core gives each output several microamps at every corner
MIN_CURRENT_A = 1e-6
# The start-up run's enable crosses half its swing at 1.05 us
ENABLE_S = 1.05e-6

# The wake bench's release and clock: pd falls through half at 5.05 us, the clock's
# rising edges cross half at 0.255 us + n us
RELEASE_S = 5.05e-6
CLOCK_DELAY_S = 0.255e-6
CLOCK_PERIOD_S = 1e-6
SYNC_STAGES = 2
# The wake bench's supply returns from its droop 15.95 to 16.05 us after the release
SUPPLY_RETURN_S = 16.05e-6
SEQUENCER = os.path.join("rtl", "wake_sequencer.sv")


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set; run through signoff's command bench")
    return value


def sequencer_count(path=SEQUENCER):
    with open(path, encoding="ascii") as handle:
        match = re.search(r"parameter\s+int\s+COUNT\s*=\s*(\d+)", handle.read())
    if not match:
        raise SimError(f"{path}: no COUNT parameter")
    return int(match.group(1))


class Corner:
    def __init__(self):
        self.name = env("SIGNOFF_CORNER")
        self.folder = env("SIGNOFF_DIR")
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.temp = float(env("SIGNOFF_TEMP"))

    def path(self, name):
        return os.path.join(self.folder, name)


# Block simulations
def blocks(corner, header, name, op_only=False):
    deck = sim.write_deck("blocks.sp", corner.path(f"{name}.sp"), {
        "HEADER": header, "NETLIST": corner.netlist, "NODESET": corner.path("nodeset_blocks.inc"),
        "VDD_LO": f"{corner.vdd - 0.02:.4f}", "VDD_HI": f"{corner.vdd + 0.02:.4f}",
        "VDD_HALF": f"{corner.vdd / 2:.4f}"}, op_only)
    text = ngspice.run(deck, corner.folder, "model blocks done" if not op_only else "i_source_a")
    names = ["line_n_v", "drop_p_v"] + [f"i_{out}_a" for out in OUTPUTS]
    if not op_only:
        names += ["di_sink0_dv", "di_source_dv", "i_held_sink0_a", "i_held_source_a",
                  "edge_sink0_pct", "edge_source_pct"]
        names += [f"gm_{out}_s" for out in OUTPUTS]
    found = ngspice.figures(text, names, deck)
    for out in OUTPUTS:
        if found[f"i_{out}_a"] < MIN_CURRENT_A:
            raise SimError(f"{deck}: {out} carries {found[f'i_{out}_a']:.3g} A, the core is not running")
    return found


def startup(corner, header):
    deck = sim.write_deck("startup.sp", corner.path("startup.sp"), {
        "HEADER": header, "NETLIST": corner.netlist, "VDD_HALF": f"{corner.vdd / 2:.4f}"})
    text = ngspice.run(deck, corner.folder, "model startup done")
    ngspice.nodesets_from_trace(corner.path("nodes_end.dat"), corner.path("nodeset_blocks.inc"))
    return ngspice.figures(text, ["t_ok_s"], deck)["t_ok_s"] - ENABLE_S


def filters(corner, header, name, line_n, drop_p, op_only=False):
    deck = sim.write_deck("filter.sp", corner.path(f"{name}.sp"), {
        "HEADER": header, "NETLIST": corner.netlist, "LINE_N": f"{line_n:.6f}",
        "DROP_P": f"{drop_p:.6f}", "VDD": f"{corner.vdd:.4f}"}, op_only)
    text = ngspice.run(deck, corner.folder, "model filter done" if not op_only else "cf_p_f")
    names = ["rf_n_ohm", "cf_n_f", "rf_p_ohm", "cf_p_f"]
    if not op_only:
        names += ["ron_n_ohm", "ron_p_ohm"]
    return ngspice.figures(text, names, deck)


def macro(corner):
    """The whole macro's noise, measured as the noise bench measures it."""
    return noise.measure(corner.folder, corner.header, corner.netlist)


def simulate(corner):
    """Every simulation the model needs at this corner, as parameters."""
    params = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp}

    # Lines, stages, slopes and start-up
    sim.progress(f"blocks at {corner.name}, {corner.vdd} V, {corner.temp:g} C")
    header = sim.write_header(corner.header, corner.path("header_corner.spice"))
    params["t_ok"] = startup(corner, header)
    main = blocks(corner, header, "blocks")
    params["blocks"] = main
    params["line_psd"] = {}
    for line in ("n", "p"):
        freq, psd = tables.spectrum(corner.path(f"line_{line}.dat"))
        params["line_psd"][line] = psd.tolist()
    params["freq"] = freq.tolist()
    params["stage_psd"] = {}
    for out in OUTPUTS:
        freq_stage, psd = tables.spectrum(corner.path(f"stage_{out}.dat"))
        if not np.allclose(freq_stage, freq, rtol=1e-9):
            raise SimError(f"stage_{out}.dat: its frequencies differ from the line spectra's")
        params["stage_psd"][out] = psd.tolist()

    # Temperature slopes: separate runs, since a dc sweep of temp misreads this kit
    hot = blocks(corner, sim.write_header(corner.header, corner.path("header_hot.spice"),
                                          temp=corner.temp + SLOPE_DT), "blocks_hot", op_only=True)
    cold = blocks(corner, sim.write_header(corner.header, corner.path("header_cold.spice"),
                                           temp=corner.temp - SLOPE_DT), "blocks_cold", op_only=True)
    params["slope_t"] = {out: (hot[f"i_{out}_a"] - cold[f"i_{out}_a"]) / (2 * SLOPE_DT * main[f"i_{out}_a"])
                         for out in OUTPUTS}
    params["slope_v"] = {"sink0": main["di_sink0_dv"] / main["i_sink0_a"],
                         "source": main["di_source_dv"] / main["i_source_a"]}

    # Mismatch: fixed seeds, the kit's mismatch switched on
    sim.progress(f"mismatch, {len(MISMATCH_SEEDS)} fixed seeds")
    samples = []
    for seed in MISMATCH_SEEDS:
        header_mm = sim.write_header(corner.header, corner.path("header_mm.spice"), seed=seed, mismatch=True)
        run = blocks(corner, header_mm, "blocks_mm", op_only=True)
        samples.append([run[f"i_{out}_a"] for out in OUTPUTS])
    samples = np.array(samples)
    if np.allclose(samples, samples[0], rtol=1e-9):
        raise SimError("every mismatch seed gave the same currents: mismatch was not applied")
    params["mismatch_samples"] = samples.tolist()

    # Filters at the corner and at the kit's nominal temperature
    sim.progress("filters")
    params["filter"] = filters(corner, header, "filter", main["line_n_v"], main["drop_p_v"])
    header_25 = sim.write_header(corner.header, corner.path("header_tnom.spice"), temp=eq.XHIGH_TNOM)
    params["filter_tnom"] = filters(corner, header_25, "filter_tnom", main["line_n_v"], main["drop_p_v"],
                                    op_only=True)

    # The whole macro
    sim.progress("macro noise")
    spectra = macro(corner)
    params["macro_psd"] = {}
    for out, (freq_macro, psd) in spectra.items():
        if not np.allclose(freq_macro, freq, rtol=1e-9):
            raise SimError(f"macro_{out}.dat: its frequencies differ from the block spectra's")
        params["macro_psd"][out] = psd.tolist()
    params["sequencer_count"] = sequencer_count()
    return params


# The model
def filter_values(params, line, kit):
    """R_f and C_f of one line; kit applies the kit's temperature coefficient to R_f."""
    r_f = params["filter"][f"rf_{line}_ohm"]
    if kit:
        r_f = params["filter_tnom"][f"rf_{line}_ohm"] * eq.xhigh_factor(params["temp"])
    return r_f, params["filter"][f"cf_{line}_f"]


def predict(params, kit=False):
    """Each output's noise density, A^2/Hz, on the simulated frequencies."""
    freq = np.array(params["freq"])
    result = {}
    for out in OUTPUTS:
        line = LINE_OF[out]
        r_f, c_f = filter_values(params, line, kit)
        result[out] = eq.output_psd(freq, params["stage_psd"][out], params["blocks"][f"gm_{out}_s"],
                                    params["line_psd"][line], r_f, c_f, params["temp"])
    return freq, result


def shares(params, out):
    """One output's noise density split into its stage's, the line's and R_f's."""
    freq = np.array(params["freq"])
    line = LINE_OF[out]
    r_f, c_f = filter_values(params, line, kit=False)
    gm2 = params["blocks"][f"gm_{out}_s"] ** 2
    gain = np.abs(eq.rc_transfer(freq, r_f, c_f)) ** 2
    return {"stage": np.array(params["stage_psd"][out]),
            "line": gm2 * gain * np.array(params["line_psd"][line]),
            "rf": gm2 * gain * eq.resistor_noise_psd(r_f, params["temp"])}


def wake(params):
    blk, flt = params["blocks"], params["filter"]
    t_ok = params["t_ok"]
    if t_ok <= 0:
        raise eq.ModelError("core_ok did not rise in the start-up run")
    t_open = eq.opening_time(RELEASE_S, t_ok, CLOCK_DELAY_S, CLOCK_PERIOD_S,
                             params["sequencer_count"] + SYNC_STAGES)
    # the N line charges from VSS, the P line from VDDA, each through its closed bypass
    # the reference diodes match the output units, so they share their current and gm
    t_n = t_ok + eq.line_settle_time(flt["cf_n_f"], flt["ron_n_ohm"], blk["line_n_v"], blk["gm_sink0_s"],
                                     blk["i_sink0_a"], blk["i_sink0_a"], BAND)
    # the P reference's feed hangs on vgn_ref, which the N line holds down while it slews
    slew_n = eq.slew_time(flt["cf_n_f"], blk["line_n_v"], blk["gm_sink0_s"], blk["i_sink0_a"])
    t_p = t_ok + slew_n + eq.line_settle_time(flt["cf_p_f"], flt["ron_p_ohm"], blk["drop_p_v"],
                                              blk["gm_source_s"], blk["i_source_a"], blk["i_source_a"], BAND)
    # an output that leaves the band at the supply's return settles only after it
    edge = max(blk["edge_sink0_pct"], blk["edge_source_pct"]) / 100
    t_edge = [SUPPLY_RETURN_S] if edge > BAND else []
    return {"t_ok": t_ok, "t_open": t_open, "t_line_n": t_n, "t_line_p": t_p,
            "t_wake": eq.wake_time(t_open, [t_n, t_p] + t_edge), "edge": edge,
            "margin": eq.edge_margin(RELEASE_S, t_ok, CLOCK_DELAY_S, CLOCK_PERIOD_S)}


def evaluate(params):
    """The model's figures, and the comparison with the macro's transistors."""
    fig = {}
    freq, model = predict(params)
    _, kit = predict(params, kit=True)
    macro = {out: np.array(params["macro_psd"][out]) for out in OUTPUTS}

    # Noise, worst output
    for label, at in SPOTS.items():
        fig[f"noise_{label}_pa"] = eq.worst({o: eq.spot(freq, model[o], at) for o in OUTPUTS})[1] * 1e12
        fig[f"noise_{label}_kit_pa"] = eq.worst({o: eq.spot(freq, kit[o], at) for o in OUTPUTS})[1] * 1e12
        fig[f"macro_{label}_pa"] = eq.worst({o: eq.spot(freq, macro[o], at) for o in OUTPUTS})[1] * 1e12
    fig["noise_rms_na"] = eq.worst({o: eq.rms(freq, model[o], RMS_LOW, RMS_HIGH) for o in OUTPUTS})[1] * 1e9
    fig["noise_rms_kit_na"] = eq.worst({o: eq.rms(freq, kit[o], RMS_LOW, RMS_HIGH) for o in OUTPUTS})[1] * 1e9
    fig["macro_rms_na"] = eq.worst({o: eq.rms(freq, macro[o], RMS_LOW, RMS_HIGH) for o in OUTPUTS})[1] * 1e9
    errors = {o: eq.error_pct(eq.spot(freq, model[o], 1e4), eq.spot(freq, macro[o], 1e4)) for o in OUTPUTS}
    worst_output, fig["noise_err_pct"] = eq.worst(errors)

    # Shares of the noisiest output's 10 kHz power: its stage, the line, R_f
    noisiest = eq.worst({o: eq.spot(freq, model[o], 1e4) for o in OUTPUTS})[0]
    for share, psd in shares(params, noisiest).items():
        fig[f"share_{share}_pct"] = eq.spot(freq, psd, 1e4) ** 2 / eq.spot(freq, model[noisiest], 1e4) ** 2 * 100

    # Filter, simulated and with the kit's coefficient
    for line in ("n", "p"):
        r_f, c_f = filter_values(params, line, kit=False)
        r_kit, _ = filter_values(params, line, kit=True)
        fig[f"rf_{line}_mohm"] = r_f / 1e6
        fig[f"rf_{line}_kit_mohm"] = r_kit / 1e6
        fig[f"cf_{line}_pf"] = c_f * 1e12
        fig[f"tau_{line}_us"] = eq.filter_tau(r_f, c_f) * 1e6
        fig[f"tau_{line}_kit_us"] = eq.filter_tau(r_kit, c_f) * 1e6
    # how far ngspice's R_f moved between 25 C and the corner's temperature
    fig["rf_sim_drift_pct"] = (params["filter"]["rf_n_ohm"] / params["filter_tnom"]["rf_n_ohm"] - 1) * 100

    # Output current, slopes and mismatch
    blk = params["blocks"]
    fig["iout_ua"] = np.mean([blk[f"i_{o}_a"] for o in OUTPUTS]) * 1e6
    fig["slope_v_pct"] = eq.worst({o: abs(v) for o, v in params["slope_v"].items()})[1] * 100
    fig["slope_t_ppm"] = eq.worst({o: abs(v) for o, v in params["slope_t"].items()})[1] * 1e6
    sigma = eq.mismatch_sigma(params["mismatch_samples"])
    for out, value in zip(OUTPUTS, sigma):
        fig[f"sigma_{out}_pct"] = value * 100

    # Wake-up
    times = wake(params)
    fig["t_ok_us"] = times["t_ok"] * 1e6
    fig["t_open_us"] = times["t_open"] * 1e6
    fig["edge_margin_ns"] = times["margin"] * 1e9
    fig["edge_peak_pct"] = times["edge"] * 100
    fig["t_sinks_us"] = times["t_line_n"] * 1e6
    fig["t_source_us"] = times["t_line_p"] * 1e6
    fig["wake_us"] = times["t_wake"] * 1e6
    return fig, worst_output, {"model": model, "kit": kit, "macro": macro, "freq": freq}


def write_spectra(path, spectra):
    columns = ["frequency"]
    data = [spectra["freq"]]
    for kind in ("model", "kit", "macro"):
        for out in OUTPUTS:
            columns.append(f"{kind}_{out}")
            data.append(np.sqrt(spectra[kind][out]))
    np.savetxt(path, np.column_stack(data), delimiter=",", header=",".join(columns), comments="",
               fmt="%.6e")


def main():
    corner = Corner()
    params = simulate(corner)
    with open(corner.path("params.json"), "w", encoding="ascii") as handle:
        json.dump(params, handle, indent=1)
    fig, worst_output, spectra = evaluate(params)
    with open(corner.path("figures.json"), "w", encoding="ascii") as handle:
        json.dump(fig, handle, indent=1)
    write_spectra(corner.path("spectra.csv"), spectra)
    sim.progress(f"10 kHz noise error worst at {worst_output}")
    sim.progress("figures named _kit apply the kit's res_xhigh_po temperature coefficient,"
                 " which ngspice drops; the others use R_f as ngspice simulates it")
    for name, value in fig.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimError, eq.ModelError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
