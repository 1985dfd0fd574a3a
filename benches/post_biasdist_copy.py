import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from madstep.runlog import single

REFERENCE = 10e-6  # the deck's Iref


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    log = run / "run.log"
    copies = single(log, "copy_currents", 4)
    vdd, supply = single(log, "supply", 2)
    ibias, diode = single(log, "levels", 2)

    errors = [(copy / REFERENCE - 1) * 100 for copy in copies]
    for index, copy in enumerate(copies):
        print(f"copy{index}_ua = {copy * 1e6:.4f}")
    print(f"copy_error_pct = {max(errors, key=abs):.3f}")

    # ngspice counts source current flowing in at the positive terminal
    drawn = -supply - sum(copies)
    print(f"power_uw = {drawn * vdd * 1e6:.2f}")
    print(f"ibias_v = {ibias:.4f}")
    print(f"diode_v = {diode:.4f}")


if __name__ == "__main__":
    main()
