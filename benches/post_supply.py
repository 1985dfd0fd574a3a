import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from madstep.measure import input_referred, worst
from madstep.rawfile import read_plot
from madstep.runlog import keyed

CODES = (128, 132)
RAILS = ("vdd", "vss")
FREQUENCIES_MHZ = (1, 10, 50)
RIPPLE_MV = 10.0
FIRST = "v(xchannel.xcomparator.xoutput.x1)"


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    for code, (coarse, rest) in keyed(run / "run.log", "supply_trip", CODES, 3).items():
        print(f"trip_{code}_mv = {(coarse + rest - 0.35) * 1e3:.4f}")

    # The AC runs mean something only where the first inverter sits between its rails.
    for code, level in keyed(run / "run.log", "supply_out", CODES).items():
        if not 0.2 * supply < level < 0.8 * supply:
            raise ValueError(f"code {code}: the first inverter rests at {level:.3f} V at the trip point, outside its linear range")

    ripples = []
    for code in CODES:
        signal = read_plot(run / f"supply_{code}_in.raw")
        frequency = signal["frequency"]
        for rail in RAILS:
            ripple = read_plot(run / f"supply_{code}_{rail}.raw")
            if not np.array_equal(ripple["frequency"], frequency):
                raise ValueError(f"code {code}: the {rail} and input sweeps differ in frequency")
            at = np.array(FREQUENCIES_MHZ) * 1e6
            referred = RIPPLE_MV * input_referred(frequency, ripple[FIRST], signal[FIRST], at)
            vth = RIPPLE_MV * input_referred(frequency, ripple["v(xchannel.vth)"], np.ones_like(frequency), at)
            for mhz, value, moved in zip(FREQUENCIES_MHZ, referred, vth):
                print(f"ripple_{code}_{rail}_{mhz}mhz_mv = {value:.3f}")
                print(f"vth_ripple_{code}_{rail}_{mhz}mhz_mv = {moved:.3f}")
            ripples.extend(referred)
    print(f"supply_ripple_mv = {worst(ripples, 'max')[1]:.3f}")


if __name__ == "__main__":
    main()
