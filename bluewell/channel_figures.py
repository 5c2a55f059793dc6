"""Wake-up, first-sample, step and held-error figures of the channel bench."""

import sys

import numpy as np

from bluewell import post
from bluewell.record import RecordError
from bluewell.sampling import bottom_falls, held, need, phase_timing, source, supply_level

LATER_SAMPLE = 64
SINE_SAMPLES = 32
SINE_SKIP = 2
HOLD_END = 0.3e-9  # Cboot read this long before a rising clock edge, at the end of a hold phase
SETTLED_CYCLES = 100


def figures(record, timeline):
    supply = supply_level(record)
    half = supply / 2
    period = timeline["period"]

    wake = need(record.crossings("pd", half, falling=True, after=timeline["t_wake"] - period), 1, "pd release")[0]
    ready = need(record.crossings("ready", half, falling=False, after=wake), 1, "ready")[0]
    edges = record.crossings("clk", half, falling=False, after=wake, before=ready)
    falls = bottom_falls(record, supply)

    # wake-up
    early = falls[falls < ready]
    samples = need(falls[(falls > ready) & (falls < timeline["t_sleep"])], LATER_SAMPLE + 1, "samples after ready")
    first, later = held(record, samples[[0, LATER_SAMPLE]])
    if samples[LATER_SAMPLE] >= timeline["t_step"]:
        raise RecordError("the sample 64 cycles after the first lies after the input step; ready came too late for this bench")

    # full-scale step between two samples
    stepped = need(samples[samples > timeline["t_step"]], 2, "samples after the step")
    step_sample, settled = held(record, stepped[:2])

    # sine
    sine = need(samples[samples > timeline["t_sine"]], SINE_SKIP + SINE_SAMPLES, "sine samples")[SINE_SKIP:SINE_SKIP + SINE_SAMPLES]
    error = held(record, sine) - source(record, sine)
    clock_to_bottom, track = phase_timing(record, supply, sine)

    # well at ready against its value 64 cycles later
    well_ready, well_later = record.at("well", [ready, ready + LATER_SAMPLE * period])

    # bootstrap charge at ready against the settled charge, both at the end of a hold phase
    charge = []
    for side in ("p", "n"):
        top, bottom = f"boot_top_{side}", f"boot_bottom_{side}"
        instants = [ready - HOLD_END, ready + SETTLED_CYCLES * period - HOLD_END]
        at_ready, at_rest = record.at(top, instants) - record.at(bottom, instants)
        if at_rest <= 0:
            raise RecordError(f"bootstrap {side}: no settled charge")
        charge.append(100 * at_ready / at_rest)

    return {
        "ready_cycles": len(edges),
        "early_samples": len(early),
        "first_sample_error_mv": 1e3 * abs(first - later),
        "held_error_mv": 1e3 * float(np.max(np.abs(error))),
        "step_residue_mv": 1e3 * abs(step_sample - settled),
        "boot_charge_pct": min(charge),
        "well_settle_mv": 1e3 * abs(well_ready - well_later),
        "clock_to_bottom_ps": 1e12 * clock_to_bottom,
        "track_ns": 1e9 * track,
    }


if __name__ == "__main__":
    sys.exit(post.run("channel", figures, ["period", "t_wake", "t_step", "t_sine", "t_sleep"], folder=(sys.argv[1:] or [None])[0]))
