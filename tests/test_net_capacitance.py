# ------------------------------------------------------------------------------
# test_net_capacitance.py    per-net sums of extracted C elements
# ------------------------------------------------------------------------------

import json

import pytest

from havsampler.measure import net_capacitance
from havsampler.measure.net_capacitance import MeasureError

import casebuild

SMALL = casebuild.CASES / "clock_layout" / "small.v"

# nets of small.v: a, b, y, y_b, n1 and n2
EXTRACTED = """\
* small, extracted
.subckt small a b y y_b vddd vss
X0 y n2 vss vss sg13_lv_nmos w=0.74u l=0.13u
Cw0 a b 2.5f
Cw1 a n1 1e-15
Cw2 n1 n2 0.5f
Cw3 n2 y 300a
Cw4 y y_b 0.001p
Cw5 y_b vss
+ 4f
Cw6 n1 xu_n2_net1 1.5e-15
.ends small
"""


def write(tmp_path, text, name="small.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------

def test_sums_with_suffixes(tmp_path):
    nets, total, count = net_capacitance.read(write(tmp_path, EXTRACTED))
    femto = {net: value * 1e15 for net, value in nets.items()}
    assert femto["a"] == pytest.approx(3.5)
    assert femto["n1"] == pytest.approx(1.0 + 0.5 + 1.5)
    assert femto["n2"] == pytest.approx(0.5 + 0.3)
    assert femto["y"] == pytest.approx(0.3 + 1.0)
    assert femto["y_b"] == pytest.approx(1.0 + 4.0)
    assert femto["vss"] == pytest.approx(4.0)
    assert total * 1e15 == pytest.approx(2.5 + 1 + 0.5 + 0.3 + 1 + 4 + 1.5)
    assert count == 7


def test_signal_nets_only(tmp_path):
    nets, _, _ = net_capacitance.measure(write(tmp_path, EXTRACTED), SMALL)
    assert [net for net, _ in nets] == ["y_b", "a", "n1", "b", "y", "n2"]


def test_command_line(tmp_path, capsys):
    figures = tmp_path / "figures.json"
    code = net_capacitance.main([str(write(tmp_path, EXTRACTED)), "--netlist", str(SMALL), "--top", "2",
                                 "--json", str(figures)])
    printed = capsys.readouterr().out.splitlines()
    assert code == 0
    assert printed[1].split() == ["y_b", "5.00"]
    assert printed[2].split() == ["a", "3.50"]
    assert len(printed) == 4 and printed[3].startswith("all C elements")
    assert json.loads(figures.read_text())["total_fF"] == pytest.approx(10.8)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line, words", [
    ("Cw9 a b", ["small.spice:12", "a name, two nodes and a value"]),
    ("Cw9 a b 1f m=2", ["small.spice:12", "a name, two nodes and a value"]),
    ("Cw9 a b 1.5x", ["small.spice:12", "'1.5x'"]),
    ("Cw9 a b 2n", ["small.spice:12", "'2n'"]),
    ("Cw9 a b -1f", ["small.spice:12", "'-1f'"]),
    ("Cw9 a b 1fF", ["small.spice:12", "'1fF'"]),
])
def test_garbled_line(tmp_path, line, words):
    path = write(tmp_path, EXTRACTED.replace(".ends small", f"{line}\n.ends small"))
    with pytest.raises(MeasureError) as refused:
        net_capacitance.read(path)
    for word in words:
        assert word in str(refused.value)


def test_missing_file(tmp_path, capsys):
    with pytest.raises(MeasureError, match="absent.spice is missing"):
        net_capacitance.read(tmp_path / "absent.spice")
    assert net_capacitance.main([str(tmp_path / "absent.spice")]) == 1
    assert capsys.readouterr().out.startswith("ERROR")


def test_no_capacitor(tmp_path):
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("C", "+")))
    with pytest.raises(MeasureError, match="holds no C element"):
        net_capacitance.read(write(tmp_path, text))


def test_continuation_first(tmp_path):
    with pytest.raises(MeasureError, match="continuation line opens the file"):
        net_capacitance.read(write(tmp_path, "+ 1f\n" + EXTRACTED))


def test_net_of_the_netlist_missing(tmp_path):
    text = EXTRACTED.replace("Cw3 n2 y 300a\n", "").replace("Cw2 n1 n2 0.5f\n", "")
    with pytest.raises(MeasureError, match="no C element touches the nets n2 of"):
        net_capacitance.measure(write(tmp_path, text), SMALL)


def test_garbled_netlist(tmp_path):
    with pytest.raises(MeasureError, match="not closed by a semicolon"):
        net_capacitance.measure(write(tmp_path, EXTRACTED), casebuild.CASES / "clock_layout" / "garbled.v")
