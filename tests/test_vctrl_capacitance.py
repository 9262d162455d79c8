import copy
import math

import numpy as np
import pytest

from gelid_quad import characterise as ch
from gelid_quad import model
from gelid_quad.measure import MeasurementError
from gelid_quad.parameters import ParameterError, Parameters

VDD = 0.7
FREQUENCIES = np.geomspace(1e6, 1e11, 51)       # the bias deck's ac dec 10 1e6 1e11
VBP_POLE = 500e6
VBN_POLE = 800e6


def node_capacitance(level):
    return 200e-15 + 150e-15 * level / VDD


# MODEL TABLE

@pytest.fixture
def parameters(cases):
    loaded = Parameters.from_json(cases / "model_synthetic.json")
    points = np.asarray(loaded.vctrl)
    loaded.vctrl_capacitance = [node_capacitance(level) for level in points]
    return loaded.check()


def test_capacitance_at_a_point_is_its_table_value(parameters):
    for level, value in zip(parameters.vctrl, parameters.vctrl_capacitance):
        assert model.capacitance(parameters, level) == pytest.approx(value)


def test_capacitance_between_points_is_interpolated(parameters):
    points = np.asarray(parameters.vctrl)
    for low, high in zip(points[:-1], points[1:]):
        for weight in (0.25, 0.5, 0.9):
            level = low + weight * (high - low)
            assert model.capacitance(parameters, level) == pytest.approx(node_capacitance(level))


def test_capacitance_between_two_steps_of_the_table(parameters):
    points = np.asarray(parameters.vctrl)
    parameters.vctrl_capacitance = np.where(points < 0.3, 100e-15, 400e-15).tolist()
    middle = (0.28 + 0.35) / 2
    assert model.capacitance(parameters, middle) == pytest.approx(250e-15)
    assert model.capacitance(parameters, 0.28) == pytest.approx(100e-15)
    assert model.capacitance(parameters, 0.35) == pytest.approx(400e-15)


def test_capacitance_holds_the_end_values_outside_the_points(parameters):
    points = np.asarray(parameters.vctrl)
    assert model.capacitance(parameters, 0.0) == pytest.approx(node_capacitance(points[0]))
    assert model.capacitance(parameters, VDD) == pytest.approx(node_capacitance(points[-1]))


@pytest.mark.parametrize("table", [
    lambda size: [math.nan] + [250e-15] * (size - 1),
    lambda size: [-250e-15] + [250e-15] * (size - 1),
    lambda size: [0.0] * size,
    lambda size: [250e-15] * (size - 1),
])
def test_a_garbled_capacitance_table_is_refused(parameters, table):
    garbled = copy.deepcopy(parameters)
    garbled.vctrl_capacitance = table(len(parameters.vctrl))
    with pytest.raises(ParameterError, match="vctrl_capacitance"):
        garbled.check()


# SMALL-SIGNAL RUN

def bias_rows(capacitance=node_capacitance, conductance=lambda level, frequency: 0.0, sign=1.0):
    """bias_ac rows as the bias deck echoes them, for a node of the given admittance."""
    sweep, _ = ch.sweep_params(VDD)
    lines = []
    for k, level in enumerate(sweep):
        for frequency in FREQUENCIES:
            vbp = -0.8 / (1 + 1j * frequency / VBP_POLE)
            vbn = 0.6 / (1 + 1j * frequency / VBN_POLE)
            susceptance = sign * 2 * math.pi * frequency * capacitance(level)
            lines.append(f"bias_ac {k} {frequency:.6e} {vbp.real:.6e} {vbp.imag:.6e} {vbn.real:.6e} "
                         f"{vbn.imag:.6e} {conductance(level, frequency):.6e} {susceptance:.6e}")
    return "\n".join(lines) + "\n"


def bias_run(monkeypatch, tmp_path, text):
    def run_solved(folder, deck, name, setup, costs):
        assert (deck, name) == ("bias", "bias")
        return text

    monkeypatch.setattr(ch, "run_solved", run_solved)
    points = np.linspace(0.2 * VDD, 0.8 * VDD, 7)
    return points, ch.bias_job(tmp_path, VDD, points.tolist(), None)


def test_a_pure_capacitor_gives_back_its_capacitance(monkeypatch, tmp_path):
    points, found = bias_run(monkeypatch, tmp_path, bias_rows())
    assert found["capacitance"] == pytest.approx([node_capacitance(level) for level in points], rel=1e-5)
    assert found["sweep"] == pytest.approx([share * VDD for share in ch.SWEEP_SHARES])
    for vbp, vbn in found["poles"]:
        assert vbp == pytest.approx(VBP_POLE, rel=0.02)
        assert vbn == pytest.approx(VBN_POLE, rel=0.02)


def test_a_small_leak_beside_the_capacitor_is_read_through(monkeypatch, tmp_path):
    leak = lambda level, frequency: 1e-6  # noqa: E731
    points, found = bias_run(monkeypatch, tmp_path, bias_rows(conductance=leak))
    assert found["capacitance"] == pytest.approx([node_capacitance(level) for level in points], rel=1e-5)


def test_a_current_of_the_swapped_sign_is_no_capacitance(monkeypatch, tmp_path):
    with pytest.raises(MeasurementError, match="lags"):
        bias_run(monkeypatch, tmp_path, bias_rows(sign=-1.0))


def test_a_swapped_sign_at_one_point_alone_is_refused(monkeypatch, tmp_path):
    rows = bias_rows().splitlines()
    sweep, _ = ch.sweep_params(VDD)
    last = len(sweep) - 1
    flipped = []
    for row in rows:
        words = row.split()
        if words[1] == str(last):
            words[-1] = f"{-float(words[-1]):.6e}"
        flipped.append(" ".join(words))
    with pytest.raises(MeasurementError, match="lags"):
        bias_run(monkeypatch, tmp_path, "\n".join(flipped) + "\n")


def test_a_resistive_node_is_refused(monkeypatch, tmp_path):
    heavy = lambda level, frequency: 1e-3  # noqa: E731
    with pytest.raises(MeasurementError, match="resistive"):
        bias_run(monkeypatch, tmp_path, bias_rows(conductance=heavy))


@pytest.mark.parametrize("garble", ["nan", "word", "short", "missing point", "empty"])
def test_a_garbled_small_signal_log_is_refused(monkeypatch, tmp_path, garble):
    rows = bias_rows().splitlines()
    probe = int(np.argmin(np.abs(np.log(FREQUENCIES / ch.PROBE_FREQUENCY))))
    if garble == "nan":
        words = rows[probe].split()
        rows[probe] = " ".join(words[:-1] + ["nan"])
    elif garble == "word":
        rows[probe] = rows[probe].replace(rows[probe].split()[-1], "1.2e-04.5")
    elif garble == "short":
        rows[probe] = " ".join(rows[probe].split()[:-1])
    elif garble == "missing point":
        rows = [row for row in rows if row.split()[1] != "4"]
    elif garble == "empty":
        rows = ["Note: the bias deck wrote nothing"]
    with pytest.raises(MeasurementError):
        bias_run(monkeypatch, tmp_path, "\n".join(rows) + "\n")
