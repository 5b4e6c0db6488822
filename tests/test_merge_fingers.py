"""Finger merging tests on a small extracted netlist"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402

CASE = ROOT / "tests/cases/extracted_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:6], dict(field.split("=", 1) for field in fields[6:]))
    return found


def test_parallel_fingers_merge_with_summed_sizes():
    text, count, dropped = merge_fingers.merge(CASE.read_text())
    merged = devices(text)
    print(text)
    assert count == 4
    assert dropped == 1
    terminals, parameters = merged["X0"]
    assert terminals == ["drain", "nbias", "vss", "vss", "sg13_lv_nmos"]
    assert float(parameters["w"]) == pytest.approx(4.5e-6, rel=1e-6, abs=0)
    assert parameters["ng"] == "3"

    # The flipped finger adds its source area to the drain side
    assert float(parameters["ad"]) == pytest.approx(1.5e-12, rel=1e-6, abs=0)
    assert float(parameters["as"]) == pytest.approx(0.9e-12, rel=1e-6, abs=0)
    assert float(parameters["pd"]) == pytest.approx(9e-6, rel=1e-6, abs=0)


def test_other_lengths_and_devices_stay_apart():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    merged = devices(text)
    assert set(merged) == {"X0", "X3", "X5", "X6", "X8"}
    assert merged["X5"][1]["l"] == "0.5u"
    assert merged["X6"][1]["ng"] == "4"
    assert float(merged["X6"][1]["w"]) == pytest.approx(2e-6, rel=1e-6, abs=0)
    assert "Cw0 drain vss 3.5e-15" in text


def test_hbt_gets_self_heating_off():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    line = next(line for line in text.splitlines() if line.startswith("X8 "))
    assert line.endswith("selft=0")
    assert merge_fingers.merge(text)[0].count("selft=0") == 1


def test_shorted_dummy_is_dropped():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    assert "X4" not in text


@pytest.mark.parametrize("garbled, message", [
    ("X1 vss nbias drain vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1.5u", "has no l"),
    ("X1 vss nbias drain vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1.5x l=0.3u", "not a number"),
    ("X1 vss nbias drain vss sg13_lv_nmos ad 0.3p w=1.5u l=0.3u", "not key=value"),
])
def test_garbled_line_fails(garbled, message):
    lines = CASE.read_text().splitlines()
    lines[3] = garbled
    with pytest.raises(NetlistError, match=message):
        merge_fingers.merge("\n".join(lines))


def test_command_fails_on_missing_file(tmp_path, capsys):
    status = merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    assert status == 1
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


RF_SCHEMATIC = ROOT / "tests/cases/rf_schematic.sp"
RF_CASE = ROOT / "tests/cases/extracted_rf.spice"


def rf_merge(extracted=None, schematic=None):
    rf = merge_fingers.rf_instances((schematic or RF_SCHEMATIC.read_text()), "sample")
    return devices(merge_fingers.merge(extracted or RF_CASE.read_text(), rf)[0])


def test_rf_devices_keep_their_instances():
    merged = rf_merge()
    slice_line = merged["X0"][1]
    assert merged["X0"][0] == ["vtune", "gate", "vtune", "vss", "sg13_lv_nmos"]
    assert slice_line["ng"] == "4" and slice_line["m"] == "3" and slice_line["rfmode"] == "1"
    assert float(slice_line["w"]) == pytest.approx(4e-6, rel=1e-6, abs=0)

    # Its source and drain are one net, so the kit's model computes its junctions
    assert all(float(slice_line[key]) == 0 for key in ("ad", "as", "pd", "ps"))

    # The switch's flipped fingers still add up per instance, and the plain source merges as before
    switch = merged["X12"][1]
    assert switch["ng"] == "8" and switch["m"] == "2" and switch["rfmode"] == "1"
    assert float(switch["w"]) == pytest.approx(16e-6, rel=1e-6, abs=0)
    assert float(switch["ad"]) + float(switch["as"]) == pytest.approx(8 * 0.8e-12 / 2 * 2, rel=1e-6, abs=0)
    source = merged["X28"][1]
    assert source["ng"] == "2" and "m" not in source and "rfmode" not in source


def test_rf_finger_count_must_match_the_schematic():
    short = "\n".join(line for line in RF_CASE.read_text().splitlines() if not line.startswith("X11 "))
    with pytest.raises(NetlistError, match="11 fingers"):
        rf_merge(extracted=short)


def test_rf_device_missing_from_the_extraction_fails():
    without = "\n".join(line for line in RF_CASE.read_text().splitlines()
                        if not (line.startswith("X") and " gate " in line))
    with pytest.raises(NetlistError, match="gate"):
        rf_merge(extracted=without)


def test_rf_schematic_without_the_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        merge_fingers.rf_instances(RF_SCHEMATIC.read_text(), "other")


def test_shared_junction_of_a_varactor_net_is_left_to_the_model():
    lines = RF_CASE.read_text().replace(
        "X0 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u",
        "X0 vtune gate vtune vss sg13_lv_nmos ad=0.2p pd=2.4u as=459p ps=3670u")
    slice_line = rf_merge(extracted=lines)["X0"][1]
    assert all(float(slice_line[key]) == 0 for key in ("ad", "as", "pd", "ps"))
    assert float(slice_line["w"]) == pytest.approx(4e-6, rel=1e-6, abs=0)
