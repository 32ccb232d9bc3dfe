# ============================================================================
# test_pex.py    KLayout-PEX extraction of the switch cells
# ============================================================================

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bonpole import ngspice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "extract"))

import pex  # noqa: E402

CASES   = Path(__file__).parent / "cases" / "pex"
KPEX_PY = ROOT / "build/kpex/bin/python"
CELL    = "switch_fet_w20"
GDS     = ROOT / "build/gds" / f"{CELL}.gds"
NETLIST = ROOT / "build/netlist" / f"{CELL}.spice"
PORTS   = ["D", "S", "G", "VDD", "VSS"]
SUMMARY = re.compile(rf"^pex {CELL}: [\d.]+ fF of wiring in \d+ C and \d+ R, kpex LVS match, [\d.]+ core-s$", re.M)


def built():
    if not KPEX_PY.is_file():
        pytest.fail(f"{KPEX_PY} is missing; run make build/kpex/done")
    for path in (GDS, NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")


def site_packages():
    built()
    done = subprocess.run([KPEX_PY, "-c", "import sysconfig; print(sysconfig.get_paths()['purelib'])"],
                          capture_output=True, text=True, check=True)
    return Path(done.stdout.strip())


def config(folder, **changes):
    table = pex.tomllib.loads(pex.CONFIG.read_text()) | changes
    path = folder / "kpex.toml"
    path.write_text("".join(f"{key} = {json.dumps(value)}\n" for key, value in table.items()))
    return path


def run(folder, config_path=None, gds=GDS, netlist=NETLIST, *extra):
    built()
    command = [KPEX_PY, ROOT / "extract/pex.py", "--gds", gds, "--netlist", netlist, "--cell", CELL,
               "--folder", folder / "run", "--output", folder / f"{CELL}.spice", *extra]
    if config_path:
        command += ["--config", config_path]
    return subprocess.run(command, capture_output=True, text=True, timeout=pex.KPEX_MINUTES * 60, cwd=ROOT)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pex")
    return folder, run(folder)


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_missing_technology_file(tmp_path):
    done = run(tmp_path, config(tmp_path, technology="klayout_pex_protobuf/nokit_tech.pb.json"))
    assert done.returncode == 1
    assert done.stdout.strip() == f"pex: technology file {site_packages() / 'klayout_pex_protobuf/nokit_tech.pb.json'} does not exist"
    assert not (tmp_path / f"{CELL}.spice").exists()


def test_missing_lvs_deck(tmp_path):
    done = run(tmp_path, config(tmp_path, lvs_deck="klayout_pex/pdk/nokit/nokit.lvs"))
    assert done.returncode == 1
    assert done.stdout.strip() == f"pex: LVS deck {site_packages() / 'klayout_pex/pdk/nokit/nokit.lvs'} does not exist"


def test_missing_config(tmp_path):
    done = run(tmp_path, tmp_path / "none.toml")
    assert done.returncode == 1 and "cannot read" in done.stdout


def test_garbled_config(tmp_path):
    (tmp_path / "kpex.toml").write_text("version = 0.6.12 technology\n")
    done = run(tmp_path, tmp_path / "kpex.toml")
    assert done.returncode == 1 and "does not parse" in done.stdout


def test_config_without_deck(tmp_path):
    path = config(tmp_path)
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("lvs_deck")))
    done = run(tmp_path, path)
    assert done.returncode == 1 and "needs lvs_deck" in done.stdout


def test_other_kpex_version(tmp_path):
    done = run(tmp_path, config(tmp_path, version="0.6.11"))
    assert done.returncode == 1 and "0.6.12 is installed" in done.stdout


def test_missing_layout(tmp_path):
    done = run(tmp_path, gds=tmp_path / "none.gds")
    assert done.returncode == 1
    assert done.stdout.strip() == f"pex: {tmp_path / 'none.gds'} does not exist"


# ----------------------------------------------------------------------------
# Named files in force
# ----------------------------------------------------------------------------

