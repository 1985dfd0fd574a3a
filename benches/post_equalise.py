import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from madstep.runlog import RunLogError, numbers, single, tagged

CHANNELS = 4
ROUNDS = 12  # the deck's limit


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    trips = numbers(log, "equalise_trip", 4)
    kept = numbers(log, "equalise_kept", 3)
    rounds = int(single(log, "equalise_rounds", 1)[0])
    if rounds >= ROUNDS:
        raise RunLogError(f"{log}: the search stopped at its limit of {ROUNDS} rounds with a channel still stepping")
    outside = tagged(log, "equalise_outside")
    if outside:
        raise RunLogError(f"{log}: a trip point lay outside its bisection bracket "
                          f"(round, channel: {', '.join(' '.join(row) for row in outside)})")

    before = {int(channel): error for round_, channel, code, error in trips if round_ == 0}
    start = {code for round_, channel, code, error in trips if round_ == 0}
    if len(start) != 1:
        raise RunLogError(f"{log}: the channels started at different codes {sorted(start)}")
    global_code = int(start.pop())
    if sorted(before) != list(range(CHANNELS)) or len(kept) != CHANNELS:
        raise RunLogError(f"{log}: expected one measurement of each of {CHANNELS} channels "
                          f"at the global code and one at its kept code")
    after = {int(channel): error for channel, code, error in kept}

    for channel, code, error in kept:
        trim = int(code) - global_code
        print(f"channel {int(channel)}: {before[int(channel)] * 1e3:+.3f} mV at code {global_code}, "
              f"trim {trim:+d}, {error * 1e3:+.3f} mV after")
        if not -16 <= trim <= 15:
            raise RunLogError(f"{log}: channel {int(channel)} kept trim {trim}, outside -16 to +15")

    print(f"spread_before_mv = {(max(before.values()) - min(before.values())) * 1e3:.3f}")
    print(f"spread_after_mv = {(max(after.values()) - min(after.values())) * 1e3:.3f}")
    print(f"worst_before_mv = {max(abs(value) for value in before.values()) * 1e3:.3f}")
    print(f"worst_after_mv = {max(abs(value) for value in after.values()) * 1e3:.3f}")
    print(f"search_rounds = {rounds + 1}")


if __name__ == "__main__":
    main()
