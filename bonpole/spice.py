# ============================================================================
# spice.py    SPICE numbers and logical lines
# ============================================================================
# Standard library only, because extract/pex.py imports it from the kpex venv.

import math
import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

NUMBER         = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
INLINE_COMMENT = re.compile(r";.*|\s\$\s.*")


def number(text):
    """The value of a SPICE number such as 1.5f or 2meg, or None."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def logical_lines(text, source, error):
    """(line number, line) of each statement, comments dropped and continuations joined."""
    lines = []
    for count, line in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise error(f"{source}:{count}: a continuation line opens the file")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((count, line))
    return lines
