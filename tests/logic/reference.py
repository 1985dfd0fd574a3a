#!/usr/bin/env python3
import sys

TAPS = 33
NODES = 9
DIGITS = (2 * TAPS + 2 * NODES + 3) // 4


def switches(code):
    """Taps and sub-string node that code closes, from the leap-frog table."""
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} is outside 0 to 255")
    main, sub = divmod(code, 8)
    taps = {main, main + 1}
    node = sub if main % 2 == 0 else 8 - sub
    return taps, node


def row(code):
    """Expected {tap_en, tap_en_n, sub_en, sub_en_n} of one code as an integer, MSB first."""
    taps, node = switches(code)
    tap_bits = [1 if tap in taps else 0 for tap in range(TAPS)]
    node_bits = [1 if index == node else 0 for index in range(NODES)]
    bits = (tap_bits[::-1] + [1 - bit for bit in tap_bits[::-1]]
            + node_bits[::-1] + [1 - bit for bit in node_bits[::-1]])
    return int("".join(str(bit) for bit in bits), 2)


def write(path):
    with open(path, "w") as stream:
        for code in range(256):
            stream.write(f"{row(code):0{DIGITS}x}\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: reference.py OUTPUT.hex")
    write(sys.argv[1])
