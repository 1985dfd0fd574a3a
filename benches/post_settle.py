import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from madstep.measure import settle_time, worst
from madstep.rawfile import read_plot

LSB = 1e-3
# code step and its edge in s, as the deck's PWL places them; each runs 4 us
STEPS = (
    ("4_252", 0.5e-6), ("252_4", 4.5e-6), ("4_127", 8.5e-6), ("127_128", 12.5e-6), ("128_127", 16.5e-6),
)
WINDOW = 4e-6
FINAL = 0.2e-6
DRIFT = 0.1e-3


def step_settle(t, v, edge):
    """Settling after the code edge, to the level the window ends on."""
    before_next = t <= edge + WINDOW
    t, v = t[before_next], v[before_next]
    tail = (t >= t[-1] - FINAL) & (t >= edge)
    final = float(np.mean(v[tail]))
    drift = float(np.max(v[tail]) - np.min(v[tail]))
    if drift > DRIFT:
        raise SystemExit(f"threshold still moves {drift * 1e3:.3f} mV at {t[-1] * 1e6:.2f} us")
    return settle_time(t, v, edge, final, LSB / 2)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    plot = read_plot(run / "settle.raw")
    t, v = plot["time"], plot["v(xchannel.vth)"]
    times = []
    for name, edge in STEPS:
        value = step_settle(t, v, edge) * 1e6
        print(f"settle_{name}_us = {value:.3f}")
        times.append(value)
    print(f"settle_us = {worst(times, 'max')[1]:.3f}")


if __name__ == "__main__":
    main()
