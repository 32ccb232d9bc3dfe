# ============================================================================
# tank_change.py    one tank moved, tool against the extraction
# ============================================================================

import argparse
import dataclasses
import re
import sys
from pathlib import Path

from bonpole import lines, ngspice, switch

ROOT    = Path(__file__).resolve().parents[2]
DESIGN  = ROOT / "designs/tr_switch"
FIGURES = ("il_tx_db", "il_rx_db", "rl_tx_db", "rl_rx_db", "iso_tx_rx_db")


def worst(figures):
    return {name: float(values.max() if name.startswith("il") else values.min()) for name, values in figures.items()}


def moved_netlist(text, net, tank):
    """The extraction with the coil and cap of the resonator on net set to tank; both must be found once."""
    found, rows = 0, []
    for row in text.splitlines():
        words = row.split()
        if len(words) > 4 and words[4] == "inductor2" and words[1].split(".")[0] == net and words[2].startswith("VSS"):
            row = re.sub(r"\bd=\S+", f"d={tank.spiral.d_um * 1e-6:.6g}", row)
            row = re.sub(r"\bnr_r=\S+", f"nr_r={tank.spiral.turns}", row)
            found += 1
        elif len(words) > 3 and words[3] == "cap_cmim" and words[1].split(".")[0] == net:
            side = f"{tank.cap_um * 1e-6:.6g}"
            row = re.sub(r"\bw=\S+", f"w={side}", re.sub(r"\bl=\S+", f"l={side}", row))
            found += 1
        rows.append(row)
    if found != 2:
        raise SystemExit(f"tank_change: found {found} resonator parts on {net}, not a coil and a cap")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tank_change")
    parser.add_argument("role", choices=switch.SHUNTS)
    parser.add_argument("step", type=int, help="grid steps of the tank's resonance target")
    parser.add_argument("--folder", required=True, help="run folder")
    args = parser.parse_args(argv)

    key = ("ss", 125.0)
    inputs = switch.read_inputs(ROOT / "signoff/tr_switch.limits.toml", DESIGN / "fit.toml", DESIGN / "extraction.toml",
                                DESIGN / "resonance.toml", DESIGN / "parasitics.toml", DESIGN / "fit_drawn.toml")
    design = switch.read(DESIGN / "sizing.toml")
    search = switch.Search(inputs, design)
    target = switch.TANK_TARGETS_HZ[search.start_targets[args.role] + args.step]
    tank = switch.choose_drawn_tank(inputs.rings[switch.TUNE_POINT], design.width_um(args.role), inputs.layout,
                                    search.candidates, args.role, target)
    moved = dataclasses.replace(design, tanks={**design.tanks, args.role: tank})
    before = design.tanks[args.role]
    print(f"tank_change: {args.role} coil d {before.spiral.d_um:g} um and cap {before.cap_um:g} um to coil d "
          f"{tank.spiral.d_um:g} um and cap {tank.cap_um:g} um, target {target / 1e9:g} GHz")
    tool = [worst(switch.point_figures(each, inputs, key)) for each in (design, moved)]

    corners, _ = ngspice.read_limits(ROOT / "signoff/tr_switch.limits.toml")
    corner = next(corner for corner in corners if corner.name == key[0])
    text = (ROOT / "build/extract/tr_switch.spice").read_text()
    spice = []
    for name, body in (("before", text), ("after", moved_netlist(text, switch.NODE_NETS[args.role], tank))):
        folder = lines.run_folder(Path(args.folder) / name, ".tank_change", "tank_change.py")
        netlist = folder / "tr_switch.spice"
        netlist.write_text(body)
        environment = lines.own_environment(folder, netlist, corner, key[1], ROOT / "models/inductor2.lib")
        result = lines.bench(ROOT / "build/benches/sparam.spice", ROOT / "build/extract/tr_switch.lines.toml",
                             ROOT / "build/netlist/tr_switch.spice", environment)
        if result.withheld:
            raise SystemExit(f"tank_change: {result.withheld}")
        spice.append({name: float(value) for name, value in result.values})

    for figure in FIGURES:
        change_tool, change_spice = tool[1][figure] - tool[0][figure], spice[1][figure] - spice[0][figure]
        print(f"{figure:14s} tool {change_tool:+.4f} dB, ngspice {change_spice:+.4f} dB, "
              f"difference {change_tool - change_spice:+.4f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
