# ----------------------------------------------------------------------
# test_column_model.py  Tests of the column model and its fits
# ----------------------------------------------------------------------
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import column_model as cm  # noqa: E402
import fitting  # noqa: E402
import model_bench  # noqa: E402
import model_check  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UT = cm.thermal_voltage(27.0)


# ---------------------------------------------------------------- transistor
def test_strong_inversion_follows_the_square_law():
    device = cm.Transistor(specific=1e-7, threshold=0.6, slope=1.5, mobility=0.0, ut=UT)
    beta = 1e-7 / (2 * 1.5 * UT ** 2)
    saturated = device.current(1.6, 2.0)
    assert saturated == pytest.approx(beta / (2 * 1.5) * 1.0 ** 2, rel=0.03)
    triode = device.current(1.6, 0.1)
    assert triode == pytest.approx(beta * (1.0 * 0.1 - 1.5 * 0.1 ** 2 / 2), rel=0.03)


def test_weak_inversion_is_exponential():
    device = cm.Transistor(specific=1e-7, threshold=0.6, slope=1.5, mobility=0.0, ut=UT)
    ratio = device.current(0.1, 1.0) / device.current(0.1 - 1.5 * UT * math.log(10), 1.0)
    assert ratio == pytest.approx(10, rel=0.01)


def test_readout_solves_the_select_drop():
    m2 = cm.Transistor(1.25e-7, 0.62, 1.7, 0.1, UT)
    readout = cm.Readout(m2, 3.3, 1265.0, np.array([3.0474, 78.5, 0.0]))
    current = readout.current(1.6)[0]
    vsd = 3.3 - (3.0474 + 78.5 * current) - 1265.0 * current
    assert current == pytest.approx(float(m2.current(1.7, vsd)), rel=1e-6)
    assert 9e-6 < current < 12e-6
    assert readout.gain(1.6)[0] < 0


# ---------------------------------------------------------------- pixel
def flat_pixel(cap=36e-15, select_charge=0.0):
    """A pixel with a constant PD capacitance, no dark current and M1 far off."""
    m2 = cm.Transistor(1.25e-7, 0.62, 1.7, 0.1, UT)
    m1 = cm.Transistor(1e-7, 5.0, 1.4, 0.0, UT)
    readout = cm.Readout(m2, 3.3, 1265.0, np.array([3.0474, 0.0, 0.0]))
    return cm.Pixel(readout, m1, 1.6, 1.77, 8e3, np.array([0.0, 0.0]), np.array([1.0, 3.0]),
                    np.array([cap, cap]), 0.02, select_charge)


def test_linear_pixel_integrates_on_its_capacitance():
    pixel = flat_pixel()
    s1, s2 = pixel.trace(np.array([100e-12, 200e-12]))
    start = 1.6 + 100e-12 * 8e3 + 0.02
    assert s2[0] == pytest.approx(start + 100e-12 * cm.SAMPLE_2 / 36e-15, abs=1e-5)
    assert s2[1] - 1.62 == pytest.approx(2 * (s2[0] - 1.62), rel=1e-3)
    assert s1[0] == pytest.approx(start + 100e-12 * cm.SAMPLE_1 / 36e-15, abs=1e-5)
    doubled = flat_pixel(cap=72e-15).trace(np.array([100e-12]))[1][0]
    assert doubled - 1.62 == pytest.approx((s2[0] - 1.62) / 2, rel=1e-3)


def test_select_charge_moves_the_samples_down():
    plain = flat_pixel().trace(np.array([100e-12]))
    coupled = flat_pixel(select_charge=-36e-15 * 0.015).trace(np.array([100e-12]))
    assert coupled[0][0] - plain[0][0] == pytest.approx(-0.015, abs=1e-5)
    assert coupled[1][0] - plain[1][0] == pytest.approx(-0.015, abs=1e-5)


def test_log_load_clamps_the_photodiode():
    pixel = replace(flat_pixel(), m1=cm.Transistor(2.5e-5, 0.58, 1.4, 0.0, UT))
    _, s2 = pixel.trace(np.array([5e-9, 50e-9]))
    assert s2[1] - s2[0] == pytest.approx(1.4 * UT * math.log(10), rel=0.1)


# ---------------------------------------------------------------- column
def ideal_column(integrator=(0.0, 1e5, 0.0), memory=(0.0, 1.0, 0.0), offset=0.0):
    unit = cm.Copy(np.array([0.0, 1.0]))
    return cm.Column(pixel=None, mirror=unit, conveyor=unit, memory=cm.Copy(np.array(memory) + [offset, 0, 0]),
                     restore=unit, integrator=cm.Integrator(np.array(integrator)), ibts=0.3e-6, ibtl=3.5e-6,
                     comparator_sigma=2e-3)


def test_test_path_of_ideal_blocks_reads_itest():
    column = ideal_column()
    itest = np.array([0.0, 1e-6, 9e-6])
    assert np.allclose(column.test_current(itest), itest)
    assert np.allclose(column.test_reading(itest), 1e5 * itest)


def test_linearity_of_a_quadratic_column_is_small_and_offset_free():
    column = ideal_column(integrator=(0.003, 1e5, 1e8))
    plain, _ = model_bench.linearity(column, 0.0)
    with_offset, _ = model_bench.linearity(column, 100e-9)
    assert plain < 0.05
    assert with_offset == pytest.approx(plain, abs=1e-9)


