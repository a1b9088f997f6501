#!/usr/bin/env python3
# Output noise bench
"""Output noise of the macro at one corner, every output, 1 Hz to 1 MHz.

Runs as signoff's command bench 'noise' from the project's root. The operating point
comes in two runs: benches/noise_op.sp finds it with the bypass closed, where the
lines settle in microseconds, and benches/noise.sp starts Newton from those nodes
with the bypass open and runs .noise at each output. Prints the worst output's spot
noise at 1 kHz and 10 kHz in pA/rtHz, and each output's at 10 kHz.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import equations as eq  # noqa: E402
from model import simulate as sim  # noqa: E402

OUTPUTS = ("sink0", "sink1", "sink2", "source")
# The open-bypass operating point must keep each line within this of its reference
LINE_TOLERANCE_V = 1e-3


def progress(text):
    print(f"noise_bench: {text}", flush=True)


def measure(folder, header, netlist):
    """Each output's noise spectrum: frequencies and densities in A^2/Hz."""
    deck = sim.write_deck(os.path.join("benches", "noise_op.sp"), os.path.join(folder, "noise_op.sp"),
                          {"HEADER": header, "NETLIST": netlist})
    sim.run(deck, folder, "noise_op done")
    count = sim.nodesets(os.path.join(folder, "nodes.txt"), os.path.join(folder, "nodeset.inc"))
    progress(f"operating point with the bypass closed: {count} nodes")
    deck = sim.write_deck(os.path.join("benches", "noise.sp"), os.path.join(folder, "noise.sp"),
                          {"HEADER": header, "NETLIST": netlist})
    text = sim.run(deck, folder, "noise done")
    errors = sim.figures(text, ["line_n_err_v", "line_p_err_v"], deck)
    for name, value in errors.items():
        if value > LINE_TOLERANCE_V:
            raise sim.SimError(f"{deck}: {name} = {value:.3g} V, the open-bypass operating point"
                               " lost the bypass-closed one")
    spectra = {out: sim.spectrum(os.path.join(folder, f"macro_{out}.dat")) for out in OUTPUTS}
    progress("spectra of " + ", ".join(OUTPUTS))
    return spectra


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise sim.SimError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set;"
                           " run through signoff's command bench")
    spectra = measure(folder, header, netlist)
    at_10k = {out: eq.spot(freq, psd, 1e4) * 1e12 for out, (freq, psd) in spectra.items()}
    at_1k = {out: eq.spot(freq, psd, 1e3) * 1e12 for out, (freq, psd) in spectra.items()}
    worst_10k, in_10k = eq.worst(at_10k)
    progress(f"worst output at 10 kHz: {worst_10k}")
    print(f"in_10k_pa = {in_10k:.6g}")
    print(f"in_1k_pa = {eq.worst(at_1k)[1]:.6g}")
    for out in OUTPUTS:
        print(f"{out}_10k_pa = {at_10k[out]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, eq.ModelError, OSError) as error:
        print(f"noise_bench: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
