# ============================================================================
# test_cli_bench.py    command benches run outside signoff
# ============================================================================

import sys
from pathlib import Path

from bonpole import cli

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests/cases/lines/extracted.spice"
SHOW    = "import os; print(os.environ['SIGNOFF_NETLIST'], os.environ['SIGNOFF_CORNER'], os.environ['SIGNOFF_TEMP'])"


def bench(folder, *rest, corner="ss", temp="125"):
    return cli.main(["bench", "--netlist", str(NETLIST), "--corner", corner, "--temp", temp, "--folder", str(folder),
                     "--limits", str(ROOT / "signoff/tr_switch.limits.toml"), "--model", str(ROOT / "models/inductor2.lib"),
                     *rest])


def test_environment_of_the_point(tmp_path, capfd):
    assert bench(tmp_path / "run", "--", sys.executable, "-c", SHOW) == 0
    assert capfd.readouterr().out.split() == [str(NETLIST), "ss", "125"]
    header = (tmp_path / "run/header.spice").read_text()
    assert "mos_ss" in header and ".temp 125" in header


def test_exit_status_of_the_bench_is_kept(tmp_path):
    assert bench(tmp_path / "run", "--", sys.executable, "-c", "raise SystemExit(3)") == 3


def test_unknown_point_fails(tmp_path, capfd):
    assert bench(tmp_path / "run", "--", "true", corner="nokit") == 1
    assert "no corner nokit" in capfd.readouterr().err
    assert bench(tmp_path / "run", "--", "true", temp="26") == 1
    assert "no row is judged at 26 C" in capfd.readouterr().err


def test_full_folder_and_no_command_fail(tmp_path, capfd):
    (tmp_path / "run").mkdir()
    (tmp_path / "run/left").write_text("")
    assert bench(tmp_path / "run", "--", "true") == 1
    assert "is not empty" in capfd.readouterr().err
    assert bench(tmp_path / "other", "--") == 1
    assert "no bench command" in capfd.readouterr().err
