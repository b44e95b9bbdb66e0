# ----------------------------------------------------------------------
# column_model.py  Signal model of the biolinlog column
# ----------------------------------------------------------------------
"""Currents are in A, voltages in V and times in s."""

from dataclasses import dataclass

import numpy as np

from fitting import evaluate

# ---------------------------------------------------------------- frame
# Times from the reset release that starts integration, as the sequencer
# makes them. The select turns on before each sample and off after it.
SELECT_1 = (11.9e-6, 14.2e-6)
SAMPLE_1 = 14.0e-6
SELECT_2 = (17.9e-6, 20.2e-6)
SAMPLE_2 = 20.0e-6
TIME_STEP = 20e-9
FULL_SCALE = 10e-6
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def ekv_shape(x):
    """ln^2(1 + e^(x/2)), the EKV interpolation from weak to strong inversion."""
    return np.logaddexp(0.0, np.asarray(x, dtype=float) / 2) ** 2


# ---------------------------------------------------------------- pixel
@dataclass
class Transistor:
    """PMOS with its bulk on its source: EKV with mobility reduction."""
    specific: float          # I_spec, A
    threshold: float         # V_T0, V
    slope: float             # n
    mobility: float          # theta, 1/V
    ut: float                # kT/q, V

    def current(self, vsg, vsd):
        vsg, vsd = np.asarray(vsg, dtype=float), np.asarray(vsd, dtype=float)
        pinch = (vsg - self.threshold) / self.slope
        reduction = 1 / (1 + self.mobility * np.maximum(vsg - self.threshold, 0))
        return self.specific * reduction * (ekv_shape(pinch / self.ut) - ekv_shape((pinch - vsd) / self.ut))


@dataclass
class Readout:
    """M2 from VDD with its gate on PD, the select's on-resistance, the bus at VX(I)."""
    m2: Transistor
    vdd: float
    r_select: float
    bus_coefficients: np.ndarray     # VX = c0 + c1 I + c2 I^2

    def current(self, v_pd):
        """Bus current at PD voltage v_pd, solved for the drop across the select."""
        v_pd = np.atleast_1d(np.asarray(v_pd, dtype=float))
        vsg = self.vdd - v_pd
        low, high = np.zeros_like(v_pd), np.full_like(v_pd, 1e-4)
        for _ in range(60):
            middle = (low + high) / 2
            vsd = self.vdd - evaluate(self.bus_coefficients, middle) - middle * self.r_select
            above = self.m2.current(vsg, vsd) > middle
            low, high = np.where(above, middle, low), np.where(above, high, middle)
        return (low + high) / 2

    def gain(self, v_pd, step=1e-4):
        """dI/dV_PD, in A/V, negative since the current falls as PD rises."""
        return (self.current(v_pd + step) - self.current(v_pd - step)) / (2 * step)


