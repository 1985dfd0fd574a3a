import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from madstep.runlog import single


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    rise, fall = (value * 1e9 for value in single(run / "run.log", "tot_edges", 2))
    print(f"rise_ns = {rise:.4f}")
    print(f"fall_ns = {fall:.4f}")
    print(f"edge_ns = {max(rise, fall):.4f}")


if __name__ == "__main__":
    main()
