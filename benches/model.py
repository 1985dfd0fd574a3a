#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from madstep.model import (ROOT, ModelError, block_parameters, compiled_model, deck, ngspice,
                           spiceinit, trip_pair, write_parameters)
from madstep.runlog import RunLogError, numbers

CODES = (32, 128, 224)
ODD_CODES = (124, 132)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise SystemExit(f"model: {error.args[0]} is not set; run through signoff")
    osdi = compiled_model()
    spiceinit(folder)

    # BLOCKS ALONE
    deck(ROOT / "benches/model_blocks.sp", folder / "blocks.sp", header, netlist)
    ngspice(folder / "blocks.sp", folder / "blocks.log")
    params = block_parameters(folder, folder / "blocks.log")
    write_parameters(folder, params)
    for name in ("even_offset", "odd_offset", "comparator_offset"):
        print(f"model_{name}_mv = {params[name] * 1e3:.4f}")
    print(f"model_rise_delay_ns = {params['rise_delay'] * 1e9:.3f}")
    print(f"model_fall_delay_ns = {params['fall_delay'] * 1e9:.3f}")

    # MODEL AGAINST TRANSISTORS
    deck(ROOT / "benches/model_compare.sp", folder / "compare.sp", header, netlist,
         [".include model_parameters.spice"], osdi)
    ngspice(folder / "compare.sp", folder / "compare.log")
    coarse = {int(code): value for code, value in numbers(folder / "compare.log", "compare_coarse", 2)}
    errors = {}
    for code in CODES + ODD_CODES:
        if coarse.get(code, -1) <= 0:
            raise ModelError(f"code {code}: the channel does not trip within 16 mV of the model")
        channel, model = trip_pair(folder / f"compare_{code}.raw", supply)
        errors[code] = (model - channel) * 1e3
        print(f"threshold_{code}_mv = {(channel - 0.35) * 1e3:.4f}")
        print(f"model_error_{code}_mv = {errors[code]:.4f}")
    print(f"threshold_error_mv = {max(abs(errors[code]) for code in CODES):.4f}")
    print(f"threshold_error_odd_mv = {max(abs(errors[code]) for code in ODD_CODES):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, RunLogError, ValueError, OSError) as error:
        print(f"model: {error}")
        sys.exit(1)
