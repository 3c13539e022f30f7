ROWS = 16
COLS = 16


class MapError(ValueError):
    """A garbled bit map; the message names the file and the line at fault."""


def parse_map(text, name="<map>"):
    """Return the map as a list of 16 lists of 16 ints, or raise MapError naming the line at fault."""
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()                      # one final newline ends the last line
    if not lines:
        raise MapError(f"{name}: line 1: empty file, expected {ROWS} lines of {COLS} bits")
    bits = []
    for number, line in enumerate(lines, start=1):
        line = line.rstrip("\r")
        if number > ROWS:
            raise MapError(f"{name}: line {number}: more than {ROWS} lines")
        bad = [ch for ch in line if ch not in "01"]
        if bad:
            raise MapError(f"{name}: line {number}: character {bad[0]!r} is not 0 or 1")
        if len(line) != COLS:
            raise MapError(f"{name}: line {number}: {len(line)} characters, expected {COLS}")
        bits.append([int(ch) for ch in line])
    if len(bits) != ROWS:
        raise MapError(f"{name}: line {len(bits) + 1}: missing, expected {ROWS} lines, got {len(bits)}")
    return bits


def read_map(path):
    """Read a bit map file; a file that cannot be read or decoded is a MapError too."""
    try:
        with open(path, encoding="ascii", newline="") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as err:
        raise MapError(f"{path}: line 1: cannot be read ({err.__class__.__name__}: {err})") from err
    return parse_map(text, str(path))


def format_map(bits):
    """The text of a map, one row a line, with a final newline."""
    if len(bits) != ROWS or any(len(row) != COLS for row in bits):
        raise MapError("format_map: a map has 16 rows of 16 bits")
    return "".join("".join(str(int(b)) for b in row) + "\n" for row in bits)