def test_named_technology_file_is_read(tmp_path):
    """A copy with a layer declared twice, which kpex refuses in the run folder's file built from it."""
    table = json.loads((site_packages() / pex.tomllib.loads(pex.CONFIG.read_text())["technology"]).read_text())
    table["layers"].append(dict(table["layers"][0]))
    technology = tmp_path / "doubled_tech.pb.json"
    technology.write_text(json.dumps(table))
    done = run(tmp_path, config(tmp_path, technology=str(technology)))
    assert done.returncode == 1 and "kpex exited with status 1" in done.stdout
    assert f"Names have to be unique, but in {tmp_path / 'run/tech.pb.json'}" in (tmp_path / "run/kpex.log").read_text()


def test_named_lvs_deck_is_run(tmp_path):
    deck = tmp_path / "stop.lvs"
    deck.write_text('raise "deliberate stop of the named deck"\n')
    done = run(tmp_path, config(tmp_path, lvs_deck=str(deck)))
    assert done.returncode == 1
    logs = list((tmp_path / "run/kpex").glob(f"*/{CELL}_lvs.log"))
    assert len(logs) == 1 and f"In {deck}: deliberate stop of the named deck" in logs[0].read_text()


# ----------------------------------------------------------------------------
# Schematic in kpex's form
# ----------------------------------------------------------------------------

def test_fingers_become_devices():
    text = ".subckt c D S\nMM1 D g S b sg13_lv_nmos w=20u l=0.13u ng=10 m=1\n.ends\n"
    lines = [line for line in pex.finger_netlist(text, "c.cdl").splitlines() if line.startswith("M")]
    assert len(lines) == 10
    assert lines[0] == "MM1_1 D g S b sg13_lv_nmos w=2e-06 l=0.13u ng=1 m=1"


def test_copies_multiply_fingers():
    text = "MM1 D g S b sg13_lv_nmos w=4u l=0.13u ng=2 m=3\n"
    assert len(pex.finger_netlist(text, "c.cdl").splitlines()) == 6


@pytest.mark.parametrize("parameters", ["w=20u l=0.13u ng=2.5", "l=0.13u ng=2", "w=20u l=0.13u ng=0"])
def test_unusable_fingers_fail(parameters):
    with pytest.raises(pex.PexError, match="needs a width and whole ng and m"):
        pex.finger_netlist(f"MM1 D g S b sg13_lv_nmos {parameters}\n", "c.cdl")


# ----------------------------------------------------------------------------
# Port attachment
# ----------------------------------------------------------------------------

def case(name):
    return pex.read_netlist((CASES / name).read_text(), name)["cell"]


def test_ports_at_pins_pass():
    assert pex.unattached_ports(case("attached.spice"), PORTS) == []


@pytest.mark.parametrize("name, port", [
    ("source_terminal.spice", "S"),
    ("drain_terminal.spice",  "D"),
    ("resistor_end.spice",    "VSS"),
    ("no_resistor_end.spice", "S"),
])
def test_port_off_its_pin_fails(name, port):
    assert pex.unattached_ports(case(name), PORTS) == [f"port {port} of cell is not attached at its label"]


def test_port_on_bulk_passes():
    assert pex.unattached_ports(case("bulk_terminal.spice"), PORTS) == []


def test_unmapped_device_fails():
    with pytest.raises(pex.PexError, match="mystery_device, which the port check does not map"):
        pex.unattached_ports(case("unmapped.spice"), PORTS)


@pytest.mark.parametrize("name, message", [
    ("garbled.spice",   "'L1' is no element"),
    ("bad_value.spice", "no two-node C with a value"),
])
def test_unreadable_netlist_fails(name, message):
    with pytest.raises(pex.PexError, match=message):
        case(name)


def test_values_and_continuations():
    circuit = case("attached.spice")
    capacitors = [element.value for element in circuit.elements if element.name.startswith("C")]
    assert capacitors == pytest.approx([0.0964559e-15, 1.5e-15, 0.25e-15], rel=1e-9, abs=0)
    assert [element.model for element in circuit.elements if element.model][-1] == "sg13_lv_nmos"


