import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from madstep.measure import pulses
from madstep.rawfile import read_plot
from madstep.runlog import RunLogError, single
from madstep.shaper import response

BASELINE = 0.35
TARGET = 0.025
# charge in fC, injection time in s, en high; as build/stimulus/tot.inc and the deck place them
TRAIN = (
    (2, 0.5e-6, True), (5, 1.5e-6, True), (10, 2.5e-6, True), (20, 3.5e-6, True),
    (30, 4.5e-6, True), (40, 5.5e-6, True), (50, 6.5e-6, True), (100, 7.5e-6, True),
    (100, 8.5e-6, False),
)
RAMP = (5, 10, 20, 30, 40, 50)
PEAK_V_PER_FC = float(np.max(response(1.0, np.linspace(0, 100e-9, 100001))))


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # code that the deck's search chose for 25 mV
    code, level = single(run / "run.log", "tot_choice", 2)
    if code < 0:
        raise RunLogError(f"{run / 'run.log'}: the code search chose no code")
    print(f"tot_code = {int(code)}")
    print(f"code_threshold_mv = {(level - BASELINE) * 1e3:.3f}")
    if abs(level - BASELINE - TARGET) > 1e-3:
        raise SystemExit(f"the search ended {(level - BASELINE - TARGET) * 1e3:+.3f} mV from the "
                         f"{TARGET * 1e3:.0f} mV threshold, more than one step")

    plot = read_plot(run / "tot.raw")
    t, v_out, v_th = plot["time"], plot["v(tot)"], plot["v(xchannel.vth)"]

    quiet = t < TRAIN[0][1]
    threshold = float(np.mean(v_th[quiet])) - BASELINE
    print(f"threshold_mv = {threshold * 1e3:.3f}")

    correct = 0
    widths = {}
    for charge, start, enabled in TRAIN:
        found = pulses(t, v_out, supply / 2, start - 0.2e-6, start + 0.8e-6)
        expected = 1 if enabled and charge * PEAK_V_PER_FC > threshold else 0
        complete = all(rise is not None and fall is not None for rise, fall in found)
        if len(found) == expected and complete:
            correct += 1
        else:
            print(f"miss: {charge} fC at {start * 1e6:.1f} us gave {len(found)} pulses, expected {expected}")
        if enabled and charge in RAMP:
            if charge == 5:
                print(f"fires_5fc = {len(found)}")
            if len(found) == 1 and complete:
                widths[charge] = (found[0][1] - found[0][0]) * 1e9
                print(f"tot_{charge}fc_ns = {widths[charge]:.3f}")

    ramp = [widths.get(charge) for charge in RAMP]
    rising = all(value is not None for value in ramp) and all(b > a for a, b in zip(ramp, ramp[1:]))
    print(f"monotonic = {1 if rising else 0}")
    if widths.get(5) is not None and widths.get(50) is not None:
        print(f"span_ns = {widths[50] - widths[5]:.3f}")
    print(f"correct_fraction = {correct / len(TRAIN):.4f}")


if __name__ == "__main__":
    main()