@dataclass
class Pixel:
    readout: Readout
    m1: Transistor
    v_reset: float                   # VRST, V
    v_log: float                     # VLOG, V
    r_reset: float                   # M1 at the hard reset, Ohm
    dark_coefficients: np.ndarray    # leakage into PD = d0 + d1 V
    cap_voltage: np.ndarray          # PD capacitance table, V
    cap_value: np.ndarray            # and F
    release_step: float              # PD step at the reset release, V
    select_charge: float             # charge onto PD when the select turns on, C

    def __post_init__(self):
        # charge on PD against its voltage, the capacitance table integrated
        # and held at its end values beyond the table
        self.charge_grid = np.linspace(self.cap_voltage[0] - 0.5, self.cap_voltage[-1] + 1.0, 801)
        middle = self.capacitance((self.charge_grid[1:] + self.charge_grid[:-1]) / 2)
        self.charge_table = np.concatenate([[0.0], np.cumsum(np.diff(self.charge_grid) * middle)])

    def capacitance(self, v):
        return np.interp(v, self.cap_voltage, self.cap_value)

    def charge(self, v):
        return np.interp(v, self.charge_grid, self.charge_table)

    def net_current(self, v, iph):
        """Photocurrent and dark current into PD less the log load of M1."""
        vsg = v - self.v_log
        return iph + evaluate(self.dark_coefficients, v) - self.m1.current(vsg, v - self.v_reset)

    def reset_level(self, iph):
        """PD at the hard reset, the photocurrent and leakage flowing through M1."""
        return self.v_reset + (iph + evaluate(self.dark_coefficients, self.v_reset)) * self.r_reset

    def trace(self, iph, until=SAMPLE_2):
        """PD voltage at SAMPLE_1 and SAMPLE_2 for each photocurrent, by backward Euler in charge."""
        iph = np.atleast_1d(np.asarray(iph, dtype=float))
        v = self.reset_level(iph) + self.release_step
        steps = int(round(until / TIME_STEP))
        events = {int(round(SELECT_1[0] / TIME_STEP)): +1, int(round(SELECT_1[1] / TIME_STEP)): -1,
                  int(round(SELECT_2[0] / TIME_STEP)): +1}
        samples = {int(round(SAMPLE_1 / TIME_STEP)): "s1", int(round(SAMPLE_2 / TIME_STEP)): "s2"}
        found = {}
        for step in range(1, steps + 1):
            q_old = self.charge(v)
            new = v.copy()
            for _ in range(30):
                residual = self.charge(new) - q_old - TIME_STEP * self.net_current(new, iph)
                slope = (self.capacitance(new) - TIME_STEP * (self.net_current(new + 1e-5, iph)
                                                              - self.net_current(new - 1e-5, iph)) / 2e-5)
                change = np.clip(residual / slope, -0.2, 0.2)
                new = new - change
                if np.max(np.abs(change)) < 1e-9:
                    break
            v = new
            if step in events:
                v = v + events[step] * self.select_charge / self.capacitance(v)
            if step in samples:
                found[samples[step]] = v.copy()
        return found["s1"], found["s2"]

    def samples(self, iph):
        """Bus currents (I_R, I_S1, I_S2) of one pixel frame."""
        s1, s2 = self.trace(iph)
        reset = self.readout.current(self.reset_level(np.atleast_1d(iph)))
        return reset, self.readout.current(s1), self.readout.current(s2)


# ---------------------------------------------------------------- copies
@dataclass
class Copy:
    """A current copy y = c0 + c1 x + c2 x^2 + ..., x and y in A."""
    coefficients: np.ndarray

    def __call__(self, x):
        return evaluate(self.coefficients, np.asarray(x, dtype=float))

    @property
    def gain(self):
        return self.coefficients[1]

    @property
    def offset(self):
        return self.coefficients[0]


@dataclass
class Integrator:
    """Reading V_OD of a window against the current delivered into it."""
    coefficients: np.ndarray         # V_OD = v0 + g I + c2 I^2 + c3 I^3

    def __call__(self, current):
        return evaluate(self.coefficients, np.asarray(current, dtype=float))

    @property
    def gain(self):
        return self.coefficients[1]


# ---------------------------------------------------------------- column
@dataclass
class Column:
    pixel: Pixel
    mirror: Copy                     # ITEST to bus current
    conveyor: Copy                   # bus current to Z
    memory: Copy                     # stored to delivered current, each memory into its integrator input
    restore: Copy                    # current that S sinks from Z while D samples, against its stored current
    integrator: Integrator
    ibts: float                      # slope threshold as the integrator sees it, A
    ibtl: float                      # level threshold, A
    comparator_sigma: float          # comparator offset, V

    def delivered(self, bus_reset, bus_signal):
        """Current that D delivers after storing Z at the reset less S's copy of the signal."""
        stored = self.conveyor(bus_reset) - self.restore(self.conveyor(bus_signal))
        return self.memory(stored)

    def test_current(self, itest):
        """Delta-reset current of a test frame: S holds Z of an empty bus."""
        return self.delivered(self.mirror(itest), np.zeros_like(np.asarray(itest, dtype=float)))

    def test_reading(self, itest):
        return self.integrator(self.test_current(itest))

    def pixel_frame(self, iph):
        """I_DR, the slope and level readings and the flag of each photocurrent."""
        bus_reset, bus_1, bus_2 = self.pixel.samples(iph)
        delta_reset = self.delivered(bus_reset, bus_2)
        gain = self.integrator.gain
        slope = gain * (self.memory(self.conveyor(bus_1)) - self.memory(self.conveyor(bus_2)) - self.ibts)
        level = gain * (delta_reset - self.ibtl)
        log = (level > 0) & (slope < 0)
        return delta_reset, slope, level, log

    def delta_reset(self, iph):
        return self.pixel_frame(iph)[0]
