import pytest

from madstep.runlog import RunLogError, indexed, keyed, numbers, single


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_indexed_in_any_order(tmp_path):
    path = write(tmp_path, "noise\ndac_level 1 0.351\ndac_level 0 0.350\nother 3\n")
    assert indexed(path, "dac_level", 2) == [0.350, 0.351]


def test_missing_index_fails(tmp_path):
    path = write(tmp_path, "dac_level 0 0.350\n")
    with pytest.raises(RunLogError, match="lacks 1 of 2"):
        indexed(path, "dac_level", 2)


def test_repeated_index_fails(tmp_path):
    path = write(tmp_path, "dac_level 0 0.350\ndac_level 0 0.351\n")
    with pytest.raises(RunLogError, match="twice"):
        indexed(path, "dac_level", 2)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "dac_level 0 0.350\ndac_level 1 nan?\n")
    with pytest.raises(RunLogError, match="does not parse"):
        indexed(path, "dac_level", 2)


def test_empty_value_fails(tmp_path):
    # ngspice prints an empty field when a vector is missing
    path = write(tmp_path, "headroom 0.5\nheadroom\n")
    with pytest.raises(RunLogError, match="no values"):
        numbers(path, "headroom", 1)


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunLogError, match="no such log"):
        numbers(tmp_path / "absent.log", "x", 1)


def test_keyed_needs_every_key(tmp_path):
    path = write(tmp_path, "delay_threshold 25 0.378\ndelay_threshold 230 0.579\n")
    assert keyed(path, "delay_threshold", (230, 25)) == {25: 0.378, 230: 0.579}
    with pytest.raises(RunLogError, match="expected"):
        keyed(path, "delay_threshold", (25, 230, 231))


def test_keyed_with_several_values(tmp_path):
    path = write(tmp_path, "supply_trip 132 0.4836 1.17E-05\nsupply_trip 128 0.4797 4.33E-05\n")
    assert keyed(path, "supply_trip", (128, 132), 3) == {128: [0.4797, 4.33e-5], 132: [0.4836, 1.17e-5]}
    with pytest.raises(RunLogError, match="fields"):
        keyed(path, "supply_trip", (128, 132))


# SINGLE ROW

def test_single_row(tmp_path):
    log = write(tmp_path, "noise\nstring_ends 0.35 0.606\n")
    assert single(log, "string_ends", 2) == [0.35, 0.606]


@pytest.mark.parametrize("text", ["noise\n", "string_ends 0.35 0.606\nstring_ends 0.35 0.607\n"])
def test_single_row_absent_or_repeated(tmp_path, text):
    log = write(tmp_path, text)
    with pytest.raises(RunLogError):
        single(log, "string_ends", 2)


def test_single_row_garbled(tmp_path):
    log = write(tmp_path, "string_ends 0.35 high\n")
    with pytest.raises(RunLogError):
        single(log, "string_ends", 2)
