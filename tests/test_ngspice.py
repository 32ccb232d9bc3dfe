# ============================================================================
# test_ngspice.py    batch runs of small divider decks
# ============================================================================

from pathlib import Path

import pytest

from bonpole.ngspice import NgspiceError, fill, run

CASES = Path(__file__).parent / "cases" / "ngspice"


def test_divider_output(tmp_path):
    figures = run(CASES / "divider.spice", tmp_path / "run", wanted=["vout"])
    assert figures["vout"] == pytest.approx(3e3 / (1e3 + 3e3), rel=1e-9)


def test_deck_as_text(tmp_path):
    text = (CASES / "divider.spice").read_text()
    assert run(text, tmp_path / "run", wanted=["vout"])["vout"] == pytest.approx(0.75)


def test_missing_figure(tmp_path):
    with pytest.raises(NgspiceError, match="not printed: idiv"):
        run(CASES / "divider.spice", tmp_path / "run", wanted=["vout", "idiv"])


def test_nan_figure(tmp_path):
    with pytest.raises(NgspiceError, match="(?i)ratio is -?nan"):
        run(CASES / "nan.spice", tmp_path / "run", wanted=["vout"])


def test_syntax_error(tmp_path):
    with pytest.raises(NgspiceError, match="exit status 1"):
        run(CASES / "syntax.spice", tmp_path / "run", wanted=["vout"])


def test_unparsable_figure(tmp_path):
    with pytest.raises(NgspiceError, match="does not parse: 'vout = 0.75 volt'"):
        run(CASES / "unparsable.spice", tmp_path / "run", wanted=["vout"])


@pytest.mark.parametrize("deck, line", [
    ("control_error.spice", "Error: RHS"),
    ("dropped_line.spice",  "not a valid resistor instance line"),
])
def test_error_line(tmp_path, deck, line):
    with pytest.raises(NgspiceError, match=line):
        run(CASES / deck, tmp_path / "run", wanted=["vout"])


def test_used_folder(tmp_path):
    (tmp_path / "old.raw").write_text("")
    with pytest.raises(NgspiceError, match="not empty"):
        run(CASES / "divider.spice", tmp_path)


def test_run_folder(tmp_path):
    folder = tmp_path / "run"
    run(CASES / "divider.spice", folder)
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert "vout = 0.75" in (folder / "ngspice.log").read_text()


def test_fill(tmp_path):
    template = tmp_path / "bench.spice"
    template.write_text("bench\nR1 a 0 @R@\n.end\n")
    assert fill(template, {"R": "1k"}) == "bench\nR1 a 0 1k\n.end\n"


@pytest.mark.parametrize("values, message", [
    ({},                     "@R@ is not filled"),
    ({"R": "1k", "C": "1p"}, "no @C@ to fill"),
])
def test_fill_refuses(tmp_path, values, message):
    template = tmp_path / "bench.spice"
    template.write_text("bench\nR1 a 0 @R@\n.end\n")
    with pytest.raises(NgspiceError, match=message):
        fill(template, values)


def test_fill_missing_template(tmp_path):
    with pytest.raises(NgspiceError, match="cannot read"):
        fill(tmp_path / "none.spice", {})
