# ============================================================================
# annotate.py    sizes into named instances of xschem schematics
# ============================================================================

import re
from pathlib import Path

from bonpole import sizes, tomlfile, tuning

INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} (?P<place>[-\d. ]+) \{(?P<attributes>(?:[^{}\\]|\\.)*)\}", re.M)


class AnnotateError(ValueError):
    pass


def metres(value_um):
    """The kit's resistor symbols work out their value in Tcl, which reads no unit suffix."""
    return f"{value_um * 1e-6:.6g}"


def switch_fet_values(fet):
    """{instance: {attribute: value}} of switch_fet.sch for one size."""
    iso_l, iso_w = sizes.isolbox_um(fet)
    return {
        "M1": {"w": f"{fet.width_um:g}u", "ng": str(fet.fingers)},
        "R1": {"w": metres(fet.gate.width_um), "l": metres(fet.gate.length_um)},
        "R2": {"w": metres(fet.body.width_um), "l": metres(fet.body.length_um)},
        "D1": {"l": f"{iso_l:g}u", "w": f"{iso_w:g}u"},
    }


def annotate(text, values, source="schematic"):
    """The schematic text with each named instance's attributes set."""
    missing = {name: dict(attributes) for name, attributes in values.items()}

    def one(match):
        attributes = match.group("attributes")
        name = re.search(r"(?:^|\s)name=(\S+)", attributes)
        if not name or name.group(1) not in missing:
            return match.group(0)
        wanted = missing.pop(name.group(1))
        for key, value in wanted.items():
            attributes, count = re.subn(rf"(^|\s){re.escape(key)}=(\S+)", lambda m: f"{m.group(1)}{key}={value}", attributes, count=1)
            if not count:
                raise AnnotateError(f"{source}: instance {name.group(1)} has no attribute {key}")
        return f"C {{{match.group('symbol')}}} {match.group('place')} {{{attributes}}}"

    result = INSTANCE.sub(one, text)
    if missing:
        raise AnnotateError(f"{source}: no instance named {', '.join(sorted(missing))}")
    return result


def annotate_switch_fet(schematic, size_file, output):
    fet = sizes.read_switch_fet(size_file)
    schematic, output = Path(schematic), Path(output)
    if output.stem != fet.cell:
        raise AnnotateError(f"{output}: the file must be named {fet.cell}.sch after its cell")
    text = annotate(schematic.read_text(), switch_fet_values(fet), str(schematic))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)


def resonator_values(resonator):
    spiral, side = resonator.spiral, metres(resonator.cap_um)
    return {
        "L1": {"w": metres(spiral.w_um), "s": metres(spiral.s_um), "d": metres(spiral.d_um), "nr_r": str(spiral.turns)},
        "C1": {"w": side, "l": side},
    }


def annotate_resonator(schematic, tuning_file, output):
    schematic, output = Path(schematic), Path(output)
    resonator = tuning.read(tuning_file, output.stem)
    text = annotate(schematic.read_text(), resonator_values(resonator), str(schematic))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)


# ----------------------------------------------------------------------------
# Whole switch from sizing.toml
# ----------------------------------------------------------------------------

def sizing_device(sizing, cell):
    table = tomlfile.read(sizing, AnnotateError)
    found = [entry for entry in table.get("device", []) if isinstance(entry, dict) and entry.get("cell") == cell]
    if len(found) != 1:
        raise AnnotateError(f"{sizing}: holds {len(found)} devices named {cell}, not one")
    return sizes.switch_fet(found[0], sizing)


def annotate_sized_fet(schematic, sizing, output):
    schematic, output = Path(schematic), Path(output)
    fet = sizing_device(sizing, output.stem)
    text = annotate(schematic.read_text(), switch_fet_values(fet), str(schematic))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)


def top_values(table, sizing):
    link = table.get("link")
    bleed = table.get("assumption", {}).get("bleed_ohm") if isinstance(table.get("assumption"), dict) else None
    if not isinstance(link, dict) or isinstance(bleed, bool) or not isinstance(bleed, (int, float)):
        raise AnnotateError(f"{sizing}: needs a [link] table and an assumed bleed_ohm")
    try:
        spiral = tuning._spiral(link, sizing)
    except tuning.TuningError as error:
        raise AnnotateError(str(error)) from None
    length = metres(sizes.rhigh_length_um(bleed))
    values = {"L1": {"w": metres(spiral.w_um), "s": metres(spiral.s_um), "d": metres(spiral.d_um), "nr_r": str(spiral.turns)}}
    for name in ("RA", "RT", "RR"):
        values[name] = {"w": metres(sizes.RHIGH_WIDTH_UM), "l": length}
    return values


def annotate_top(schematic, sizing, output):
    schematic, output = Path(schematic), Path(output)
    table = tomlfile.read(sizing, AnnotateError)
    text = annotate(schematic.read_text(), top_values(table, sizing), str(schematic))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