def test_linearity_sees_a_cubic_column():
    # A reading I + c I^3 (uA) fitted through 0, 1 and 9 uA leaves c I (I - 1)
    # (I - 9) to first order in c, worst at 6.18 uA with 90.3 c, so a bow of
    # 1 % of full scale at 10 uA (c = 1e-4) leaves 0.0903 % FS.
    column = ideal_column(integrator=(0.0, 1e5, 0.0, 1e5 * 0.01 / 1e-10))
    worst, _ = model_bench.linearity(column, 0.0)
    assert worst == pytest.approx(0.0903, rel=0.05)


class StubColumn:
    """Pedestal, a linear range up to a knee and log steps of step_ua per decade."""

    def __init__(self, gain, knee, step_ua, flat_above=None):
        self.gain, self.knee, self.step, self.flat_above = gain, knee, step_ua * 1e-6, flat_above

    def delta_reset(self, iph):
        iph = np.asarray(iph, dtype=float)
        top = np.minimum(iph, self.flat_above) if self.flat_above else iph
        log = self.gain * self.knee + self.step * np.log10(np.maximum(top, self.knee) / self.knee)
        return 0.3e-6 + np.where(iph < self.knee, self.gain * iph, log)


def test_dynamic_range_of_a_known_column():
    column = StubColumn(gain=6e3, knee=1e-9, step_ua=1.0)
    dr, top, floor, gain = model_bench.dynamic_range(column, 12e-9, 5e-9)
    assert gain == pytest.approx(6e3)
    assert floor == pytest.approx(13e-9 / 6e3, rel=1e-9)
    assert top == pytest.approx(500e-9)
    assert dr == pytest.approx(20 * math.log10(500e-9 / floor), rel=1e-9)


def test_dynamic_range_stops_where_the_log_steps_merge():
    # Flat above 50 nA, the step from T/10 to T is log10(500 nA / T) uA, which
    # falls below 0.2 uA above 315 nA.
    column = StubColumn(gain=6e3, knee=1e-9, step_ua=1.0, flat_above=50e-9)
    _, top, _, _ = model_bench.dynamic_range(column, 12e-9, 5e-9)
    assert 315e-9 / 10 ** 0.05 < top <= 315e-9


# ---------------------------------------------------------------- fits and kit data
def test_least_squares_finds_an_exponential():
    x = np.linspace(0, 1, 20)
    found = fitting.least_squares(lambda p: p[0] * np.exp(p[1] * x) - 2.0 * np.exp(-3.0 * x), [1.0, -1.0])
    assert found == pytest.approx([2.0, -3.0], rel=1e-6)


def test_polynomial_needs_enough_points():
    assert fitting.polynomial([0, 1, 2], [1, 3, 5], 1) == pytest.approx([1, 2])
    with pytest.raises(fitting.FitError):
        fitting.polynomial([0, 1], [1, 3], 2)


@pytest.mark.parametrize("text, value", [("100p", 1e-10), ("5n", 5e-9), ("0.4u", 4e-7), ("1meg", 1e6), ("2", 2.0)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench.spice_number("5 n")


def test_cell_sizes_come_from_the_netlist():
    devices = model_bench.cell_transistors(CASES / "model_netlist.spice", "pair")
    assert devices == [("sg13_hv_pmos", ["out", "in", "vdd", "vdd"], pytest.approx(4.0), pytest.approx(1.0))]
    with pytest.raises(model_bench.ModelError):
        model_bench.cell_transistors(CASES / "model_netlist.spice", "nokit_cell")


def test_mismatch_constants_and_pelgrom(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {CASES / 'model_kit'}/cornerMOShv.lib mos_tt\n")
    constants = model_bench.mismatch_constants(header)
    assert constants["pmos", "delvto"] == pytest.approx(0.0045)
    assert constants["nmos", "tox"] == pytest.approx(7.4256e-9)
    device = ("sg13_hv_pmos", ["d", "g", "s", "b"], 1.0, 0.4)
    assert model_bench.sigma_vt(constants, device) == pytest.approx(0.0045 / math.sqrt(0.4))
    empty = tmp_path / "empty.spice"
    empty.write_text("* no library\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.mismatch_constants(empty)


# ---------------------------------------------------------------- model against transistors
@pytest.mark.parametrize("model, column, figure", [(6.0, 5.7, 3.0), (5.7, 6.0, 3.0), (0.8, 0.8, 0.0)])
def test_agreement_in_either_order(model, column, figure):
    assert model_check.agreement(model, column) == pytest.approx(figure)


def test_agreement_of_a_missing_value_fails():
    with pytest.raises(ValueError):
        model_check.agreement(float("nan"), 5.0)


def test_photocurrent_of_the_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IPH", "5n")
    assert model_check.photocurrent() == pytest.approx(5e-9)
    monkeypatch.delenv("SIGNOFF_IPH")
    with pytest.raises(model_bench.ModelError):
        model_check.photocurrent()
    monkeypatch.setenv("SIGNOFF_IPH", "five")
    with pytest.raises(model_bench.ModelError):
        model_check.photocurrent()
