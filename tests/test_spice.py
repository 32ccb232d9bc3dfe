# ============================================================================
# test_spice.py    SPICE numbers and logical lines
# ============================================================================

import pytest

from bonpole import spice


class CaseError(Exception):
    pass


@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("2.25P", 2.25e-12), ("3e-15", 3e-15), ("1meg", 1e6), ("0.5fF", 0.5e-15), (".5n", 0.5e-9),
    ("2m", 2e-3), ("10", 10.0), ("-4.2u", -4.2e-6),
])
def test_number(text, value):
    assert spice.number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "1.2.3f", "f", "1e999", "w=2u", "nan"])
def test_garbled_number_is_none(text):
    assert spice.number(text) is None


def test_continuations_join_across_comments():
    text = "R1 a b 1 ; old value\n* note\n+ tc1=0\n\nC1 a 0 1f $ plate\n"
    assert spice.logical_lines(text, "case", CaseError) == [(1, "R1 a b 1 tc1=0"), (5, "C1 a 0 1f")]


def test_leading_continuation_fails():
    with pytest.raises(CaseError, match="case:2: a continuation line opens the file"):
        spice.logical_lines("* title\n+ w=1u\n", "case", CaseError)
