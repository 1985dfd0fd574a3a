import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from madstep.runlog import single

REFERENCE = 10e-6  # the deck's Iref


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    (copy,) = single(run / "run.log", "copy_current", 1)
    ibias, vbp = single(run / "run.log", "bias_levels", 2)
    print(f"copy_ua = {copy * 1e6:.4f}")
    print(f"copy_error_pct = {(copy / REFERENCE - 1) * 100:.3f}")
    print(f"ibias_v = {ibias:.4f}")
    print(f"vbp_v = {vbp:.4f}")


if __name__ == "__main__":
    main()
