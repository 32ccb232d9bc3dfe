# bonpole

bonpole sizes millimetre-wave switches on IHP SG13G2 from closed-form two-port
equations and from device values fitted to ngspice operating points, and it
records why each size was chosen. Two blocks on one die prove it: `tr_switch`,
an asymmetric SPDT transmit/receive switch for a 39 GHz TDD link, and
`bandgap`, a sub-1 V current-mode reference on the same 1.2 V supply.

Every switch device is an `sg13_lv_nmos` of 0.13 um length inside an
`isolbox`. Its gate is fed through an `rhigh` resistor, and its isolated p-well
is returned to VSS through a second `rhigh`. The deep n-well ring is tied to
VDD and a closed p+ substrate ring tied to VSS surrounds the device. Two such
cells are drawn so far, `switch_fet_w20` and `switch_fet_w60`, with 20 um and
60 um of total width in fingers of 2 um. One shunt resonator is drawn too,
`resonator_w60`, an `inductor2` in parallel with a `cap_cmim` tuned to the
off 60 um device. The whole switch is sized, drawn as a schematic and laid
out, the reference is not built yet, and `signoff/pending` lists every open
part.

The tool's two-port algebra (`bonpole/twoport.py`) cascades lumped elements
and solves the three-port switch both as cascades and as a nodal matrix.
`bonpole fit` models each switch device as a pi section fitted to ngspice at
every corner and temperature of the locked limits, and writes
`designs/tr_switch/fit.toml`. `doc/sizing_method.rst` gives the equations,
the fit and their comparisons with scikit-rf and ngspice.

The kit has no inductor model, so `bonpole inductor` writes one,
`models/inductor2.lib`, on the stated assumption of Q = 15 at 39 GHz, and
signoff passes it to every simulation. `bonpole tune` sizes each resonator's
capacitor against the fitted device and writes `designs/tr_switch/tuning.toml`.
`doc/resonator.rst` gives the model, the example and its resonance.

`bonpole size tr_switch` sizes the whole switch: the five devices, the
three shunt resonators, the link coil between the receive shunts and the
three RF lines, against every sparam row and the two rows derived from the
switching row, at all nine corner and temperature points and with planned
layout terms. It writes `designs/tr_switch/sizing.toml` with the row that
bounds each size and the margin of every row. The top schematic
`designs/tr_switch/tr_switch.sch` (symbol `tr_switch.sym`) holds the
devices, the resonators, the link coil, the TXEN inverters and a bleed
resistor at each RF port, and the testbench `benches/sparam/sparam.sch`
prints the sparam figures of both modes. `doc/switch_sizing.rst` gives the
network, the planned terms, the sizes and their comparison with ngspice.

The drawn cells are extracted by the project itself with KLayout-PEX, because
Magic cannot extract an isolbox or an inductor, and signoff simulates those
netlists. The netlist of the whole switch is reduced by kpex's own TICER
(τ = 0.1 ps, at most 20 resistors a node) into `build/extract/tr_switch.spice`,
which signoff and every bench simulate, and the full netlist stays beside it
as `build/extract/tr_switch_full.spice` for the tools that read its wire
nodes. `bonpole wiring` compares each extracted device cell with its
schematic and writes `designs/tr_switch/extraction.toml`, and
`bonpole resonance` simulates each resonator against its closed form and
writes `designs/tr_switch/resonance.toml`. `doc/extraction.rst` describes the
extraction, its ports, the wiring of each cell and the substrate ring check.

`designs/tr_switch/tr_switch_layout.py` draws the whole switch from
`sizing.toml` and writes, beside the layout, the inductance of every drawn RF
line, lead and ground strap into `build/extract/tr_switch.lines.toml`. The
sparam bench is a `command` bench, `benches/sparam/extracted.py`, that puts
those inductances into a copy of the extraction before it simulates.
`doc/switch_layout.rst` gives the floorplan, the lines, the checks and the
rows after extraction. The p1db, switching and control benches are command
benches on the same copy, and `doc/switch_benches.rst` gives their methods
and figures; `bonpole bench` runs any of them outside signoff on a chosen
netlist and point. `bonpole parasitics tr_switch` reads the full extraction and
the lines file and writes every layout term of the sizing network with its
drawn value into `designs/tr_switch/parasitics.toml`, which `bonpole size`
uses in place of its planned terms. On those terms the tool takes a second
device fit, `bonpole fit-drawn`, made at `pre_layout=0` as the extraction
writes its devices, with the isolbox ring, the body and the gate as ports
(`designs/tr_switch/fit_drawn.toml`), and solves the switch by nodes as the
sparam bench sees the extraction; `doc/sizing_method.rst` compares the tool
on those terms with ngspice on the extraction.

