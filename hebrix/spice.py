# SPICE numbers

import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)(?:ohms?|m)?")


def number(text):
    """A SPICE value with its scale suffix; anything else raises ValueError."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SCALE[match[2]]
