import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from madstep.measure import worst
from madstep.runlog import RunLogError, numbers

LEVELS = (0.35, 0.606)


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    rows = numbers(log, "follower_offset", 2)
    found = sorted(level for level, offset in rows)
    if len(rows) != len(LEVELS) or any(abs(a - b) > 1e-9 for a, b in zip(found, LEVELS)):
        raise RunLogError(f"{log}: 'follower_offset' levels {found}, expected {list(LEVELS)}")
    offsets = [offset * 1e3 for level, offset in sorted(rows)]
    print(f"offset_low_mv = {offsets[0]:.3f}")
    print(f"offset_high_mv = {offsets[1]:.3f}")
    print(f"offset_mv = {abs(worst(offsets, 'abs')[1]):.3f}")


if __name__ == "__main__":
    main()
