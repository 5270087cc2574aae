# ------------------------------------------------------------------------------
# test_phase_order.py    clock generator phase-order test and cell count
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from havsampler.blocks import clock_generator

import casebuild

ROOT = Path(__file__).resolve().parents[1]
CASES = casebuild.CASES / "phase_order"
NETLIST = ROOT / "rtl" / "clock_generator.v"
FAIL = "PHASE ORDER FAIL:"
PASS = "PHASE ORDER PASS"
SKIPPED = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache", "*.egg-info")


def project(tmp_path, patch=None):
    """A copy of the project, with PATCH applied to the clock generator."""
    folder = tmp_path / "project"
    shutil.copytree(ROOT, folder, ignore=SKIPPED)
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return folder


def phase_order(folder, *settings, env=None):
    result = subprocess.run([shutil.which("make"), "--no-print-directory", "phase-order", *settings],
                            cwd=folder, capture_output=True, text=True, env=env)
    return result.returncode, result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def test_clean_netlist_passes(tmp_path):
    status, output = phase_order(project(tmp_path))
    assert status == 0, output
    assert output.count(PASS) == 3
    assert FAIL not in output
    for high in (1000, 900, 1100):
        assert f"high half {high} ps" in output


@pytest.mark.parametrize("high, shown", [("899", "899"), ("1101", "1101"), ("abc", "x")])
def test_duty_outside_range_fails(tmp_path, high, shown):
    status, output = phase_order(project(tmp_path), f"CLK_HIGH_PS={high}")
    assert status != 0
    assert f"{FAIL} t=0 ps, settings: high half {shown} ps is outside 45 to 55 %" in output


@pytest.mark.parametrize("present", ["sg13g2_stdcell.v", "sg13g2_udp.v", None])
def test_missing_model_file_fails(tmp_path, present):
    kit = tmp_path / "kit"
    models = kit / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models.mkdir(parents=True)
    if present:
        (models / present).symlink_to(Path(os.environ["PDK_ROOT"]) / models.relative_to(kit) / present)
    status, output = phase_order(project(tmp_path), env={**os.environ, "PDK_ROOT": str(kit)})
    assert status != 0
    assert "phase-order: no kit model" in output
    assert PASS not in output


def test_unset_kit_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    status, output = phase_order(project(tmp_path), env=env)
    assert status != 0
    assert "phase-order: no kit model /ihp-sg13g2/" in output


@pytest.mark.parametrize("case, says", [
    ("unknown_cell", ["Unknown module type: sg13g2_inv_3", "phase-order: compile failed"]),
    ("implicit_net", ["rtl/clock_generator.v:56: warning: implicit definition of wire 'od'",
                      "phase-order: compiler warnings in rtl/"]),
])
def test_netlist_that_does_not_compile_cleanly_fails(tmp_path, case, says):
    status, output = phase_order(project(tmp_path, CASES / f"{case}.patch"))
    assert status != 0
    for line in says:
        assert line in output
    assert PASS not in output


def test_missing_iverilog_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("rm", "mkdir", "grep", "cat", "tail", "vvp"):
        (tools / tool).symlink_to(shutil.which(tool))
    status, output = phase_order(project(tmp_path), env={**os.environ, "PATH": str(tools)})
    assert status != 0
    assert "phase-order: iverilog is not on PATH" in output


def test_netlist_without_nets_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "rtl" / "clock_generator.v").write_text("module clock_generator (clk);\n    input clk;\nendmodule\n")
    status, output = phase_order(folder)
    assert status != 0
    assert "phase-order: no net to watch in rtl/clock_generator.v" in output
    assert PASS not in output


def test_missing_pass_line_fails(tmp_path):
    folder = project(tmp_path)
    bench = folder / "rtl" / "clock_generator_tb.v"
    text = bench.read_text()
    assert text.count(f'$display("{PASS}");') == 1
    bench.write_text(text.replace(f'$display("{PASS}");', '$display("phase order done");'))
    status, output = phase_order(folder)
    assert status != 0
    assert "phase-order: no PHASE ORDER PASS line at a high half of 1000 ps" in output


