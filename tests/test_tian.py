# ----------------------------------------------------------------------
# test_tian.py  Tests of the Tian loop-gain post script
# ----------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tian  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "tian.py"
FREQUENCY = np.logspace(0, 10, 801)
INPUT_IMPEDANCE = 10e3
OUTPUT_IMPEDANCE = 1e3


# ---------------------------------------------------------------- probe model
def probe_runs(gain):
    """v1 i1 v2 i2 that the deck would write for a loop of return ratio gain.

    The amplifier drives the probe's - side through OUTPUT_IMPEDANCE with
    -A times the voltage on the + side, which INPUT_IMPEDANCE loads.
    """
    zi, zo = INPUT_IMPEDANCE, OUTPUT_IMPEDANCE
    amplifier = gain * (zi + zo) / zi
    runs = []
    for vt, it in ((1, 0), (0, 1)):
        # unknowns: vx, vy, current through the probe from + to -
        matrix = np.zeros((len(gain), 3, 3), complex)
        right = np.zeros((len(gain), 3), complex)
        matrix[:, 0, :] = [-1, 1, 0]
        right[:, 0] = vt
        matrix[:, 1, 1] = 1 / zi
        matrix[:, 1, 2] = 1
        matrix[:, 2, 0] = -1 / zo
        matrix[:, 2, 1] = -amplifier / zo
        matrix[:, 2, 2] = 1
        right[:, 2] = -it
        vx, _, current = np.linalg.solve(matrix, right[..., None])[..., 0].T
        runs += [vx, current]
    return runs


def write_case(path, loops):
    names = [f"{loop}_{quantity}" for loop in loops for quantity in tian.QUANTITIES]
    columns = [value for loop in loops.values() for value in probe_runs(loop)]
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for row in range(len(FREQUENCY)):
            words = [f"{FREQUENCY[row]:.9e}"]
            for column in columns:
                words += [f"{column[row].real:.9e}", f"{column[row].imag:.9e}"]
            handle.write(" " + " ".join(words) + "\n")


def two_pole(crossover, second_pole, first_pole=1.0):
    """A(0) chosen so that |T| is 1 exactly at crossover."""
    low = math.hypot(1, crossover / first_pole) * math.hypot(1, crossover / second_pole)
    s = 1j * FREQUENCY
    return low / ((1 + s / first_pole) * (1 + s / second_pole))


# ---------------------------------------------------------------- known answers
def test_probe_model_recovers_the_loop_gain():
    gain = two_pole(1e6, 1e6)
    assert np.allclose(tian.loop_gain(*probe_runs(gain)), gain, rtol=1e-9)


@pytest.mark.parametrize("crossover, second_pole, expected", [
    (1e6, 1e6, 45.0),            # second pole at crossover: 90 + 45 deg of lag
    (1e6, 3**0.5 * 1e6, 60.0),   # second pole at sqrt(3) times crossover: 90 + 30
])
def test_two_pole_margin(crossover, second_pole, expected):
    gain = tian.loop_gain(*probe_runs(two_pole(crossover, second_pole)))
    assert tian.phase_margin(FREQUENCY, gain) == pytest.approx(expected, abs=0.3)


def test_double_gain_is_caught():
    gain = tian.loop_gain(*probe_runs(2 * two_pole(1e6, 3**0.5 * 1e6)))
    assert tian.phase_margin(FREQUENCY, gain) < 50


def test_swapped_sign_is_caught():
    gain = tian.loop_gain(*probe_runs(-two_pole(1e6, 3**0.5 * 1e6)))
    assert tian.phase_margin(FREQUENCY, gain) != pytest.approx(60.0, abs=5)


def test_swapped_probe_runs_are_caught():
    v1, i1, v2, i2 = probe_runs(two_pole(1e6, 3**0.5 * 1e6))
    gain = tian.loop_gain(v2, i2, v1, i1)
    assert not np.allclose(gain, two_pole(1e6, 3**0.5 * 1e6), rtol=0.1)