def test_written_port_order():
    text = (CASES / "attached.spice").read_text()
    lines = pex.written(text, "cell", PORTS, "0.6.12").splitlines()
    assert lines[0] == "* cell, extracted by kpex 0.6.12 through extract/pex.py"
    assert ".subckt cell D S G VDD VSS" in lines
    assert "X$4 D.P0.nSD \\$3.P1.GatPoly S.P0.nSD body sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 pre_layout=0 m=1" in lines


# ----------------------------------------------------------------------------
# Fingers as shares of their device
# ----------------------------------------------------------------------------

FINGERS = [
    "X1 D.P0.nSD g.P1.GatPoly S.P0.nSD b sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06",
    "X2 S.P0.nSD g.P2.GatPoly D.P0.nSD b sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06",
    "X3 D.P1.nSD g.P3.GatPoly S.P1.nSD b sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06",
]


def test_fingers_become_shares():
    lines = pex.slices(list(FINGERS), "case")
    assert lines[0] == "X1 D.P0.nSD g.P1.GatPoly S.P0.nSD b sg13_lv_nmos w=6e-06 l=1.3e-07 ng=3 pre_layout=0 m=0.333333333333"
    assert all(" w=6e-06 " in line and " ng=3 " in line and " as=" not in line for line in lines)
    assert sum(float(line.rsplit("m=", 1)[1]) for line in lines) == pytest.approx(1.0)


def test_devices_on_other_nets_stay_apart():
    other = "X4 e.P0.nSD h.P1.GatPoly f.P0.nSD b sg13_lv_nmos w=5e-06 l=1.3e-07 as=1e-12 ad=1e-12 ps=1e-05 pd=1e-05"
    lines = pex.slices([*FINGERS, other], "case")
    assert lines[3] == "X4 e.P0.nSD h.P1.GatPoly f.P0.nSD b sg13_lv_nmos w=5e-06 l=1.3e-07 ng=1 pre_layout=0 m=1"
    assert " ng=3 " in lines[0]


@pytest.mark.parametrize("change", [("w=2e-06 l", "w=1e-06 l"), ("l=1.3e-07", "ng=2 l=1.3e-07"), ("l=1.3e-07", "m=2 l=1.3e-07"),
                                    ("w=2e-06 ", "")])
def test_unreadable_fingers_fail(change):
    fingers = list(FINGERS)
    fingers[1] = fingers[1].replace(*change)
    with pytest.raises(pex.PexError):
        pex.slices(fingers, "case")


def s21_db(tmp_path, name, body, gate):
    deck = "\n".join([
        f"{name} between 50 ohm ports",
        ngspice.header(ngspice.Corner("tt", "tt", 1.2), 27),
        ".subckt dut D S g b", *body, ".ends",
        "X1 p1 p2 g 0 dut",
        f"VG g 0 {gate}",
        "V1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 p2 0 dc 0 ac 0 portnum 2 z0 50",
        ".control", "op", "sp lin 3 38e9 40e9", "let loss = db(S_2_1)", "let value = loss[1]",
        'echo "s21_db = $&value"', ".endc", ".end"]) + "\n"
    return ngspice.run(deck, tmp_path / f"{name}_{gate}", wanted=["s21_db"])["s21_db"]


@pytest.mark.parametrize("gate", ["0", "1.2"])
def test_shares_simulate_as_the_drawn_device(tmp_path, gate):
    """Second simulation: the shares of three fingers against the schematic's device."""
    shares = [line.replace(".P0.nSD", "").replace(".P1.nSD", "") for line in pex.slices(list(FINGERS), "case")]
    shares = [re.sub(r"g\.P\d\.GatPoly", "g", line).replace("pre_layout=0", "pre_layout=1") for line in shares]
    drawn = s21_db(tmp_path, "drawn", ["X1 D g S b sg13_lv_nmos w=6u l=0.13u ng=3"], gate)
    shared = s21_db(tmp_path, "shares", shares, gate)
    split = s21_db(tmp_path, "split", [re.sub(r"\.P\d\.\w+", "", line) for line in FINGERS], gate)
    assert shared == pytest.approx(drawn, abs=1e-6)
    assert abs(split - drawn) > 0.01