# ------------------------------------------------------------------------------
# Planted netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, says", [
    ("strobe_after_shares", "order at falling edge: share12 fell (change 5 of the step) while strobe was high"),
    ("strobe_after_shares", "order at falling edge: strobe fell (change 6 of the step) after share1 changed (change 4)"),
    ("reset_from_clk", "pair: share2 and reset12 high together"),
    ("reset_from_clk", "order at falling edge: share12 fell (change 6 of the step) after reset12 rose (change 2)"),
    ("intov_early", "order at rising edge: reset12 fell (change 8 of the step) after intov rose (change 2)"),
    ("async_reset", "change between clk edges: reset1 changed 125 ps after the edge"),
    ("share_cut_by_reset", "change between clk edges: share2 changed 125 ps after the edge"),
    ("single_stage_release", "phase table: reset1 is 0, expected 1 (reset, slot 3, low half)"),
    ("strobe_on_partial", "phase table: strobe is 1, expected 0 (run, slot 1, high half)"),
])
def test_planted_netlist_fails(tmp_path, case, says):
    status, output = phase_order(project(tmp_path, CASES / f"{case}.patch"))
    assert status != 0
    assert says in output, output
    assert all(line.startswith(FAIL) for line in output.splitlines() if "FAIL" in line)
    assert PASS not in output


@pytest.mark.parametrize("case, says", [
    ("int1_oscillates", "oscillation: more than 400 output changes in one time step"),
    ("valid_oscillates", "no progress: more than 1000 net changes in one time step"),
])
def test_netlist_that_never_settles_ends_the_run(tmp_path, case, says):
    # both netlists run for ever without the count; the run must end with the failure
    status, output = phase_order(project(tmp_path, CASES / f"{case}.patch"))
    assert status != 0
    assert f"{FAIL} t=" in output and says in output, output
    assert "phase-order: vvp exited with 1 at a high half of 1000 ps" in output
    assert PASS not in output


def test_watch_holds_every_net(tmp_path):
    folder = project(tmp_path)
    status, output = phase_order(folder)
    assert status == 0, output
    watched = (folder / "build" / "rtl" / "watch.vh").read_text()
    nets = {net for instance in clock_generator.parse_netlist(NETLIST).instances for net in instance.pins.values()}
    assert set(re.findall(r"always @\(dut\.(\w+)\) net_changed;", watched)) == nets
    assert set(re.findall(r"force dut\.(\w+) = 1'b0;", watched)) == nets


def test_fault_entries():
    faults = {fault["name"]: fault for fault in tomllib.loads((ROOT / "signoff" / "sampler.toml").read_text())["fault"]}
    for name in ("phases_exchanged", "phases_exchanged_share_reset"):
        assert faults[name]["patch"] == f"tests/faults/{name}.patch"
        assert faults[name]["command"] == "make phase-order"
        assert faults[name]["says"] == FAIL


@pytest.mark.parametrize("name, says", [
    ("phases_exchanged", "phase table: int1 is 0, expected 1 (reset, slot 3, low half)"),
    ("phases_exchanged_share_reset", "phase table: share1 is 1, expected 0 (reset, slot 3, low half)"),
])
def test_fault_patch_fails(tmp_path, name, says):
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug:")
    folder = project(tmp_path)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    status, output = phase_order(folder)
    assert status != 0
    assert f"{FAIL} t=" in output
    assert says in output, output


# ------------------------------------------------------------------------------
# Cell and transistor count
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def spice():
    return clock_generator.kit_spice()


def test_count_by_hand(spice):
    # inv_1 is 2 devices, nand2_1 4, dfrbpq_1 32 and inv_16 2 devices of 16 fingers each
    result = clock_generator.count(CASES / "count_small.v", spice)
    assert (result.cells, result.transistors, result.fingers) == (5, 2 * 2 + 4 + 32 + 2, 2 * 2 + 4 + 32 + 32)
    assert result.by_cell["sg13g2_inv_1"][0] == 2


