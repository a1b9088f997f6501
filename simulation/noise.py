# Macro noise measurement
"""Output noise of the macro at one corner, every output, 1 Hz to 1 MHz.

The operating point comes in two runs: benches/noise_op.sp finds it with the bypass
closed, where the lines settle in microseconds, and benches/noise.sp starts Newton
from those nodes with the bypass open and runs .noise at each output. The noise bench
prints its figures from this, and the model holds itself against it.
"""

import os

from simulation import SimError, ngspice, tables

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
OUTPUTS = ("sink0", "sink1", "sink2", "source")
# The open-bypass operating point must keep each line within this of its reference
LINE_TOLERANCE_V = 1e-3


def progress(text):
    print(f"noise: {text}", flush=True)


def measure(folder, header, netlist):
    """Each output's noise spectrum: frequencies and densities in A^2/Hz."""
    fields = {"HEADER": header, "NETLIST": netlist}
    deck = ngspice.write_deck(os.path.join(BENCHES, "noise_op.sp"), os.path.join(folder, "noise_op.sp"), fields)
    ngspice.run(deck, folder, "noise_op done")
    count = ngspice.nodesets(os.path.join(folder, "nodes.txt"), os.path.join(folder, "nodeset.inc"))
    progress(f"operating point with the bypass closed: {count} nodes")
    deck = ngspice.write_deck(os.path.join(BENCHES, "noise.sp"), os.path.join(folder, "noise.sp"), fields)
    text = ngspice.run(deck, folder, "noise done")
    errors = ngspice.figures(text, ["line_n_err_v", "line_p_err_v"], deck)
    for name, value in errors.items():
        if value > LINE_TOLERANCE_V:
            raise SimError(f"{deck}: {name} = {value:.3g} V, the open-bypass operating point"
                           " lost the bypass-closed one")
    spectra = {out: tables.spectrum(os.path.join(folder, f"macro_{out}.dat")) for out in OUTPUTS}
    progress("spectra of " + ", ".join(OUTPUTS))
    return spectra
