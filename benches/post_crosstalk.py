import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from madstep.measure import pulses
from madstep.rawfile import read_plot
from madstep.runlog import RunLogError, single

BASELINE = 0.35
TARGET = 0.025
CHANNELS = 4
# hit times and window end, as the Makefile's crosstalk stimulus places them
LONE = 0.2e-6
ALL = 0.9e-6
END = 1.5e-6
REFERENCE = 20e-9  # vth is averaged over this span before a hit


def lone_pulse(t, v_out, level, start, stop, label):
    found = pulses(t, v_out, level, start, stop)
    if len(found) != 1 or None in found[0]:
        raise SystemExit(f"{label}: expected one whole pulse between {start * 1e6:.2f} and "
                         f"{stop * 1e6:.2f} us, found {found}")
    return found[0]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # code that the deck's search chose for 25 mV
    choice = single(run / "run.log", "crosstalk_choice", 1 + CHANNELS)
    code, levels = choice[0], choice[1:]
    if code < 0:
        raise RunLogError(f"{run / 'run.log'}: the code search chose no code")
    print(f"crosstalk_code = {int(code)}")
    print(f"code_threshold_mv = {(levels[0] - BASELINE) * 1e3:.3f}")
    if abs(levels[0] - BASELINE - TARGET) > 1e-3:
        raise SystemExit(f"the search ended {(levels[0] - BASELINE - TARGET) * 1e3:+.3f} mV from the "
                         f"{TARGET * 1e3:.0f} mV threshold, more than one step")

    plot = read_plot(run / "crosstalk.raw")
    t = plot["time"]
    if t[-1] < END * (1 - 1e-6):
        raise SystemExit(f"crosstalk.raw ends at {t[-1] * 1e6:.3f} us, before {END * 1e6:.1f} us")
    out = [plot[f"v(tot{channel})"] for channel in range(CHANNELS)]
    vth = [plot[f"v(xarray.xch{channel}.vth)"] for channel in range(CHANNELS)]
    rails = plot["v(vdd_pin)"] - plot["v(vss_pin)"]
    level = supply / 2

    # LONE HIT ON CHANNEL 0
    rise, fall = lone_pulse(t, out[0], level, 0.0, ALL, "channel 0, lone hit")
    lone_edge = rise - LONE
    lone_width = fall - rise
    print(f"lone_edge_ns = {lone_edge * 1e9:.3f}")
    print(f"lone_tot_ns = {lone_width * 1e9:.3f}")

    idle_pulses = sum(len(pulses(t, out[channel], level, 0.0, ALL)) for channel in range(1, CHANNELS))
    print(f"idle_pulses = {idle_pulses}")

    before = (t >= LONE - REFERENCE) & (t < LONE)
    during = (t >= LONE) & (t < ALL)
    movement = 0.0
    for channel in range(1, CHANNELS):
        rest = float(np.mean(vth[channel][before]))
        shift = float(np.max(np.abs(vth[channel][during] - rest)))
        print(f"idle_vth{channel}_mv = {shift * 1e3:.4f}")
        movement = max(movement, shift)
    print(f"idle_vth_mv = {movement * 1e3:.4f}")

    # Channel 0 must be back at rest before the second event, or that event is not a fair repeat.
    settled = (t >= ALL - REFERENCE) & (t < ALL)
    recovery = float(np.mean(vth[0][settled]) - np.mean(vth[0][before]))
    print(f"recovery_mv = {recovery * 1e3:.4f}")

    # ALL FOUR HIT
    worst_edge = 0.0
    worst_width = 0.0
    for channel in range(CHANNELS):
        rise, fall = lone_pulse(t, out[channel], level, ALL, END, f"channel {channel}, all hit")
        edge = rise - ALL - lone_edge
        width = fall - rise - lone_width
        print(f"edge{channel}_ns = {edge * 1e9:+.4f}")
        print(f"tot{channel}_ns = {width * 1e9:+.4f}")
        worst_edge = max(worst_edge, abs(edge))
        worst_width = max(worst_width, abs(width))
    print(f"edge_ns = {worst_edge * 1e9:.4f}")
    print(f"tot_ns = {worst_width * 1e9:.4f}")

    # RAIL BOUNCE
    for name, start, stop in (("lone", LONE, ALL), ("all", ALL, END)):
        inside = (t >= start) & (t <= stop)
        print(f"bounce_{name}_mv = {np.ptp(rails[inside]) * 1e3:.3f}")


if __name__ == "__main__":
    main()
