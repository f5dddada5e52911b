"""SPICE numbers with their scale letter, such as 2175u, 1.5f, 2k, 3e-3 or 100ns"""

import re

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text, unit=""):
    """The value of a SPICE number; unit is a letter that may follow the scale, such as s"""
    tail = f"(?:{re.escape(unit)})?" if unit else ""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumkg]?)" + tail, text.lower())
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)
