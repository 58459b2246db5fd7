"""Parallel finger merge"""

import sys

import pytest

from gumtik.merge_fingers import NetlistError, convert, main

HEADER = ".subckt cell a b c vss\n"
FOOTER = ".ends cell\n"


def devices_of(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params_of(fields):
    return dict(field.split("=", 1) for field in fields[6:])


def fringe_of(text):
    return {line.split()[0]: float(line.split()[3]) for line in text.splitlines()
            if line.startswith("Cfringe")}


def test_two_fingers_become_one_device():
    netlist = (HEADER
               + "X0 a b c vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u\n"
               + "X1 c b a vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=2u l=0.5u\n"
               + "Cw0 a vss 1f\n" + FOOTER)
    text, before, after = convert(netlist)
    assert (before, after) == (2, 1)
    (device,) = devices_of(text)
    params = params_of(device)
    assert float(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    # X1 is reversed, so its source side adds to X0's drain side
    assert float(params["ad"]) == pytest.approx(0.38e-12 + 0.2e-12)
    assert float(params["as"]) == pytest.approx(0.68e-12 + 0.1e-12)
    assert float(params["pd"]) == pytest.approx(2.38e-6 + 2e-6)
    assert float(params["ps"]) == pytest.approx(4.68e-6 + 1e-6)
    # one finger's fringe is lost to the merge on each side, 0.2 fF/um at 2 um
    assert fringe_of(text) == pytest.approx({"Cfringe_X0_d": 0.4e-15, "Cfringe_X0_s": 0.4e-15})
    assert "Cw0 a vss 1f" in text


def test_zero_source_area_takes_the_model_default():
    netlist = (HEADER
               + "X0 a b c vdda sg13_lv_pmos ad=0.5p pd=3u as=0 ps=0 w=1u l=0.13u\n"
               + "X1 a b c vdda sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u\n"
               + FOOTER)
    text, _, _ = convert(netlist)
    params = params_of(devices_of(text)[0])
    default_area = 1e-6 * 0.34e-6
    assert float(params["as"]) == pytest.approx(default_area + 0.1e-12)
    assert float(params["ad"]) == pytest.approx(default_area + 0.1e-12)
    assert float(params["ps"]) == pytest.approx(2 * (1e-6 + 0.34e-6) + 1e-6)
    assert fringe_of(text)["Cfringe_X0_d"] == pytest.approx(0.1e-15)


def test_different_gates_or_lengths_stay_apart():
    netlist = (HEADER
               + "X0 a b c vss sg13_lv_nmos as=0.1p ad=0.1p ps=1u pd=1u w=1u l=0.13u\n"
               + "X1 a a c vss sg13_lv_nmos as=0.1p ad=0.1p ps=1u pd=1u w=1u l=0.13u\n"
               + "X2 a b c vss sg13_lv_nmos as=0.1p ad=0.1p ps=1u pd=1u w=1u l=0.2u\n"
               + FOOTER)
    text, before, after = convert(netlist)
    assert (before, after) == (3, 3)
    assert fringe_of(text) == {}


@pytest.mark.parametrize("body", [
    "X0 a b c vss sg13_lv_nmos w=1u\n",
    "X0 a b c vss sg13_lv_nmos w=1u l=0.13u as\n",
    "X0 a b c vss sg13_lv_nmos w=1u l=0.13x\n",
    "X0 a b c vss sg13_lv_nmos w=1u l=0.13u m=2\n",
    "X0 a b c vss sg13_lv_hvnmos w=1u l=0.45u\n",
    "X0 a b c vss sg13_lv_nmos w=1u\n+ l=0.13u\n",
    "R0 a b 1k\n",
])
def test_garbled_netlist_fails(body):
    with pytest.raises(NetlistError):
        convert(HEADER + body + FOOTER)


def test_netlist_without_subcircuit_fails():
    with pytest.raises(NetlistError):
        convert("X0 a b c vss sg13_lv_nmos w=1u l=0.13u\n")


def test_missing_file_fails(tmp_path):
    argv = sys.argv
    sys.argv = ["merge_fingers", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]
    try:
        assert main() == 1
    finally:
        sys.argv = argv
    assert not (tmp_path / "out.spice").exists()
