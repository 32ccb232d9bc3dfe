# ============================================================================
# test_pex_reduce.py    TICER reduction of the whole switch's netlist
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "extract"))

import pex  # noqa: E402

KPEX_PY = ROOT / "build/kpex/bin/python"

# A 1 ohm wire with 1 fF in the middle (1 fs) between a port and a device,
# and a slow node behind 1 Mohm that must stay
SMALL = """* small, extracted by kpex
.subckt small A B VSS
R1 A A.1 0.5
R2 A.1 XD_d 0.5
C1 A.1 VSS 1f
X1 XD_d XD_g B VSS sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 pre_layout=0 m=1
R3 XD_g slow 1meg
C2 slow VSS 1p
R4 slow B 1meg
.ends small
"""


def circuit(text):
    return pex.read_netlist(text, "case")["small"]


# ----------------------------------------------------------------------------
# What the reduction must keep
# ----------------------------------------------------------------------------

def test_same_ports_and_devices_pass():
    assert pex.kept_nodes(circuit(SMALL), circuit(SMALL.replace("C1 A.1 VSS 1f\n", "")), "reduced") == []


@pytest.mark.parametrize("change, message", [
    (("small A B VSS", "small A VSS B"), "has the ports A VSS B, not A B VSS"),
    (("X1 XD_d XD_g B VSS sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 pre_layout=0 m=1\n", ""), "lacks the device X1"),
    (("X1 XD_d XD_g B", "X1 A.1 XD_g B"), "moves the terminals of X1"),
    (("R4 slow B 1meg", "R4 slow B 1meg\nX2 A B VSS VSS sg13_lv_nmos w=2e-06 l=1.3e-07"), "adds the device X2"),
])
def test_lost_port_or_device_is_named(change, message):
    assert message in "; ".join(pex.kept_nodes(circuit(SMALL), circuit(SMALL.replace(*change)), "reduced"))


def test_missing_reduce_tool_fails(tmp_path, monkeypatch):
    full = tmp_path / "small.spice"
    full.write_text(SMALL)
    monkeypatch.setattr(pex.sys, "executable", str(tmp_path / "bin" / "python"))
    with pytest.raises(pex.PexError, match="netlist tool .* does not exist"):
        pex.reduce_netlist(full, tmp_path / "reduced.spice", "small", tmp_path)


# ----------------------------------------------------------------------------
# kpex's own reduction
# ----------------------------------------------------------------------------

def reduced(tmp_path, text):
    if not KPEX_PY.is_file():
        pytest.fail(f"{KPEX_PY} is missing; run make build/kpex/done")
    full = tmp_path / "small.spice"
    full.write_text(text)
    script = (f"import sys; sys.path.insert(0, {str(ROOT / 'extract')!r}); import pex; "
              f"print(pex.reduce_netlist({str(full)!r}, {str(tmp_path / 'reduced.spice')!r}, 'small', "
              f"pex.Path({str(tmp_path)!r})))")
    return subprocess.run([KPEX_PY, "-c", script], capture_output=True, text=True)


def test_quick_node_goes_and_slow_node_stays(tmp_path):
    done = reduced(tmp_path, SMALL)
    assert done.returncode == 0, done.stderr
    assert "reduce small:" in done.stdout
    text = (tmp_path / "reduced.spice").read_text()
    assert text.splitlines()[1].startswith(pex.REDUCED)
    nodes = {word.lower() for row in text.splitlines() if row[:1] in "RrCc" for word in row.split()[1:3]}
    assert "a.1" not in nodes and "slow" in nodes
    # DC is kept exactly: the two halves of the wire become one 1 ohm resistor
    wire = [row.split() for row in text.splitlines() if row[:1] in "Rr" and {"a", "xd_d"} == {word.lower() for word in row.split()[1:3]}]
    assert len(wire) == 1 and float(wire[0][3]) == pytest.approx(1.0, rel=1e-9)


def test_netlist_without_its_cell_fails(tmp_path):
    done = reduced(tmp_path, SMALL.replace("small", "other"))
    assert done.returncode != 0 and "holds no .subckt small" in done.stderr
    assert not (tmp_path / "reduced.spice").exists()
