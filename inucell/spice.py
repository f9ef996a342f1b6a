# SPICE netlist text

import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class SpiceError(ValueError):
    """A netlist line or value that cannot be read."""


def parse_value(text):
    """A SPICE number with an optional scale suffix; quotes around it are dropped."""
    match = VALUE.match(text.strip().strip("'\""))
    if not match:
        raise SpiceError(f"not a SPICE value: {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def net_of(piece):
    """The net of an extracted wire piece (NET__...)."""
    return piece.split("__", 1)[0]


def cards(path):
    """Lines of a netlist with continuations joined, as (line number, fields); comments dropped."""
    out = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if not out:
                raise SpiceError(f"{path.name} line {number} continues nothing")
            rest = [fields[0][1:]] if len(fields[0]) > 1 else []
            out[-1][1].extend(rest + fields[1:])
            continue
        out.append((number, fields))
    return out
