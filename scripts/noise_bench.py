#!/usr/bin/env python3
# Output noise bench
"""Output noise of the macro at one corner, every output, 1 Hz to 1 MHz.

Runs as signoff's command bench 'noise' from the project's root, and measures the
noise with simulation.noise, which the model shares. Prints the worst output's spot
noise at 1 kHz and 10 kHz in pA/rtHz, and each output's at 10 kHz.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import equations as eq  # noqa: E402
from simulation import SimError  # noqa: E402
from simulation.noise import OUTPUTS, measure, progress  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise SimError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set;"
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
    except (SimError, eq.ModelError, OSError) as error:
        print(f"noise_bench: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
