# ============================================================================
# test_sizes.py    size files and the device cell generator
# ============================================================================

import os
import subprocess
from pathlib import Path

import pytest

from bonpole import sizes
from bonpole.annotate import AnnotateError, annotate, switch_fet_values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sizes"
GENERATOR = ROOT / "designs/tr_switch/switch_fet_layout.py"


def generate(size_file, gds):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout",
                       KLAYOUT_PYTHONPATH=str(ROOT))
    return subprocess.run(["klayout", "-zz", "-r", str(GENERATOR), "-rd", f"sizes={size_file}", "-rd", f"gds={gds}"],
                          capture_output=True, text=True, env=environment, timeout=300)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_finger_just_inside_limit_reads():
    fet = sizes.read_switch_fet(CASES / "finger_inside.toml")
    assert fet.finger_um == pytest.approx(1.995)


def test_finger_just_past_limit_fails():
    with pytest.raises(sizes.SizeError, match="finger_past.toml.*over the 2.0 um limit"):
        sizes.read_switch_fet(CASES / "finger_past.toml")


def test_missing_file_names_it():
    with pytest.raises(sizes.SizeError, match="absent.toml"):
        sizes.read_switch_fet(CASES / "absent.toml")


def test_garbled_file_names_it():
    with pytest.raises(sizes.SizeError, match="garbled.toml"):
        sizes.read_switch_fet(CASES / "garbled.toml")


def test_gate_resistor_length_against_kit_formula():
    # 10 kohm of rhigh at 0.5 um: (10000 - 1.6e-4 / 0.5e-6) * 0.46 um / 1360 = 3.2729 um
    assert sizes.rhigh_length_um(10000.0) == pytest.approx(3.275)
    assert sizes.rhigh_ohms(3.275) == pytest.approx(10002.6, abs=0.1)


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

def test_generator_draws_finger_just_inside(tmp_path):
    done = generate(CASES / "finger_inside.toml", tmp_path / "inside.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "inside.gds").stat().st_size > 0


@pytest.mark.parametrize("name", ["finger_past.toml", "garbled.toml", "absent.toml"])
def test_generator_refuses_bad_sizes(tmp_path, name):
    done = generate(CASES / name, tmp_path / "bad.gds")
    assert done.returncode != 0
    assert name in done.stdout + done.stderr
    assert not (tmp_path / "bad.gds").exists()


# ----------------------------------------------------------------------------
# Annotation
# ----------------------------------------------------------------------------

def test_annotation_sets_named_instances():
    fet = sizes.read_switch_fet(ROOT / "designs/tr_switch/cells/switch_fet_w60.toml")
    text = annotate((ROOT / "designs/tr_switch/switch_fet.sch").read_text(), switch_fet_values(fet))
    assert "w=60u\nng=30" in text
    assert "l=21.58u\nw=11.7u" in text


def test_annotation_of_missing_instance_fails():
    with pytest.raises(AnnotateError, match="no instance named M9"):
        annotate("C {a.sym} 0 0 0 0 {name=M1 w=1u}\n", {"M9": {"w": "2u"}})
