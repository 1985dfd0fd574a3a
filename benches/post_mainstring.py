import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from madstep.measure import inl_between, settle_time, worst
from madstep.rawfile import read_plot
from madstep.runlog import indexed, single

TAPS = 33
CODES_PER_TAP = 8
# bus step and the taps that it ends on, as the deck's PWLs place them
STEP = 100e-9
FINAL_TAPS = {"v(bus_even)": 16, "v(bus_odd)": 17}


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    log = run / "run.log"
    levels = indexed(log, "tap_level", TAPS)
    low, high = single(log, "string_ends", 2)

    # against the line between the pins, so that a string straight but short of an end still shows
    tap, error = worst(inl_between(levels, low, high) * CODES_PER_TAP, "abs")
    lsb = (high - low) / ((TAPS - 1) * CODES_PER_TAP)
    print(f"tap_inl_lsb = {abs(error):.4f}")
    print(f"tap_inl_worst = {tap}")
    print(f"tap_lsb_mv = {lsb * 1e3:.4f}")

    plot = read_plot(run / "mainstring.raw")
    times = []
    for name, final_tap in FINAL_TAPS.items():
        value = settle_time(plot["time"], plot[name], STEP, levels[final_tap], lsb / 2) * 1e9
        print(f"settle_{name[2:-1]}_ns = {value:.2f}")
        times.append(value)
    print(f"bus_settle_ns = {worst(times, 'max')[1]:.2f}")


if __name__ == "__main__":
    main()
