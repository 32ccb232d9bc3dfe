# ============================================================================
# test_isolation.py    isolation check of the switch as drawn
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

from bonpole import lines
from bonpole.lines import LinesError, Result

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/sparam"))
sys.path.insert(0, str(ROOT / "extract"))

import isolation  # noqa: E402
import pex  # noqa: E402

LIMITS = ROOT / "signoff/tr_switch.limits.toml"
LIMIT  = isolation.Limit("isolation_tx", "iso_tx_rx_db", 25.0, "dB")
POINT  = "ss and 125 C"

DECK = """sparam figures
.control
echo "body_xtransmit_xrh1 = $&v(xtransmit.xrh1.body)"
if $bodies_off = 0
  echo "il_tx_db = $&il_tx_db"
  echo "iso_tx_rx_db = $&iso_tx_rx_db"
else
  echo "figures withheld, bodies off ground:$off_bodies"
end
.endc
"""


def result(output):
    return lines.figures(output, DECK, "sparam_lines.spice", "sparam_lines.log")


def printed(isolation_db):
    return f"body_xtransmit_xrh1 = 0.0\nil_tx_db = 1.9\niso_tx_rx_db = {isolation_db}\n"


def limits_without(tmp_path, row):
    text = LIMITS.read_text()
    blocks = text.split("[[spec]]")
    kept = [block for block in blocks if not re.search(rf'(?m)^name\s*=\s*"{row}"\s*$', block)]
    path = tmp_path / "tr_switch.limits.toml"
    path.write_text("[[spec]]".join(kept))
    return path


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

def test_limit_of_the_binding_row():
    assert isolation.read_limit(LIMITS) == LIMIT


def test_missing_limit_row_fails(tmp_path):
    with pytest.raises(isolation.IsolationError, match="0 \\[\\[spec\\]\\] rows named isolation_tx, not one"):
        isolation.read_limit(limits_without(tmp_path, "isolation_tx"))


