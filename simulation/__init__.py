# Simulator output
"""Read ngspice's tables and logs, run its decks, and measure the macro's noise.

The benches' scripts and the model share these: tables.read_table reads every wrdata
table, ngspice.check_log finds every error line, and noise.measure is the macro's
noise measurement.
"""


class SimError(Exception):
    """A simulation that failed, or output that cannot be trusted."""