# ----------------------------------------------------------------------------
# Drawn cell
# ----------------------------------------------------------------------------

def test_drawn_cell_extracts(extracted):
    folder, done = extracted
    assert done.returncode == 0, done.stdout + done.stderr
    assert SUMMARY.search(done.stdout), done.stdout
    lines = (folder / f"{CELL}.spice").read_text().splitlines()
    assert lines[0] == f"* {CELL}, extracted by kpex 0.6.12 through extract/pex.py"
    assert f".subckt {CELL} {' '.join(PORTS)}" in lines
    assert any(" body " in line for line in lines if line.startswith("X"))


# ----------------------------------------------------------------------------
# Layout unlike its schematic
# ----------------------------------------------------------------------------

def fewer_fingers(folder):
    """The cell's schematic with one finger of 2 um fewer than the layout draws."""
    path = folder / "fewer_fingers.spice"
    text = NETLIST.read_text() if NETLIST.is_file() else ""
    changed = text.replace("w=20u l=0.13u ng=10", "w=18u l=0.13u ng=9")
    if changed == text:
        pytest.fail(f"{NETLIST} holds no device of w=20u and ng=10; run make first")
    path.write_text(changed)
    return path


def test_mismatch_refused(tmp_path):
    done = run(tmp_path, None, GDS, fewer_fingers(tmp_path))
    assert done.returncode == 1
    assert done.stdout.startswith(f"pex: kpex's LVS finds that {CELL} does not match its schematic"), done.stdout
    assert not (tmp_path / f"{CELL}.spice").exists()


def test_mismatch_written_as_drawn(tmp_path):
    done = run(tmp_path, None, GDS, fewer_fingers(tmp_path), "--as-drawn")
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"pex: written as drawn, kpex's LVS finds that {CELL} does not match its schematic" in done.stdout
    assert re.search(rf"^pex {CELL}: .*, kpex LVS mismatch, [\d.]+ core-s$", done.stdout, re.M), done.stdout
    lines = (tmp_path / f"{CELL}.spice").read_text().splitlines()
    assert lines[1] == "* as drawn, kpex LVS mismatch"
    assert sum(line.split()[-1] == "m=0.1" for line in lines if " sg13_lv_nmos " in line) == 10


def test_match_written_as_drawn(tmp_path):
    done = run(tmp_path, None, GDS, NETLIST, "--as-drawn")
    assert done.returncode == 0, done.stdout + done.stderr
    assert SUMMARY.search(done.stdout) and "written as drawn" not in done.stdout, done.stdout
    assert (tmp_path / f"{CELL}.spice").read_text().splitlines()[1] == "* as drawn, kpex LVS match"


def test_extraction_simulates(extracted, tmp_path):
    folder, done = extracted
    assert done.returncode == 0, done.stdout + done.stderr
    deck = "\n".join([
        f"{CELL} extracted, on state",
        ngspice.header(ngspice.Corner("tt", "tt", 1.2), 27),
        f".include {folder / f'{CELL}.spice'}",
        f"X1 d s g vdd 0 {CELL}",
        "VG  g   0 1.2",
        "VDD vdd 0 1.2",
        "VD  d   0 0.1",
        "RS  s   0 50",
        ".nodeset v(x1.body)=0",
        ".control",
        "op",
        'echo "drain_a = $&i(VD)"',
        ".endc",
        ".end",
    ]) + "\n"
    figures = ngspice.run(deck, tmp_path / "run", wanted=["drain_a"])
    assert -0.1 / 50 < figures["drain_a"] < 0