def test_limit_without_minimum_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "isolation_tx"\nfigure = "sparam.iso_tx_rx_db"\nmax = 25\nunit = "dB"\n')
    with pytest.raises(isolation.IsolationError, match="row isolation_tx has no min as a number"):
        isolation.read_limit(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(isolation.IsolationError, match="cannot read"):
        isolation.read_limit(tmp_path / "none.toml")


def test_slow_corner_at_125_c():
    corner = isolation.read_point(LIMITS, "ss", 125.0)
    assert (corner.process, corner.vdd, corner.res, corner.cap) == ("ss", 1.08, "wcs", "wcs")


@pytest.mark.parametrize("name, temp, message", [("nokit", 125.0, "no corner nokit"), ("ss", 100.0, "no row is judged at 100 C")])
def test_unknown_point_fails(name, temp, message):
    with pytest.raises(isolation.IsolationError, match=message):
        isolation.read_point(LIMITS, name, temp)


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

def test_just_below_the_limit_fails():
    met, line = isolation.verdict(result(printed(24.99)), LIMIT, POINT)
    assert not met
    assert line == "iso_tx_rx_db = 24.990 dB at ss and 125 C is below the isolation_tx limit of 25 dB"
    assert isolation.BELOW in line


@pytest.mark.parametrize("isolation_db", [25.0, 25.01, 43.5])
def test_at_or_above_the_limit_passes(isolation_db):
    met, line = isolation.verdict(result(printed(isolation_db)), LIMIT, POINT)
    assert met
    assert isolation.BELOW not in line
    assert line.startswith(f"iso_tx_rx_db = {isolation_db:.3f} dB at ss and 125 C meets")


def test_missing_figure_fails():
    with pytest.raises(LinesError, match="ngspice printed no iso_tx_rx_db"):
        result("body_xtransmit_xrh1 = 0.0\nil_tx_db = 1.9\n")
    with pytest.raises(isolation.IsolationError, match="ngspice printed no iso_tx_rx_db"):
        isolation.verdict(Result((("il_tx_db", "1.9"),), None, Path("sparam_lines.log")), LIMIT, POINT)


def test_withheld_figures_fail():
    withheld = result("body_xtransmit_xrh1 = 0.31\nfigures withheld, bodies off ground: xtransmit.xrh1.body\n")
    with pytest.raises(isolation.IsolationError, match="figures withheld, bodies off ground: xtransmit.xrh1.body"):
        isolation.verdict(withheld, LIMIT, POINT)


@pytest.mark.parametrize("row", ["iso_tx_rx_db = 24.99 dB", "iso_tx_rx_db = nan", "iso_tx_rx_db = "])
def test_garbled_figure_fails(row):
    with pytest.raises(LinesError, match="iso_tx_rx_db"):
        result(f"body_xtransmit_xrh1 = 0.0\nil_tx_db = 1.9\n{row}\n")


# ----------------------------------------------------------------------------
# Extraction as drawn
# ----------------------------------------------------------------------------

def drawn_netlist(tmp_path, drawn):
    text = pex.written((ROOT / "tests/cases/pex/attached.spice").read_text(), "cell", ["D", "S", "G", "VDD", "VSS"], "0.6.12",
                       drawn=drawn)
    path = tmp_path / "tr_switch.spice"
    path.write_text(text)
    return path


def test_matching_layout_noted(tmp_path):
    assert isolation.lvs_note(drawn_netlist(tmp_path, ("match", []))) == "the layout matches its schematic in kpex's LVS"


def test_mismatching_layout_noted(tmp_path):
    path = drawn_netlist(tmp_path, ("mismatch", ["kpex's LVS finds that cell does not match its schematic"]))
    assert "* kpex's LVS finds that cell does not match its schematic" in path.read_text().splitlines()
    assert isolation.lvs_note(path).startswith("the layout does not match its schematic in kpex's LVS")


def test_extraction_for_signoff_fails(tmp_path):
    with pytest.raises(isolation.IsolationError, match="no extraction of extract/pex.py --as-drawn"):
        isolation.lvs_note(drawn_netlist(tmp_path, None))


def test_foreign_run_folder_refused(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "other.txt").write_text("kept\n")
    with pytest.raises(lines.LinesError, match="holds files of something other than benches/sparam/isolation.py"):
        lines.run_folder(tmp_path / "run", isolation.FOLDER_MARK, "benches/sparam/isolation.py")
    assert (tmp_path / "run" / "other.txt").is_file()


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def command(tmp_path, limits=LIMITS):
    return ["--netlist", str(drawn_netlist(tmp_path, ("mismatch", []))), "--deck", "sparam.spice", "--lines", "lines.toml",
            "--schematic", "schematic.spice", "--model", "inductor2.lib", "--limits", str(limits),
            "--corner", "ss", "--temp", "125", "--folder", str(tmp_path / "run")]


@pytest.mark.parametrize("isolation_db, status", [(24.99, 1), (25.01, 0)])
def test_exit_status(tmp_path, monkeypatch, capsys, isolation_db, status):
    monkeypatch.setattr(isolation, "simulate", lambda *args: result(printed(isolation_db)))
    assert isolation.main(command(tmp_path)) == status
    out = capsys.readouterr().out
    assert "isolation: the layout does not match its schematic in kpex's LVS" in out
    assert f"iso_tx_rx_db = {isolation_db:.3f} dB at ss and 125 C" in out
    assert (isolation.BELOW in out) == (status == 1)


def test_run_that_cannot_finish_fails(tmp_path, monkeypatch, capsys):
    def timed_out(*args):
        raise LinesError("sparam_lines.spice: ngspice ran past 1200 s")

    monkeypatch.setattr(isolation, "simulate", timed_out)
    assert isolation.main(command(tmp_path)) == 1
    out, err = capsys.readouterr()
    assert "ngspice ran past 1200 s" in err
    assert isolation.BELOW not in out + err


def test_missing_netlist_fails(tmp_path, capsys):
    arguments = command(tmp_path)
    arguments[1] = str(tmp_path / "none.spice")
    assert isolation.main(arguments) == 1
    assert "none.spice: cannot read netlist" in capsys.readouterr().err


def test_missing_limit_row_fails_the_command(tmp_path, capsys):
    assert isolation.main(command(tmp_path, limits_without(tmp_path, "isolation_tx"))) == 1
    assert "rows named isolation_tx, not one" in capsys.readouterr().err
