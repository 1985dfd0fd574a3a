from pathlib import Path


class RunLogError(ValueError):
    pass


def tagged(path, tag):
    """Fields after TAG on every line that starts with it, as lists of strings."""
    path = Path(path)
    if not path.is_file():
        raise RunLogError(f"{path}: no such log")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) < 2:
                raise RunLogError(f"{path}:{number}: '{tag}' line has no values")
            rows.append(fields[1:])
    return rows


def numbers(path, tag, width):
    """Rows of exactly WIDTH floats under TAG; any other shape is an error."""
    rows = []
    for fields in tagged(path, tag):
        if len(fields) != width:
            raise RunLogError(f"{path}: '{tag}' line has {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RunLogError(f"{path}: '{tag}' line does not parse: {' '.join(fields)}") from error
    return rows



def single(path, tag, width):
    """The one row of WIDTH floats under TAG; none, or more than one, is an error."""
    rows = numbers(path, tag, width)
    if len(rows) != 1:
        raise RunLogError(f"{path}: expected one '{tag}' line, found {len(rows)}")
    return rows[0]


def indexed(path, tag, count):
    """Values under TAG keyed by an integer index 0..COUNT-1, each exactly once."""
    values = [None] * count
    for index, value in numbers(path, tag, 2):
        if index != int(index) or not 0 <= index < count:
            raise RunLogError(f"{path}: '{tag}' index {index} outside 0..{count - 1}")
        if values[int(index)] is not None:
            raise RunLogError(f"{path}: '{tag}' index {int(index)} appears twice")
        values[int(index)] = value
    missing = [index for index, value in enumerate(values) if value is None]
    if missing:
        raise RunLogError(f"{path}: '{tag}' lacks {len(missing)} of {count} indices, first {missing[0]}")
    return values


def keyed(path, tag, keys, width=2):
    """One value under TAG for each integer key in KEYS, and for no other.

    With a width over 2 each key carries the list of the width - 1 values after it.
    """
    values = {}
    for key, *rest in numbers(path, tag, width):
        if key != int(key) or int(key) in values:
            raise RunLogError(f"{path}: '{tag}' key {key} is not a whole number or appears twice")
        values[int(key)] = rest[0] if width == 2 else rest
    if sorted(values) != sorted(keys):
        raise RunLogError(f"{path}: '{tag}' has keys {sorted(values)}, expected {sorted(keys)}")
    return values
