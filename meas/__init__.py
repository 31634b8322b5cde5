"""Measurement code of nipmatchlna: the post scripts that turn the benches' ngspice data into figures.

waves   reads the files that ngspice's `wrdata` writes (set wr_singlescale, set wr_vecnames)
window  time-weighted window means, integrals and picking the worst of a set
sparam  port waves and the two-port scattering matrix, Edwards-Sinsky stability
noise   IEEE noise factor from .noise, with the board lines' noise added
tone    amplitude of one tone by a least-squares fit on non-uniform time points
timing  start-up events, settling time, inrush peak
flow    route violations and each corner's slacks from the OpenROAD flow's reports
post    the command line that signoff calls after each bench
curves  the same figures over a sweep or a record, for the datasheet's plots (tools/plots.py)
"""


class MeasError(Exception):
    """A check that cannot run: bad, missing or incomplete input. The post exits non-zero on it."""
