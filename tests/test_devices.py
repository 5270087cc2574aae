# ------------------------------------------------------------------------------
# test_devices.py    PCell requests and their refusals
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from havsampler import devices, pdk


def request(device="cmim", **params):
    return devices.DeviceRequest(device, params or {"w": "14.09u", "l": "14.09u"})


def test_lengths():
    assert devices.parse_length("14.09u") == pytest.approx(14.09)
    assert devices.parse_length("500n") == pytest.approx(0.5)
    assert devices.microns(14.09) == "14.09u"
    with pytest.raises(devices.DeviceError, match="not a number"):
        devices.parse_length("14.09 microns")


@pytest.mark.parametrize("params, message", [
    ({"w": "0u", "l": "2u"}, "above zero"),
    ({"w": "-2u", "l": "2u"}, "above zero"),
    ({"w": "2.001u", "l": "2u"}, "off the"),
    ({"w": "2u"}, "missing"),
    ({"w": "2u", "l": "2u", "colour": "1"}, "unknown parameters"),
])
def test_bad_sizes(params, message):
    with pytest.raises(devices.DeviceError, match=message):
        devices.DeviceRequest("cmim", params).check()


def test_bad_finger_count():
    with pytest.raises(devices.DeviceError, match="at least one"):
        devices.DeviceRequest("nmos", {"w": "1u", "l": "0.13u", "ng": "0"}).check()


def test_unknown_device():
    with pytest.raises(devices.DeviceError, match="unknown device"):
        devices.DeviceRequest("varactor", {"w": "1u", "l": "1u"}).check()


def test_wrong_kit():
    with pytest.raises(devices.DeviceError, match="nokit"):
        devices.DeviceRequest("cmim", {"w": "2u", "l": "2u"}, kit="nokit").check()
    with pytest.raises(pdk.KitError, match="nokit"):
        pdk.kit_root("nokit")


def test_bad_request_fails_before_klayout(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(devices.DeviceError, match="above zero"):
        devices.build([devices.DeviceRequest("cmim", {"w": "0u", "l": "2u"})], tmp_path)
    assert not any(tmp_path.iterdir())


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT is not set"):
        devices.build([request()], tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError, match="not found"):
        devices.build([request()], tmp_path)


def test_devices_are_built(tmp_path):
    wanted = [request(),
              devices.DeviceRequest("ptap1", {"w": "1u", "l": "1u"}),
              devices.DeviceRequest("ntap1", {"w": "1u", "l": "1u"}),
              devices.DeviceRequest("nmos", {"w": "2u", "l": "0.5u", "ng": "2"}),
              devices.DeviceRequest("pmos", {"w": "2u", "l": "0.5u", "ng": "2"})]
    paths = devices.build(wanted, tmp_path)
    assert [path.name for path in paths] == [f"{item.cell_name}.gds" for item in wanted]
    mim = devices.load(paths[0])
    box = [shape for shape in mim.polygons if (shape.layer, shape.datatype) == pdk.layer("MIM")]
    assert len(box) == 1
    (x0, y0), (x1, y1) = box[0].bounding_box()
    assert (x1 - x0, y1 - y0) == (pytest.approx(14.09), pytest.approx(14.09))
    gate = [shape for shape in devices.load(paths[3]).polygons if (shape.layer, shape.datatype) == pdk.layer("GatPoly")]
    assert len(gate) == 2


def test_each_klayout_run_has_its_own_temporary_folder(tmp_path, monkeypatch):
    seen = []

    def fake_run(command, env, **_):
        scratch = env["TMPDIR"]
        seen.append(scratch)
        assert Path(scratch).parent == tmp_path and Path(scratch).is_dir()
        (tmp_path / f"{devices.DeviceRequest('cmim', {'w': width, 'l': '2u'}).cell_name}.gds").write_text("")
        return type("Run", (), {"returncode": 0, "stdout": "", "stderr": ""})()

    monkeypatch.setattr(devices.subprocess, "run", fake_run)
    for width in ("2u", "3u"):
        devices.build([devices.DeviceRequest("cmim", {"w": width, "l": "2u"})], tmp_path)
    assert len(seen) == 2 and seen[0] != seen[1]
    assert not any(Path(scratch).exists() for scratch in seen)


def test_each_run_has_its_own_temporary_folder(tmp_path, monkeypatch):
    # the kit's PCell library writes fixed file names in the temporary folder
    seen = []

    def fake_run(command, env, **options):
        seen.append(env["TMPDIR"])
        assert Path(env["TMPDIR"]).is_dir()
        return subprocess.CompletedProcess(command, 1, "", "refused")

    monkeypatch.setattr(devices.shutil, "which", lambda name: "/usr/bin/klayout")
    monkeypatch.setattr(devices.subprocess, "run", fake_run)
    for folder in ("one", "two"):
        with pytest.raises(devices.DeviceError, match="klayout failed"):
            devices.build([request()], tmp_path / folder)
    assert len(set(seen)) == 2
    assert all(Path(path).parent.parent == tmp_path and not Path(path).exists() for path in seen)
