import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("primitive_mismatch", ROOT / "studies" / "primitive_mismatch.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def log(folder, text):
    path = folder / "run.log"
    path.write_text(text)
    return path


def test_reads_the_named_figures(tmp_path):
    path = log(tmp_path, "Circuit: mirror\nout1_error_pct = -1.25\nratio_error_pct = 1.25\nout2_error_pct = 3e-1\n")
    assert study.read_figures(path, ["out1_error_pct", "out2_error_pct"]) == {"out1_error_pct": -1.25, "out2_error_pct": 0.3}


@pytest.mark.parametrize("text, message", [
    ("out1_error_pct = 1.0\n", "out2_error_pct not printed"),
    ("out1_error_pct = 1.0\nout2_error_pct = 1.0x\n", "is not a number"),
    ("out1_error_pct = nan\nout2_error_pct = 1.0\n", "is not finite"),
    ("", "not printed"),
])
def test_garbled_log_fails(tmp_path, text, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_figures(log(tmp_path, text), ["out1_error_pct", "out2_error_pct"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no run log"):
        study.read_figures(tmp_path / "run.log", ["out1_error_pct"])


def test_statistics_by_hand():
    figures = study.statistics([1.0, 2.0, 3.0, 4.0])
    assert figures["mean"] == 2.5
    assert math.isclose(figures["sigma"], math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[-3.0, 5.0, 1.0], [5.0, 1.0, -3.0]])
def test_least_and_greatest_in_either_order(values):
    figures = study.statistics(values)
    assert (figures["least"], figures["greatest"]) == (-3.0, 5.0)


def test_one_sample_fails():
    with pytest.raises(study.StudyError, match="too few"):
        study.statistics([1.0])


def test_more_samples_than_asked_fail(tmp_path):
    for index in (1, 2, 3):
        (tmp_path / "mirror_p8" / f"tt_sample_{index}").mkdir(parents=True)
    assert len(study.sample_logs(tmp_path, "mirror_p8", "tt", 3)) == 3
    with pytest.raises(study.StudyError, match="more than 2 samples"):
        study.sample_logs(tmp_path, "mirror_p8", "tt", 2)


hand_spec = importlib.util.spec_from_file_location("mirror_mismatch_hand", ROOT / "studies" / "mirror_mismatch_hand.py")
hand = importlib.util.module_from_spec(hand_spec)
hand_spec.loader.exec_module(hand)

KIT_LINES = """.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
"""


def test_kit_coefficients(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(KIT_LINES)
    assert hand.coefficients(path, "nmos") == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}


def test_kit_coefficient_missing_fails(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(KIT_LINES)
    with pytest.raises(hand.StudyError, match="sg13g2_lv_pmos_delvto_mm"):
        hand.coefficients(path, "pmos")
    with pytest.raises(hand.StudyError, match="no such file"):
        hand.coefficients(tmp_path / "absent.lib", "nmos")


def test_unit_sigma_by_hand():
    kit = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    figures = {"s_delvto": -7.5, "s_factuo": 1.0, "s_w": 0.0, "s_l": 0.0}
    # 7.5 /V times 2.76 mV, and 0.354 %, over 2 um²
    assert math.isclose(hand.unit_sigma(figures, kit, 2.0), math.hypot(7.5 * 0.0039, 0.005) / math.sqrt(2))
    assert math.isclose(hand.unit_sigma(figures, kit, 2.0), 0.02099, rel_tol=1e-3)


def test_output_sigma():
    assert math.isclose(hand.output_sigma(0.02, 1), 0.02 * math.sqrt(2))
    assert math.isclose(hand.output_sigma(0.02, 8), 0.02 * 1.5 / math.sqrt(2))
    with pytest.raises(hand.StudyError):
        hand.output_sigma(0.02, 0)
