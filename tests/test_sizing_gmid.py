# ------------------------------------------------------------------------------
# test_sizing_gmid.py    gm/Id tables and transfer-curve harmonics
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from havsampler.sizing import gmid

import casebuild

TABLES = casebuild.CASES / "sizing"


def table(kind="nmos", corner="tt_27"):
    return gmid.DeviceTable.load(TABLES, kind, corner)


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def good_lines():
    return (TABLES / "nmos_tt_27.csv").read_text().splitlines()


# ------------------------------------------------------------------------------
# Table values against hand computations
# ------------------------------------------------------------------------------

def test_gm_id_against_two_table_points():
    rows = table()._part(0.5)
    index = int(np.argmin(np.abs(rows["vgs"] - 0.44)))
    vgs, current = rows["vgs"], rows["id"]

    # central difference of the two neighbouring rows, 20 mV apart
    hand = (current[index + 1] - current[index - 1]) / (vgs[index + 1] - vgs[index - 1]) / current[index]
    assert rows["gm_id"][index] == pytest.approx(hand, rel=0.02)
    assert table().at(0.5, "vgs", vgs[index])["gm_id"] == pytest.approx(rows["gm_id"][index])


def test_density_is_current_over_width():
    rows = table("pmos", "ss_125")._part(1.0)
    assert np.allclose(rows["id_w"], rows["id"] / gmid.TABLE_WIDTH, rtol=1e-5)


def test_lookups_invert_each_other():
    device = table("pmos", "ff_m40")
    density = device.at(0.5, "gm_id", 10.5)["id_w"]
    assert device.at(0.5, "id_w", density)["gm_id"] == pytest.approx(10.5, rel=1e-3)


def test_lookup_refusals():
    device = table()
    with pytest.raises(gmid.TableError, match="outside the table"):
        device.at(0.5, "gm_id", 80.0)
    with pytest.raises(gmid.TableError, match="no rows for l = 0.3"):
        device.at(0.3, "gm_id", 10.0)
    with pytest.raises(gmid.TableError, match="cannot be looked up"):
        device.at(0.5, "gds", 1e-5)


# ------------------------------------------------------------------------------
# Missing and garbled tables
# ------------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="no such table"):
        gmid.DeviceTable(tmp_path / "nmos_tt_27.csv", "nmos", "tt_27")


def test_garbled_value(tmp_path):
    lines = good_lines()
    lines[10] = lines[10].replace(",", ",x", 1)
    with pytest.raises(gmid.TableError, match="cannot be read"):
        gmid.DeviceTable(write(tmp_path / "t.csv", lines), "nmos", "tt_27")


def test_header_without_generator(tmp_path):
    with pytest.raises(gmid.TableError, match="header line"):
        gmid.DeviceTable(write(tmp_path / "t.csv", good_lines()[1:]), "nmos", "tt_27")


def test_wrong_columns(tmp_path):
    lines = good_lines()
    lines[2] = lines[2].replace("gm_id", "gmid")
    with pytest.raises(gmid.TableError, match="expected the columns"):
        gmid.DeviceTable(write(tmp_path / "t.csv", lines), "nmos", "tt_27")


def test_short_row(tmp_path):
    lines = good_lines()
    lines[20] = ",".join(lines[20].split(",")[:-1])
    with pytest.raises(gmid.TableError, match="cannot be read|wrong length"):
        gmid.DeviceTable(write(tmp_path / "t.csv", lines), "nmos", "tt_27")


def test_not_finite(tmp_path):
    lines = good_lines()
    words = lines[30].split(",")
    words[4] = "nan"
    lines[30] = ",".join(words)
    with pytest.raises(gmid.TableError, match="not finite"):
        gmid.DeviceTable(write(tmp_path / "t.csv", lines), "nmos", "tt_27")


def test_vgs_out_of_order(tmp_path):
    lines = good_lines()
    lines[10], lines[11] = lines[11], lines[10]
    with pytest.raises(gmid.TableError, match="does not rise"):
        gmid.DeviceTable(write(tmp_path / "t.csv", lines), "nmos", "tt_27")


def test_negative_conductance(tmp_path):
    lines = good_lines()
    words = lines[40].split(",")
    words[5] = "-1e-6"
    lines[40] = ",".join(words)
    with pytest.raises(gmid.TableError, match="negative"):
        gmid.DeviceTable(write(tmp_path / "t.csv", lines), "nmos", "tt_27")


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(gmid.TableError, match="no data"):
        gmid.read_wrdata(tmp_path / "absent.txt")
    path = write(tmp_path / "bad.txt", [" v-sweep i(vd)", " 0 1e-6", " 0.1 lots"])
    with pytest.raises(gmid.TableError, match="cannot be read"):
        gmid.read_wrdata(path)


# ------------------------------------------------------------------------------
# Harmonics
# ------------------------------------------------------------------------------

def cubic(a1, a3, span=0.3, step=0.001):
    vid = np.arange(-span, span + step / 2, step)
    return vid, a1 * vid + a3 * vid ** 3


