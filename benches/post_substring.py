import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from madstep.measure import inl_between, settle_time, worst
from madstep.rawfile import read_plot
from madstep.runlog import indexed, single

NODES = 9
# node step and the node that it ends on, as the deck's PWLs place them
STEP = 100e-9
FINAL_NODE = 4


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    log = run / "run.log"
    levels = indexed(log, "node_level", NODES)
    low, high = single(log, "string_ends", 2)

    # against the line between the pins, so that a string straight but short of an end still shows
    node, error = worst(inl_between(levels, low, high), "abs")
    lsb = (high - low) / (NODES - 1)
    print(f"node_inl_lsb = {abs(error):.4f}")
    print(f"node_inl_worst = {node}")
    print(f"node_lsb_mv = {lsb * 1e3:.4f}")

    plot = read_plot(run / "substring.raw")
    value = settle_time(plot["time"], plot["v(vth)"], STEP, levels[FINAL_NODE], lsb / 2) * 1e9
    print(f"vth_settle_ns = {value:.1f}")


if __name__ == "__main__":
    main()
