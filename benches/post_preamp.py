import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from madstep.runlog import single


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    (offset,) = single(log, "trip_offset", 1)
    print(f"trip_offset_mv = {offset * 1e3:.4f}")


if __name__ == "__main__":
    main()