# ---------------------------------------------------------------- worst crossing
def two_crossings(first_margin, second_margin):
    """|T| falls through 1 at 1 kHz and again at 1 MHz, with the given margins."""
    magnitude = np.where(FREQUENCY < 1e3, 10.0, np.where(FREQUENCY < 1e5, 0.1, np.where(FREQUENCY < 1e6, 10.0, 0.1)))
    phase = np.where(FREQUENCY < 1e5, first_margin - 180, second_margin - 180)
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(70.0, 40.0), (40.0, 70.0)])
def test_worst_crossing_in_either_order(first, second):
    gain = tian.loop_gain(*probe_runs(two_crossings(first, second)))
    assert tian.phase_margin(FREQUENCY, gain) == pytest.approx(40.0, abs=0.01)


# ---------------------------------------------------------------- script
def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def write_states(folder, states):
    for state, loops in states.items():
        write_case(folder / tian.DATA_FILE.format(state=state), loops)


def figures(stdout):
    """Every printed value by name, in the order printed."""
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


# Unequal margins in every state, so that a swapped state or loop shows.
STATE_MARGINS = {
    "free": (45.0, 60.0),
    "hold_a": (60.0, 45.0),
    "hold_b": (52.0, 70.0),
}


def second_pole_for(margin):
    """Second pole, in units of the crossover, that leaves the given margin."""
    return 1 / math.tan(math.radians(90 - margin))


def test_script_prints_every_state(tmp_path):
    write_states(tmp_path, {
        state: {"dm": two_pole(1e6, second_pole_for(dm) * 1e6), "cm": two_pole(1e5, second_pole_for(cm) * 1e5)}
        for state, (dm, cm) in STATE_MARGINS.items()
    })
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    for state, (dm, cm) in STATE_MARGINS.items():
        assert values[f"pm_{state}_deg"] == [pytest.approx(dm, abs=0.3)]
        assert values[f"cm_pm_{state}_deg"] == [pytest.approx(cm, abs=0.3)]
    assert values["pm_deg"] == [pytest.approx(dm, abs=0.3) for dm, _ in STATE_MARGINS.values()]
    assert values["cm_pm_deg"] == [pytest.approx(cm, abs=0.3) for _, cm in STATE_MARGINS.values()]


def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr and "pm_deg" not in done.stdout


def test_missing_state_fails(tmp_path):
    loops = {"dm": two_pole(1e6, 1e6), "cm": two_pole(1e5, 3**0.5 * 1e5)}
    write_states(tmp_path, {"free": loops, "hold_b": loops})
    done = run_script(tmp_path)
    assert done.returncode != 0 and "hold_a" in done.stderr and "pm_deg" not in done.stdout


def test_missing_loop_fails(tmp_path):
    loops = {"dm": two_pole(1e6, 1e6), "cm": two_pole(1e5, 3**0.5 * 1e5)}
    write_states(tmp_path, {"free": loops, "hold_a": {"dm": two_pole(1e6, 1e6)}, "hold_b": loops})
    done = run_script(tmp_path)
    assert done.returncode != 0 and "cm_v1" in done.stderr and "pm_deg" not in done.stdout


def test_garbled_file_fails(tmp_path):
    loops = {"dm": two_pole(1e6, 1e6), "cm": two_pole(1e5, 3**0.5 * 1e5)}
    write_states(tmp_path, {"free": loops, "hold_a": loops})
    (tmp_path / tian.DATA_FILE.format(state="hold_b")).write_text((CASES / "tian_garbled.txt").read_text())
    done = run_script(tmp_path)
    assert done.returncode != 0 and "pm_deg" not in done.stdout


def test_no_crossover_fails():
    gain = tian.loop_gain(*probe_runs(0.5 / (1 + 1j * FREQUENCY / 1e6)))
    with pytest.raises(tian.TianError):
        tian.phase_margin(FREQUENCY, gain)
