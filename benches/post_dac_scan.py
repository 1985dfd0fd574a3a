import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from madstep.measure import dnl_lsb, inl_lsb, worst
from madstep.runlog import numbers, indexed

CODES = 256
BASELINE = 0.35
IDEAL_LSB = 1e-3


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    levels = indexed(log, "dac_level", CODES)

    step, dnl = worst(dnl_lsb(levels), "abs")
    _, inl = worst(inl_lsb(levels), "abs")
    print(f"dnl_lsb = {abs(dnl):.4f}")
    print(f"dnl_signed_lsb = {dnl:.4f}")
    print(f"dnl_step = {step + 1}")
    print(f"inl_lsb = {abs(inl):.4f}")
    print(f"zero_error_mv = {(levels[0] - BASELINE) * 1e3:.3f}")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"span_error_pct = {(lsb / IDEAL_LSB - 1) * 100:.3f}")

    # tail devices at code 255, input above the threshold
    rows = numbers(log, "headroom", 2)
    if len(rows) != 3:
        raise SystemExit(f"{log}: expected 3 headroom lines, found {len(rows)}")
    margins = [abs(vsd) - abs(vdsat) for vsd, vdsat in rows]
    print(f"headroom_mv = {min(margins) * 1e3:.1f}")


if __name__ == "__main__":
    main()