def test_hd3_of_a_cubic():
    a1, a3, amplitude = 6e-4, -2e-3, 0.08
    vid, iout = cubic(a1, a3)
    closed = abs(a3) * amplitude ** 2 / (4 * a1)
    exact = abs(a3 * amplitude ** 2 / 4) / abs(a1 + 0.75 * a3 * amplitude ** 2)
    assert gmid.hd3(vid, iout, amplitude) == pytest.approx(exact, rel=1e-9)

    # the closed form leaves out the 3 a3 A2 / 4 that the cubic adds to the fundamental
    assert gmid.hd3(vid, iout, amplitude) == pytest.approx(closed, rel=0.02)
    assert gmid.slope(vid, iout) == pytest.approx(a1, rel=1e-5)


def test_hd3_on_an_uneven_grid():
    vid = np.sort(np.concatenate([np.linspace(-0.2, 0.2, 151), [0.0123, -0.0311, 0.0777]]))
    a1, a3 = 1.0, -4.0
    assert gmid.hd3(vid, a1 * vid + a3 * vid ** 3, 0.05) == pytest.approx(
        abs(a3) * 0.05 ** 2 / 4 / abs(a1 + 0.75 * a3 * 0.05 ** 2), rel=1e-9)


def test_hd3_refusals():
    vid, iout = cubic(1.0, -1.0, span=0.05)
    with pytest.raises(gmid.TableError, match="runs past"):
        gmid.hd3(vid, iout, 0.08)
    with pytest.raises(gmid.TableError, match="above zero"):
        gmid.hd3(vid, iout, 0.0)
    with pytest.raises(gmid.TableError, match="rising"):
        gmid.hd3(vid[::-1], iout, 0.02)
    broken = iout.copy()
    broken[3] = math.nan
    with pytest.raises(gmid.TableError, match="finite"):
        gmid.hd3(vid, broken, 0.02)
    with pytest.raises(gmid.TableError, match="no fundamental"):
        gmid.hd3(vid, np.zeros_like(vid), 0.02)


# ------------------------------------------------------------------------------
# Bench parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"finger_width": 0.0}, "finger width"),
    ({"length": -0.5}, "length"),
    ({"tail": 0.0}, "tail current"),
    ({"fingers": 0}, "fingers"),
    ({"drain": 0.5}, "drain"),
])
def test_pair_bench_refusals(change, message):
    values = dict(finger_width=4.9, fingers=4, length=0.5, tail=130e-6, common_mode=0.4, drain=0.25)
    values.update(change)
    with pytest.raises(gmid.TableError, match=message):
        gmid.pair_deck("tt_27", gmid.PairBench(**values))


def test_unknown_corner():
    with pytest.raises(gmid.TableError, match="unknown corner"):
        gmid.device_deck("nokit_27")


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """One short ngspice run: a single length at one corner, read back as written."""
    folder = tmp_path_factory.mktemp("gmid")
    paths = gmid.device_tables("tt_27", folder, lengths=(0.5,), step=0.02)
    assert (folder / "runs" / "devices_tt_27" / ".spiceinit").is_file()
    return {kind: gmid.read_csv(path, gmid.COLUMNS) for kind, path in zip(gmid.DEVICES, paths)}


@pytest.mark.parametrize("kind", list(gmid.DEVICES))
def test_generator_matches_the_fixture(fresh, kind):
    fixture = table(kind)._part(0.5)

    # the fixture deck solves all eight devices together, so the two agree to ngspice's reltol
    for column in gmid.COLUMNS:
        assert np.allclose(fresh[kind][column], fixture[column], rtol=1e-3, atol=0), column


def test_generator_density_by_hand(fresh):
    # the deck draws w = 4 um in two fingers
    for kind in gmid.DEVICES:
        assert np.allclose(fresh[kind]["id_w"], fresh[kind]["id"] / 4.0, rtol=1e-5)


# ------------------------------------------------------------------------------
# Noise factor against hand values
# ------------------------------------------------------------------------------

THERMAL_VOLTAGE = 1.380649e-23 / 1.602176634e-19     # V/K


def weak_and_strong(columns, corner):
    """Shot-noise ratio at the gm/Id peak and gamma where gm/Id falls to 5 on the high side."""
    peak = int(np.argmax(columns["gm_id"]))
    ut = THERMAL_VOLTAGE * gmid.kelvin(corner)
    shot = 2 * ut * columns["gm_id"][peak] * columns["gamma"][peak]
    strong = peak + int(np.argmin(np.abs(columns["gm_id"][peak:] - 5.0)))
    assert columns["gm_id"][strong] == pytest.approx(5.0, abs=0.3)
    return shot, columns["gamma"][strong]


def check_nmos_gamma(columns, corner):
    shot, gamma = weak_and_strong(columns, corner)

    # weak inversion: sid = 2 q id, so gamma = 1 / (2 Ut gm/Id)
    assert 0.75 <= shot <= 1.25
    # strong inversion in saturation: 2/3 for a long channel, raised by short-channel effects
    assert 2 / 3 <= gamma <= 4 / 3


def test_generator_gamma_by_hand(fresh):
    check_nmos_gamma(fresh["nmos"], "tt_27")


@pytest.mark.parametrize("corner", list(gmid.CORNERS))
def test_fixture_gamma_by_hand(corner):
    device = table("nmos", corner)
    for length in device.lengths:
        check_nmos_gamma(device._part(length), corner)


def test_gamma_bound_refuses_a_factor_of_four():
    columns = table()._part(0.5)
    for scale in (4.0, 0.25, 2.0, 0.5):
        with pytest.raises(AssertionError):
            check_nmos_gamma(dict(columns, gamma=columns["gamma"] * scale), "tt_27")