def test_count_of_the_netlist_matches_the_datasheet(spice):
    result = clock_generator.count(NETLIST, spice)
    assert result.cells == len(re.findall(r"^\s*sg13g2_\w+\s+u_\w+\s*\(", NETLIST.read_text(), re.MULTILINE))
    sheet = (ROOT / "doc" / "clock_generator.rst").read_text()
    for cell, (used, kit_cell) in result.by_cell.items():
        row = rf"^{cell}\s+{used}\s+{used * kit_cell.transistors}\s+{used * kit_cell.fingers}\s*$"
        assert re.search(row, sheet, re.MULTILINE), cell
    assert re.search(rf"^Total\s+{result.cells}\s+{result.transistors}\s+{result.fingers}\s*$", sheet, re.MULTILINE)


def test_count_refuses_unknown_cell(tmp_path, spice):
    netlist = project(tmp_path, CASES / "unknown_cell.patch") / "rtl" / "clock_generator.v"
    with pytest.raises(clock_generator.CountError, match="u_clk_b: cell sg13g2_inv_3 is not in the kit's SPICE"):
        clock_generator.count(netlist, spice)


@pytest.mark.parametrize("text, message", [
    ("", "0 modules"),
    ("module a (x); endmodule\nmodule b (y); endmodule\n", "2 modules"),
    ("module a (x);\n  output x;\n  wire y;\nendmodule\n", "no cell instance"),
    ("module a (x);\n  sg13g2_inv_1 u_a (.Y(x), .A(y));\n  sg13g2_inv_1 u_a (.Y(y), .A(x));\nendmodule\n",
     "instance u_a appears twice"),
    ("module a (x);\n  assign x = 1'b1;\nendmodule\n", "neither a declaration nor a cell instance"),
    ("module a (x);\n  sg13g2_inv_1 u_a (.Y(x), .A(y))\nendmodule\n", "not closed by a semicolon"),
])
def test_count_refuses_garbled_netlist(tmp_path, spice, text, message):
    path = tmp_path / "netlist.v"
    path.write_text(text)
    with pytest.raises(clock_generator.CountError, match=message):
        clock_generator.count(path, spice)


def test_count_refuses_missing_files(tmp_path, spice):
    with pytest.raises(clock_generator.CountError, match="no such netlist"):
        clock_generator.count(tmp_path / "absent.v", spice)
    with pytest.raises(clock_generator.CountError, match="no such SPICE library"):
        clock_generator.count(NETLIST, tmp_path / "absent.spice")


@pytest.mark.parametrize("body, message", [
    ("XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=0\n", "m or ng below one"),
    ("XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=0 m=1\n", "m or ng below one"),
    ("XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=two\n", "garbled m or ng"),
    ("XN0 Y A VSS VSS nokit_nmos w=1u l=130n\n", "has no known model"),
    ("R0 Y A 1k\n", "is not a device"),
])
def test_count_refuses_garbled_spice(tmp_path, body, message):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt sg13g2_inv_1 Y A VDD VSS\n{body}.ends\n")
    with pytest.raises(clock_generator.CountError, match=message):
        clock_generator.read_spice(path)


def test_count_spice_limits(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt one Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1\n.ends\n"
                    ".subckt two Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n"
                    "+ ng=3 m=2\n.ends\n")
    assert clock_generator.read_spice(path) == {"one": clock_generator.Cell(1, 1), "two": clock_generator.Cell(2, 6)}
    path.write_text(".subckt one Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n")
    with pytest.raises(clock_generator.CountError, match="one has no .ends"):
        clock_generator.read_spice(path)
    path.write_text("* nothing\n")
    with pytest.raises(clock_generator.CountError, match="no subcircuit"):
        clock_generator.read_spice(path)


def test_count_command(tmp_path, capsys, spice):
    assert clock_generator.main([str(CASES / "count_small.v"), "--spice", str(spice)]) == 0
    assert re.search(r"^total\s+5\s+42\s+72$", capsys.readouterr().out, re.MULTILINE)
    netlist = project(tmp_path, CASES / "unknown_cell.patch") / "rtl" / "clock_generator.v"
    assert clock_generator.main([str(netlist), "--spice", str(spice)]) == 1
    assert "ERROR u_clk_b: cell sg13g2_inv_3" in capsys.readouterr().out