## 1. Use

Two commands set up and run everything on a fresh machine.

| command     | does |
|-------------|------|
| `make`      | makes the Python environments and the inductor model, annotates the schematics from their size files, netlists them with xschem, draws the layouts under `build/`, extracts them, and runs `bonpole fit`, `bonpole tune`, `bonpole wiring` and `bonpole resonance` when their inputs change |
| `make size` | reruns `bonpole size tr_switch` on the committed `designs/tr_switch/parasitics.toml`, from the committed sizing, and rewrites `designs/tr_switch/sizing.toml`; `make` never does, and a unit test holds the committed file to a fresh run |
| `make resize` | closes the sizing against the drawn switch: in at most three passes it builds, runs `bonpole parasitics tr_switch` on the extraction, sizes again and stops once nothing moves, recording each pass in `designs/tr_switch/resize.toml`; it refuses a pass whose search used up its evaluations, and ends with `bonpole resize-check`, the sparam bench on the full extraction at all nine points, which refuses a settled sizing that misses a row at any of them and records the inductor model at Q = 10 and Q = 20 at ss and 125 °C beside it |
| `make rescaled` | writes a changed `designs/tr_switch/sizing.toml` into the annotated schematic and into the switch devices of the built extraction, on the drawn wiring and without redrawing; the sizing faults build with it |
| `make isolation` | extracts the whole switch as drawn, even where kpex's LVS finds it unlike its schematic, and runs the sparam deck on it at ss and 125 °C; it fails below the isolation_tx row and stands in for signoff on a layout open |
| `make test` | runs the unit tests and cross-checks, the kit's LVS deck on the drawn cells and the whole switch, the substrate ring check on the switch device cells and the whole switch, and `signoff run signoff/tr_switch.toml`, then prints `signoff/pending` |

Sizes live in `designs/tr_switch/cells/*.toml`. `bonpole annotate` writes them
into a copy of `designs/tr_switch/switch_fet.sch`, and the layout generator
`designs/tr_switch/switch_fet_layout.py` reads the same file, so a changed size
reaches the schematic and the layout in one build. A resonator is asked for in
`designs/tr_switch/resonators/*.toml` (its inductor and the device it tunes),
and its schematic and layout are made from the tuned sizes in
`designs/tr_switch/tuning.toml`.
The sizes of the whole switch live in `designs/tr_switch/sizing.toml`. `make`
writes them into a copy of `switch_fet.sch` for each device role, a copy of
`resonator.sch` for each shunt resonator and a copy of `tr_switch.sch`, each
under `build/xschem/` with a symbol of the role's own name, and netlists the
top and the sparam testbench from there.

## 2. Sign-off

The project's sign-off is the machine's `signoff` command. Its last line is
the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`. The specification
tables in `signoff/*.limits.toml` are locked copies and are never edited.

signoff 1.6c cannot read an `isolbox` in a schematic, so its `lvs` check fails
on every isolated cell. That row stays open with a `tool:` reason, and
`extract/deck_lvs.py` stands in. It runs the kit's KLayout LVS deck and
checks on the drawn layers that each isolbox ring is tied to VDD, which that
deck cannot see. The resonator cell has no isolbox and passes signoff's own
`lvs`.

## 3. Tools

The project needs the tools below. All but the Python packages come with the
machine.

| tool | version used | for |
|------|--------------|-----|
| `signoff` | 1.6c | sign-off: DRC, LVS, extraction, specification rows and faults |
| IHP SG13G2 PDK | 0.3.0, in `$PDK_ROOT/ihp-sg13g2` | models, PCells, DRC and LVS decks, xschem symbols |
| xschem | 3.4.7 | schematics and netlists |
| KLayout | 0.30 | layout generators and the kit's decks |
| ngspice | 45 | device decks and benches |
| Python | 3.11 | the `bonpole` package, with NumPy, the `klayout` module, pytest and scikit-rf (tests only) pinned in `pyproject.toml` |
| Python | 3.12, from `/root/.pyenv/versions/3.12*` (`make PYTHON312=...` names another) | KLayout-PEX, which needs it |
| KLayout-PEX (`kpex`) | 0.6.12, from PyPI into `build/kpex` | the own RC extraction, named in `extract/kpex.toml` |

The plan names xschem 3.4, and the machine has 3.4.7. The `klayout` module is
taken from PyPI at 0.30.12 so that the virtual environment can run the kit's
LVS deck, while the `klayout` program on the machine is 0.30.8.
