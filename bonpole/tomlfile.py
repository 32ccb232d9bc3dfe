# ============================================================================
# tomlfile.py    small TOML reader and writer for generated files
# ============================================================================

import math
import tomllib
from pathlib import Path

DIGITS = 7


class TomlError(ValueError):
    pass


def read(path, error=TomlError):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as failure:
        raise error(f"{path}: cannot read ({failure.strerror})") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: not a TOML file ({failure})") from None


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, int):
        return str(item)
    if isinstance(item, float):
        if not math.isfinite(item):
            raise TomlError(f"{item} cannot be written")
        text = f"{item:.{DIGITS}g}"
        return text if any(mark in text for mark in ".e") else text + ".0"
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, (list, tuple)):
        return "[" + ", ".join(value(part) for part in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(part)}" for key, part in item.items()) + "}"
    raise TomlError(f"{item!r} cannot be written")


def pairs(table):
    plain = {key: item for key, item in table.items() if not isinstance(item, list) or not item or not isinstance(item[0], dict)}
    width = max((len(key) for key in plain), default=0)
    return [f"{key:<{width}} = {value(item)}" for key, item in plain.items()]


def dumps(table, first_line):
    """TOML text of a table of tables and arrays of tables, one level deep."""
    lines = [first_line, ""]
    top = {key: item for key, item in table.items() if not isinstance(item, (dict, list))}
    lines += pairs(top)
    for key, item in table.items():
        if isinstance(item, dict):
            lines += ["", f"[{key}]", *pairs(item)]
        elif isinstance(item, list) and item and all(isinstance(part, dict) for part in item):
            for part in item:
                lines += ["", f"[[{key}]]", *pairs(part)]
        elif isinstance(item, list):
            raise TomlError(f"{key}: only arrays of tables stand at the top")
    return "\n".join(lines).replace("\n\n\n", "\n\n") + "\n"


def write(path, table, first_line):
    text = dumps(table, first_line)
    tomllib.loads(text)
    Path(path).write_text(text)
