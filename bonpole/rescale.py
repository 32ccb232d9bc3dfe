# ============================================================================
# rescale.py    sized switch devices written into a built extraction
# ============================================================================
# A what-if of a changed sizing.toml on the drawn wiring. Each switch device
# of the extraction is written as slices, one for each drawn finger with
# m = 1/(drawn fingers), so a new width and finger count go into every slice
# and the slices still add up to one device of the new size.

import math
from pathlib import Path

from bonpole import sizes, spice, tomlfile

MODEL  = "sg13_lv_nmos"
BODY   = "_body"
HEADER = "* switch devices rescaled by bonpole rescale from"


class RescaleError(ValueError):
    pass


def devices(sizing):
    """{instance: SwitchFet} of every [[device]] of a sizing file."""
    sizing = Path(sizing)
    table = tomlfile.read(sizing, RescaleError)
    entries = table.get("device")
    if not isinstance(entries, list) or not entries:
        raise RescaleError(f"{sizing}: no [[device]] tables")
    found = {}
    for entry in entries:
        instance = entry.get("instance") if isinstance(entry, dict) else None
        if not isinstance(instance, str) or not instance.isidentifier():
            raise RescaleError(f"{sizing}: a [[device]] has no instance name ({instance!r})")
        if instance.casefold() in found:
            raise RescaleError(f"{sizing}: the instance {instance} is sized twice")
        try:
            found[instance.casefold()] = (instance, sizes.switch_fet(entry, sizing))
        except sizes.SizeError as error:
            raise RescaleError(str(error)) from None
    return found


def _values(words):
    return {word.split("=", 1)[0].lower(): (position, word.split("=", 1)[1])
            for position, word in enumerate(words) if "=" in word}


def rescale(text, sized, source="netlist"):
    """(text, [(instance, drawn fingers, new fingers)]) with every switch device at its new size."""
    rows = text.splitlines()
    slices = {}
    for index, row in enumerate(rows):
        words = row.split()
        if not words or words[0][0] not in "Xx":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if not nets or nets[-1].lower() != MODEL:
            continue
        if len(nets) != 5:
            raise RescaleError(f"{source}:{index + 1}: {words[0]} is no {MODEL} with four terminals")
        body = nets[3].split(".")[0].lstrip("\\")
        if body.casefold().endswith(BODY):
            slices.setdefault(body[:-len(BODY)].casefold(), []).append(index)

    unknown = sorted(slices.keys() - sized.keys())
    if unknown:
        raise RescaleError(f"{source}: the switch devices on {', '.join(unknown)} are not in the sizing")
    missing = sorted(name for key, (name, _) in sized.items() if key not in slices)
    if missing:
        raise RescaleError(f"{source}: holds no {MODEL} on the body of {', '.join(missing)}")

    changes = []
    for key, indices in slices.items():
        name, fet = sized[key]
        before = set()
        for index in indices:
            words = rows[index].split()
            values = _values(words)
            if any(part not in values for part in ("w", "ng", "m")):
                raise RescaleError(f"{source}:{index + 1}: {words[0]} needs w, ng and m")
            fingers, share = spice.number(values["ng"][1]), spice.number(values["m"][1])
            if fingers is None or fingers % 1 or fingers < 1 or not share or not math.isclose(share * len(indices), 1, rel_tol=1e-6):
                raise RescaleError(f"{source}:{index + 1}: {words[0]} of {name} is not one of {len(indices)} slices "
                                   f"of one device, each with m = 1/{len(indices)}")
            before.add(int(fingers))
            words[values["w"][0]] = f"w={fet.width_um * 1e-6:.6g}"
            words[values["ng"][0]] = f"ng={fet.fingers}"
            rows[index] = " ".join(words)
        if len(before) != 1:
            raise RescaleError(f"{source}: the slices of {name} differ in their finger count")
        changes.append((name, before.pop(), fet.fingers))
    return "\n".join(rows) + "\n", sorted(changes)


def rescale_files(sizing, netlists):
    """Rewrite each netlist in place at the sizes of the sizing file."""
    sized = devices(sizing)
    done = []
    for path in map(Path, netlists):
        try:
            text = path.read_text()
        except OSError as error:
            raise RescaleError(f"{path}: cannot read the extraction ({error.strerror})") from None
        rows = [row for row in text.splitlines() if not row.startswith(HEADER)]
        changed, changes = rescale("\n".join(rows), sized, str(path))
        note = f"{HEADER} {sizing}: " + ", ".join(f"{name} {before} to {after} fingers" for name, before, after in changes)
        lines = changed.splitlines()
        path.write_text("\n".join(lines[:1] + [note] + lines[1:]) + "\n")
        done.append((path, changes))
    return done
