# ----------------------------------------------------------------------
# test_linearity.py  Parsing and errors of the linearity record
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import linearity  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
# V_OD = 3 mV + 100 mV/uA (I + 1e-4 I (I - 1)(I - 9)), DRO 2.5 nA above ITEST
OUTPUT = (CASES / "linearity_output.txt").read_text()


def cubic_error_pct(level):
    return 1e-4 * level * (level - 1) * (level - 9) / 10 * 100


# ---------------------------------------------------------------- known answers
def test_known_column():
    runs = linearity.parse_runs(OUTPUT, "tt")
    assert sorted(runs) == list(linearity.LEVELS_UA)
    assert runs[5.0]["test_vod_mv"] == pytest.approx(502.2)
    record = linearity.corner_record(runs)
    for level in linearity.LEVELS_UA:
        assert record["test_vod_mv"][level] == pytest.approx(cubic_error_pct(level), abs=1e-9)
        # a plain offset is the zero reading and leaves no error
        assert record["test_dro_ua"][level] == pytest.approx(0.0, abs=1e-9)
    assert record["test_vod_mv"][5.0] == pytest.approx(-0.08)
    assert linearity.worst(record["test_vod_mv"]) == (10.0, pytest.approx(0.09))


def test_curvature_within_the_calibration_is_removed():
    # r = 0.1 I / (1 - 0.002 I), the form that the calibration fits
    readings = {level: 0.1 * level / (1 - 0.002 * level) for level in linearity.LEVELS_UA}
    errors = linearity.errors_pct_fs(readings)
    assert max(abs(error) for error in errors.values()) < 1e-9


def test_other_corner_is_not_taken():
    assert linearity.parse_runs(OUTPUT, "ff_hot") == {}
    with pytest.raises(ValueError):
        linearity.corner_record(linearity.parse_runs(OUTPUT, "ff_hot"))


def test_view_line():
    assert linearity.netlists(OUTPUT) == "Schematic of pixel, vlogref, testmirror, cci, integrator"
    with pytest.raises(ValueError):
        linearity.netlists(OUTPUT.replace("Not a sign-off. ", ""))


def test_levels_in_microamps():
    assert linearity.microamps("5u") == pytest.approx(5.0)
    assert linearity.microamps("0") == 0.0
    assert linearity.microamps("1.25e-06") == pytest.approx(1.25)
    with pytest.raises(ValueError):
        linearity.microamps("5 uA")


# ---------------------------------------------------------------- worst of several
def test_worst_in_both_orders():
    assert linearity.worst({1.0: 0.2, 5.0: -0.3}) == (5.0, -0.3)
    assert linearity.worst({5.0: -0.3, 1.0: 0.2}) == (5.0, -0.3)
    assert linearity.worst({1.0: -0.3, 5.0: 0.2}) == (1.0, -0.3)
    assert linearity.worst({5.0: 0.2, 1.0: -0.3}) == (1.0, -0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        linearity.worst({})


# ---------------------------------------------------------------- missing or garbled
def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        linearity.parse_runs(OUTPUT.replace("test_vod_mv=502.2", "test_vod_mv=5o2.2"), "tt")
    with pytest.raises(ValueError):
        linearity.parse_runs(OUTPUT.replace("test_vod_mv=502.2", "test_vod_mv=nan"), "tt")
    with pytest.raises(ValueError):
        linearity.parse_runs(OUTPUT.replace("test_vod_mv=502.2", "test_vod_mv"), "tt")


def test_repeated_level_fails():
    line = OUTPUT.splitlines()[4]
    with pytest.raises(ValueError):
        linearity.parse_runs(OUTPUT + line + "\n", "tt")


def test_missing_level_fails():
    text = "\n".join(line for line in OUTPUT.splitlines() if "itest=7u:" not in line)
    with pytest.raises(ValueError, match="7"):
        linearity.corner_record(linearity.parse_runs(text, "tt"))


def test_missing_calibration_point_fails():
    text = "\n".join(line for line in OUTPUT.splitlines() if "itest=9u:" not in line)
    runs = linearity.parse_runs(text, "tt")
    with pytest.raises(ValueError):
        linearity.corner_record(runs, levels=(0.0, 1.0, 5.0, 10.0))


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="test_vod_mv"):
        linearity.corner_record(linearity.parse_runs(OUTPUT.replace("test_vod_mv=502.2, ", ""), "tt"))


def test_readings_that_do_not_rise_fail():
    readings = {level: -float(level) for level in linearity.LEVELS_UA}
    with pytest.raises(ValueError):
        linearity.errors_pct_fs(readings)
    readings = {level: float(level) for level in linearity.LEVELS_UA}
    readings[5.0] = float("inf")
    with pytest.raises(ValueError):
        linearity.errors_pct_fs(readings)


# ---------------------------------------------------------------- record for the model
def test_record_round_trip(tmp_path):
    record = linearity.corner_record(linearity.parse_runs(OUTPUT, "tt"))
    path = tmp_path / "record.txt"
    path.write_text(linearity.record_text("abc1234", {"tt": record}))
    assert model_bench.recorded_linearity(path, "tt") == pytest.approx(0.09)
    with pytest.raises(model_bench.ModelError):
        model_bench.recorded_linearity(path, "ff_hot")


def test_record_in_both_orders(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# head\ntt 0.18 5\nff_hot 0.28 7\n")
    assert model_bench.recorded_linearity(path, "ff_hot") == pytest.approx(0.28)
    path.write_text("ff_hot 0.28 7\ntt 0.18 5\n")
    assert model_bench.recorded_linearity(path, "tt") == pytest.approx(0.18)


@pytest.mark.parametrize("text", ["tt 0.18\n", "tt zero 5\n", "tt nan 5\n", "tt -0.1 5\n",
                                  "tt 0.18 5\ntt 0.2 5\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(model_bench.ModelError):
        model_bench.recorded_linearity(path, "tt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(model_bench.ModelError):
        model_bench.recorded_linearity(tmp_path / "none.txt", "tt")
