"""Forward bias of the channel's junctions over a whole record."""

import numpy as np

SUBSTRATE = None  # vss, at 0 V in every bench

# (p side, n side): a p+ node in an n-well, or the substrate under an n+ node
JUNCTIONS = [
    ("in_p", "well"),
    ("in_n", "well"),
    ("sample_p", "well"),
    ("sample_n", "well"),
    (SUBSTRATE, "in_p"),
    (SUBSTRATE, "in_n"),
    (SUBSTRATE, "sample_p"),
    (SUBSTRATE, "sample_n"),
    (SUBSTRATE, "common_p"),
    (SUBSTRATE, "common_n"),
    (SUBSTRATE, "vcm"),
    (SUBSTRATE, "gate_p"),
    (SUBSTRATE, "gate_n"),
    (SUBSTRATE, "boot_bottom_p"),
    (SUBSTRATE, "boot_bottom_n"),
    ("gate_p", "boot_top_p"),
    ("gate_n", "boot_top_n"),
]


def forward_bias(record, junctions=JUNCTIONS):
    """Largest p-over-n voltage of each junction; returns the worst and the worst of each group."""
    worst = {}
    for anode, cathode in junctions:
        p = 0.0 if anode is SUBSTRATE else record[anode]
        bias = float(np.max(p - record[cathode]))
        group = "substrate" if anode is SUBSTRATE else "bootstrap" if "boot_top" in cathode else "well"
        worst[group] = max(worst.get(group, -np.inf), bias)
    return max(worst.values()), worst


def edge_step(record, clock="clk", window=150e-12):
    """Largest simulator time step within a window around every clock edge, where the peaks occur."""
    level = 0.5 * (record[clock].max() + record[clock].min())
    edges = np.concatenate([record.crossings(clock, level, falling=True), record.crossings(clock, level, falling=False)])
    time = record.time
    steps = np.diff(time)
    middle = 0.5 * (time[1:] + time[:-1])
    near = np.zeros_like(middle, dtype=bool)
    for edge in edges:
        near |= np.abs(middle - edge) < window
    return float(steps[near].max()) if near.any() else float("nan")
