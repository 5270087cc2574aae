# ------------------------------------------------------------------------------
# test_spice_values.py    SPICE values and continuation lines
# ------------------------------------------------------------------------------

import pytest

from havsampler import spice


@pytest.mark.parametrize("text, expected", [("4.25n", 4.25e-9), ("2p", 2e-12), ("1.5e-3", 1.5e-3), ("7F", 7e-15),
                                            (".5u", 0.5e-6), ("3a", 3e-18)])
def test_value_with_scale(text, expected):
    assert spice.value(text) == pytest.approx(expected)


@pytest.mark.parametrize("text, suffixes", [("1.2.3", "fp"), ("-1f", "fp"), ("1fF", "fp"), ("2n", "afp"),
                                            ("", "fp"), ("nan", "fp"), ("1meg", "fpnum")])
def test_value_refuses(text, suffixes):
    with pytest.raises(ValueError, match="cannot read the value"):
        spice.value(text, ValueError, suffixes)


def test_lines_join_continuations():
    assert spice.lines("X1 a b\n+ c d\n* note\nX2 e") == [(1, "X1 a b  c d"), (3, "* note"), (4, "X2 e")]


def test_lines_refuse_a_leading_continuation():
    with pytest.raises(ValueError, match="deck:1: a continuation line opens the file"):
        spice.lines("+ a\nX1 b", ValueError, "deck")
