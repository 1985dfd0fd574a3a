import importlib.util

import pytest

from conftest import ROOT


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


reference = load("logic_reference", "tests/logic/reference.py")
post_decode = load("post_decode", "benches/post_decode.py")
logic = load("logic_bench", "benches/logic.py")


def unpack(code):
    value = reference.row(code)
    fields = {}
    for name, width in [("sub_en_n", 9), ("sub_en", 9), ("tap_en_n", 33), ("tap_en", 33)]:
        fields[name] = [(value >> bit) & 1 for bit in range(width)]
        value >>= width
    assert value == 0
    return fields


# REFERENCE TABLE

@pytest.mark.parametrize("code, taps, node", [
    (0, {0, 1}, 0), (7, {0, 1}, 7), (8, {1, 2}, 8), (12, {1, 2}, 4), (15, {1, 2}, 1),
    (16, {2, 3}, 0), (231, {28, 29}, 7), (232, {29, 30}, 8), (255, {31, 32}, 1),
])
def test_known_codes(code, taps, node):
    fields = unpack(code)
    assert {tap for tap, bit in enumerate(fields["tap_en"]) if bit} == taps
    assert [index for index, bit in enumerate(fields["sub_en"]) if bit] == [node]


def test_every_code_matches_the_transistor_decode_bench():
    for code in range(256):
        fields = unpack(code)
        wanted = post_decode.expected_outputs(code)
        for name, prefix, size in [("tap_en", "en", 33), ("tap_en_n", "enb", 33),
                                   ("sub_en", "ensub", 9), ("sub_en_n", "ensubb", 9)]:
            assert fields[name] == [wanted[f"{prefix}{index}"] for index in range(size)], (code, name)


def test_table_file(tmp_path):
    path = tmp_path / "expected.hex"
    reference.write(path)
    lines = path.read_text().splitlines()
    assert len(lines) == 256
    assert all(len(line) == 21 for line in lines)
    assert [int(line, 16) for line in lines] == [reference.row(code) for code in range(256)]


@pytest.mark.parametrize("code", [-1, 256])
def test_code_out_of_range(code):
    with pytest.raises(ValueError):
        reference.row(code)


# TESTBENCH OUTPUT

GOOD = """logic_tb: reset_checks = 10
logic_tb: loads = 512
logic_tb: holds = 512
logic_tb: failures = 0
logic_tb: unknowns = 0
logic_tb: done
tests/logic/madstep_ctrl_tb.sv:174: $finish called at 41220000 (1ps)
"""

MISMATCH = """logic_tb: mismatch at 880000 ps, load, expected code 8 en 0, 4 wrong bits, 0 unknown
logic_tb:   sub_en 010000000 sub_en_n 101111111, expected 100000000 011111111
"""


def test_clean_run():
    counts, details = logic.parse(GOOD)
    assert counts == {"reset_checks": 10, "loads": 512, "holds": 512, "failures": 0, "unknowns": 0}
    assert details == []


def test_run_with_mismatches():
    text = MISMATCH + GOOD.replace("failures = 0", "failures = 4").replace("unknowns = 0", "unknowns = 3")
    counts, details = logic.parse(text)
    assert (counts["failures"], counts["unknowns"]) == (4, 3)
    assert details == MISMATCH.splitlines()


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("logic_tb: unknowns = 0\n", ""),
    GOOD.replace("failures = 0", "failures = 0.5"),
    GOOD.replace("failures = 0", "failures = x"),
    GOOD.replace("logic_tb: done\n", ""),
    GOOD.replace("loads = 512", "loads = 511"),
    GOOD.replace("reset_checks = 10", "reset_checks = 0"),
    GOOD + "logic_tb: failures = 0\n",
    GOOD + "logic_tb: checks = 3\n",
    "ERROR: tests/logic/madstep_ctrl_tb.sv:118: $readmemh: Unable to open expected.hex\n" + GOOD,
    GOOD + "FATAL: tests/logic/madstep_ctrl_tb.sv:122:\n",
])
def test_bad_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text)


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_missing_tool_fails(tool, tmp_path, monkeypatch):
    real_which = logic.shutil.which
    monkeypatch.setattr(logic.shutil, "which", lambda name: None if name == tool else real_which(name))
    with pytest.raises(logic.BenchError, match=tool):
        logic.simulate(tmp_path)
