import math

import pytest

from gelid_quad import pump
from gelid_quad.spice import SimulationError

UP = 1.203344e-05                   # A, iforce in the up log
DOWN = 1.187260e-05                 # A, less iforce in the dn log
VCTRL = 0.35


@pytest.fixture
def corner(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def typed(typed_ngspice, cases, up="pump_op_up.log", down="pump_op_dn.log"):
    for state, log in (("up", up), ("dn", down)):
        typed_ngspice[f"pump_{state}"] = log if "\n" in log else (cases / log).read_text()


# TYPED OPERATING POINTS

def test_up_and_down_come_back_positive(typed_ngspice, cases, corner):
    typed(typed_ngspice, cases)
    up, down = pump.pump_currents(corner, 3, VCTRL)
    assert (up, down) == (pytest.approx(UP), pytest.approx(DOWN))
    deck = (corner / "pump_up.sp").read_text()
    assert ".param level=0.350000 band=3 up_on=1 dn_on=0" in deck
    assert ".param level=0.350000 band=3 up_on=0 dn_on=1" in (corner / "pump_dn.sp").read_text()


def test_operating_point_keeps_the_pump_and_bias_nodes(typed_ngspice, cases, corner):
    typed(typed_ngspice, cases)
    nodes, current = pump.operating_point(corner, 3, VCTRL, "up", "pump")
    assert current == pytest.approx(UP)
    assert nodes["xcp.up_gate"] == pytest.approx(0.2104561)
    assert set(nodes) == {"xcp.pbias", "xcp.sink_ref", "xcp.up_gate", "xcp.replica", "xbias.tail",
                          "vbn", "vbp", "cp_bias", "vbuf"}


@pytest.mark.parametrize("up, down", [
    ("pump_op_dn.log", "pump_op_up.log"),
    ("pump_op_up.log", "pump_op_up.log"),
    ("pump_op_dn.log", "pump_op_dn.log"),
])
def test_a_reading_of_the_wrong_sign_fails(typed_ngspice, cases, corner, up, down):
    typed(typed_ngspice, cases, up, down)
    with pytest.raises(SimulationError, match="wrong sign"):
        pump.pump_currents(corner, 3, VCTRL)


def test_a_zero_reading_fails(typed_ngspice, cases, corner):
    zero = (cases / "pump_op_dn.log").read_text().replace("iforce = -1.187260e-05", "iforce = 0.000000e+00")
    typed(typed_ngspice, cases, down=zero)
    with pytest.raises(SimulationError, match="wrong sign"):
        pump.pump_currents(corner, 3, VCTRL)


@pytest.mark.parametrize("old, new", [
    ("iforce = 1.203344e-05", "iforce = 1.203344e-05.2"),
    ("iforce = 1.203344e-05", ""),
    ("xcp.up_gate = 2.104561e-01", ""),
])
def test_a_garbled_or_cut_log_fails(typed_ngspice, cases, corner, old, new):
    text = (cases / "pump_op_up.log").read_text()
    assert old in text
    typed(typed_ngspice, cases, up=text.replace(old, new))
    with pytest.raises(SimulationError):
        pump.pump_currents(corner, 3, VCTRL)


# READINGS HANDED IN

def readings(monkeypatch, values):
    calls = []

    def operating_point(folder, band, vctrl, state="idle", name="pump_op", shunted=True, every_node=False):
        calls.append(state)
        return {"xcp.up_gate": 0.3}, values[state]

    monkeypatch.setattr(pump, "operating_point", operating_point)
    return calls


def test_down_is_the_negated_dn_reading(monkeypatch, tmp_path):
    calls = readings(monkeypatch, {"up": 20e-6, "dn": -19e-6})
    assert pump.pump_currents(tmp_path, 0, VCTRL) == (pytest.approx(20e-6), pytest.approx(19e-6))
    assert calls == ["up", "dn"]


@pytest.mark.parametrize("up, dn", [(-20e-6, -19e-6), (20e-6, 19e-6), (-20e-6, 19e-6), (0.0, -19e-6)])
def test_readings_of_the_wrong_sign_fail(monkeypatch, tmp_path, up, dn):
    readings(monkeypatch, {"up": up, "dn": dn})
    with pytest.raises(SimulationError, match="wrong sign"):
        pump.pump_currents(tmp_path, 0, VCTRL)


@pytest.mark.parametrize("up, dn", [(math.nan, -19e-6), (20e-6, math.nan), (math.inf, -19e-6)])
def test_a_reading_that_is_not_finite_fails(monkeypatch, tmp_path, up, dn):
    readings(monkeypatch, {"up": up, "dn": dn})
    with pytest.raises(SimulationError):
        pump.pump_currents(tmp_path, 0, VCTRL)
