# ------------------------------------------------------------------------------
# test_rings.py    guard ring and dummy ring check
# ------------------------------------------------------------------------------

import json

import pytest

from havsampler.checks import rings

import casebuild


@pytest.mark.parametrize("name", casebuild.names("rings"))
def test_case(name, tmp_path):
    case = casebuild.load("rings", name)
    path, facts = casebuild.rings_gds(case, tmp_path / f"{name}.gds")
    assert rings.check(path, facts) == case["expect"]["problems"]


@pytest.mark.parametrize("name", ["two_rings_first_open", "two_rings_second_open"])
def test_ring_order_does_not_matter(name, tmp_path):
    case = casebuild.load("rings", name)
    case["rings"].reverse()
    path, facts = casebuild.rings_gds(case, tmp_path / f"{name}.gds")
    assert rings.check(path, facts) == case["expect"]["problems"]


def test_dummy_ring_removed(tmp_path):
    case = casebuild.load("rings", "dummy_whole")
    case["remove_units"] = [(row, column) for row in range(4) for column in range(6)
                            if row in (0, 3) or column in (0, 5)]
    path, facts = casebuild.rings_gds(case, tmp_path / "no_dummies.gds")
    problems = rings.check(path, facts)
    assert problems
    assert any("is missing" in problem for problem in problems)
    assert any("on the array edge but on" in problem for problem in problems)


def test_missing_and_garbled_inputs(tmp_path):
    facts = {"rings": [{"kind": "ptap", "width": 1.0, "outer": [0, 0, 5, 5]}]}
    with pytest.raises(rings.CheckError, match="no such layout"):
        rings.check(tmp_path / "absent.gds", facts)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 40)
    with pytest.raises(rings.CheckError):
        rings.check(garbled, facts)
    with pytest.raises(rings.CheckError, match="no such facts file; havsampler.cells.build writes"):
        rings.read_facts(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text("{\"rings\": [")
    with pytest.raises(rings.CheckError, match="cannot be read"):
        rings.read_facts(broken)


def test_facts_without_rings_fail(tmp_path):
    path, _ = casebuild.rings_gds(casebuild.load("rings", "ring_whole"), tmp_path / "ring.gds")
    with pytest.raises(rings.CheckError, match="no ring"):
        rings.check(path, {})
    with pytest.raises(rings.CheckError, match="without outer"):
        rings.check(path, {"rings": [{"kind": "ptap", "width": 1.0}]})


def test_command_line(built, capsys):
    assert rings.main(["cap_array_filter", "cap_array_pair", "guard_ring_ptap", "--build", str(built)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "RINGS PASS"
    assert rings.main(["no_such_cell", "--build", str(built)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "havsampler.cells.build" in lines[0]
    assert lines[-1] == "RINGS FAIL"


def test_built_facts_name_rings(built):
    for name in ("cap_array_filter", "cap_array_pair", "guard_ring_ptap"):
        facts = json.loads((built / "facts" / f"{name}.json").read_text())
        assert facts["rings"]
