"""Model bench measurement tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model_fit  # noqa: E402

CASES = Path(__file__).resolve().parents[2] / "tests/cases/model"


# Figures printed by a deck
def test_parse_reads_each_figure():
    text = (CASES / "trip_output.txt").read_text()
    assert model_fit.parse_figures(text, ["fall_v", "rise_v"]) == {"fall_v": 1.61957, "rise_v": 1.64939}


def test_parse_rejects_garbled_value():
    with pytest.raises(model_fit.FitError, match="not a number"):
        model_fit.parse_figures((CASES / "garbled_output.txt").read_text(), ["fall_v", "rise_v"])


def test_parse_rejects_missing_figure():
    with pytest.raises(model_fit.FitError, match="missing rise_v"):
        model_fit.parse_figures("fall_v = 1.62\n", ["fall_v", "rise_v"])


def test_parse_rejects_repeated_figure():
    with pytest.raises(model_fit.FitError, match="twice"):
        model_fit.parse_figures("fall_v = 1.62\nfall_v = 1.63\n", ["fall_v"])


def test_parse_rejects_nan():
    with pytest.raises(model_fit.FitError, match="not finite"):
        model_fit.parse_figures("fall_v = nan\n", ["fall_v"])


# POR equations
def test_step_delay_known_answer():
    # Half the step takes tau ln 2
    assert model_fit.step_delay(0.9, 1000.0, 1.8) == pytest.approx(693.147, abs=1e-3)


def test_ramp_release_known_answer():
    # Long after the collapse level the node lags the rail by slope * tau: 1.400 V + 1 mV
    assert model_fit.ramp_release(1.4, 1000.0, 1.0e-6, 1.0) == pytest.approx(1.401, abs=1e-9)


def test_ramp_release_starts_at_the_collapse_level():
    # With slope * tau at 0.1 V the release solves 1.4 = v - 0.1 - (v_collapse - 0.1) exp(-(v - v_collapse) / 0.1)
    early = model_fit.ramp_release(1.4, 100.0e3, 1.0e-6, 0.7)
    late = model_fit.ramp_release(1.4, 100.0e3, 1.0e-6, 1.0)
    assert early == pytest.approx(1.5002, abs=1e-4)
    assert late == pytest.approx(1.5057, abs=1e-4)


def test_ramp_release_from_a_por_that_never_collapses():
    # A collapse level of 0 V starts the node with the ramp, 1 mV behind at slope * tau
    assert model_fit.ramp_release(1.4, 1000.0, 1.0e-6, 0.0) == pytest.approx(1.401, abs=1e-9)


def test_ramp_release_rejects_release_under_collapse():
    with pytest.raises(model_fit.FitError, match="not above collapse"):
        model_fit.ramp_release(0.6, 1000.0, 1.0e-6, 0.7)


def test_fit_por_recovers_release_and_tau():
    slope = 1.8 / 1.0e6
    ramp = model_fit.ramp_release(1.40, 3000.0, slope, 0.70)
    delay = model_fit.step_delay(1.40, 3000.0, 1.8)
    release, tau = model_fit.fit_por(ramp, delay, 1.8, slope, 0.70)
    assert release == pytest.approx(1.40, abs=1e-6)
    assert tau == pytest.approx(3000.0, rel=1e-5)


def test_fit_por_tells_tau_apart_from_twice_tau():
    slope = 1.8 / 1.0e6
    ramp = model_fit.ramp_release(1.40, 3000.0, slope, 0.70)
    release, tau = model_fit.fit_por(ramp, 2.0 * model_fit.step_delay(1.40, 3000.0, 1.8), 1.8, slope, 0.70)
    assert tau == pytest.approx(6000.0, rel=0.01)
    assert release < 1.40


def test_fit_por_rejects_release_under_collapse():
    with pytest.raises(model_fit.FitError, match="outside"):
        model_fit.fit_por(0.65, 4000.0, 1.8, 1.8e-6, 0.70)


def test_fit_por_rejects_negative_delay():
    with pytest.raises(model_fit.FitError, match="not positive"):
        model_fit.fit_por(1.40, -5.0, 1.8, 1.8e-6, 0.70)


# Collapse, lockout and headroom levels
def test_parse_reads_the_lock_deck():
    text = "Circuit: model bench: lock\nlockout_v = 1.21034\nheadroom_v = 1.26871\nngspice-45 done\n"
    assert model_fit.parse_figures(text, model_fit.FIGURES["lock"]) == {"lockout_v": 1.21034, "headroom_v": 1.26871}


def test_parse_rejects_a_lock_deck_without_headroom():
    with pytest.raises(model_fit.FitError, match="missing headroom_v"):
        model_fit.parse_figures("lockout_v = 1.21\n", model_fit.FIGURES["lock"])


def test_parse_rejects_a_por_deck_with_the_old_rearm_figure():
    text = "release_v = 1.41\nrearm_v = 0.71\nstep_delay_ns = 4500\n"
    with pytest.raises(model_fit.FitError, match="missing collapse_v"):
        model_fit.parse_figures(text, model_fit.FIGURES["por"])


def test_rail_levels_accept_the_right_order():
    model_fit.check_rail_levels(0.70, 1.20, 1.26)


def test_rail_levels_reject_collapse_over_lockout():
    with pytest.raises(model_fit.FitError, match="collapse 1.2000 V is not under lockout 0.7000 V"):
        model_fit.check_rail_levels(1.20, 0.70, 1.26)


def test_rail_levels_reject_lockout_over_headroom():
    with pytest.raises(model_fit.FitError, match="lockout 1.2600 V is not under headroom 1.2000 V"):
        model_fit.check_rail_levels(0.70, 1.26, 1.20)


def test_rail_levels_reject_equal_levels():
    with pytest.raises(model_fit.FitError, match="not under headroom"):
        model_fit.check_rail_levels(0.70, 1.20, 1.20)


# Figures of the bench
def test_figures_carry_the_sign_of_the_difference():
    transistor = {"fall_v": 1.6200, "rise_v": 1.6500}
    model = {"fall_v": 1.6230, "rise_v": 1.6520, "first_v": 1.6530, "release_v": 1.40, "por_low_at_08": 1}
    above = model_fit.model_figures(model, transistor, 1.2e6)
    below = model_fit.model_figures({**model, "fall_v": 1.6170}, transistor, 1.2e6)
    assert above["trip_difference_mv"] == pytest.approx(3.0)
    assert below["trip_difference_mv"] == pytest.approx(-3.0)
    assert above["trip_error_mv"] == pytest.approx(3.0)
    assert below["trip_error_mv"] == pytest.approx(3.0)
    assert above["hyst_mv"] == pytest.approx(29.0)
    assert above["por_margin_mv"] == pytest.approx(1.0)


def test_figures_give_the_reference_sensitivity():
    # 1.62 V over a 1.2 MOhm ladder: -1.35 mV for each kOhm of source
    model = {"fall_v": 1.62, "rise_v": 1.65, "first_v": 1.66, "release_v": 1.4, "por_low_at_08": 1}
    figures = model_fit.model_figures(model, {"fall_v": 1.62, "rise_v": 1.65}, 1.2e6)
    assert figures["ref_mv_per_kohm"] == pytest.approx(-1.35)
    with pytest.raises(model_fit.FitError, match="not positive"):
        model_fit.model_figures(model, {"fall_v": 1.62, "rise_v": 1.65}, 0.0)


def test_figures_fail_the_margin_when_por_n_is_high_at_08():
    model = {"fall_v": 1.62, "rise_v": 1.65, "first_v": 1.66, "release_v": 0.7, "por_low_at_08": 0}
    figures = model_fit.model_figures(model, {"fall_v": 1.62, "rise_v": 1.65}, 1.2e6)
    assert figures["por_margin_mv"] == pytest.approx(-850.0)


BLOCKS = {
    "vdd": 1.8, "vref": 1.2,
    "ladder": {"ratio_fall": 0.370, "ratio_rise": 0.364, "ratio_ref": 0.5, "ref_load_ohm": 1.2e6, "ref_ok_v": 0.6},
    "core": {"offset_v": 0.0, "cmp_fall_ns": 200.0, "cmp_rise_ns": 200.0, "bias_start_ns": 50.0},
    "dgl": {"dgl_assert_ns": 120.0, "dgl_release_ns": 120.0},
    "por": {"release_v": 1.4, "collapse_v": 0.70, "step_delay_ns": 4800.0},
    "lock": {"lockout_v": 1.20, "headroom_v": 1.26},
}


def test_parameters_reject_swapped_taps():
    ladder = {**BLOCKS["ladder"], "ratio_fall": 0.364, "ratio_rise": 0.370}
    with pytest.raises(model_fit.FitError, match="rising tap"):
        model_fit.model_parameters({**BLOCKS, "ladder": ladder})


def test_parameters_carry_each_rail_level_to_its_own_name():
    parameters = model_fit.model_parameters(BLOCKS)
    assert parameters["POR_COLLAPSE_V"] == 0.70
    assert parameters["POR_LOCKOUT_V"] == 1.20
    assert parameters["HEADROOM_V"] == 1.26
    assert "POR_REARM_V" not in parameters


def test_parameters_fit_the_por_from_the_collapse_level():
    # The fitted node must give back the block's ramp release when held until the collapse level
    parameters = model_fit.model_parameters(BLOCKS)
    ramp = model_fit.ramp_release(parameters["POR_RELEASE_V"], parameters["POR_TAU_NS"], 1.8e-6, 0.70)
    assert ramp == pytest.approx(1.4, abs=1e-6)
    assert model_fit.step_delay(parameters["POR_RELEASE_V"], parameters["POR_TAU_NS"], 1.8) == pytest.approx(4800.0)


def test_parameters_reject_levels_out_of_order():
    for por, lock in [({**BLOCKS["por"], "collapse_v": 1.22}, BLOCKS["lock"]),
                      (BLOCKS["por"], {"lockout_v": 1.30, "headroom_v": 1.26})]:
        with pytest.raises(model_fit.FitError, match="is not under"):
            model_fit.model_parameters({**BLOCKS, "por": por, "lock": lock})


# The model bench in Icarus, on parameters with a known trip
IDEAL = {
    "VDD": 1.8, "VREF_SOURCE": 1.2, "REF_LOAD_OHM": 1.0e15,
    "RATIO_FALL": 0.375, "RATIO_RISE": 0.36, "RATIO_REF": 0.5, "OFFSET_V": 0.0,
    "CMP_FALL_NS": 0.0, "CMP_RISE_NS": 0.0, "BIAS_START_NS": 50.0,
    "DGL_ASSERT_NS": 0.0, "DGL_RELEASE_NS": 0.0,
    "POR_RELEASE_V": 1.4, "POR_TAU_NS": 3000.0, "POR_COLLAPSE_V": 0.7, "POR_LOCKOUT_V": 1.18,
    "HEADROOM_V": 1.25, "REF_OK_V": 0.6,
}

def test_model_trips_at_the_ladder_ratio(tmp_path):
    # 0.600 V / 0.375 = 1.600 V falling and 0.600 V / 0.36 = 1.6667 V rising
    figures = model_fit.simulate_model(IDEAL, tmp_path)
    assert figures["fall_v"] == pytest.approx(1.6000, abs=5e-5)
    assert figures["rise_v"] == pytest.approx(0.6 / 0.36, abs=5e-5)
    assert figures["por_low_at_08"] == 1


def test_model_releases_the_por_from_the_collapse_level(tmp_path):
    # A 100 us ramp node starts charging at 0.7 V and releases at 1.584 V on the 1 ms ramp, 68 mV
    # under a node held until 1.18 V
    figures = model_fit.simulate_model({**IDEAL, "POR_TAU_NS": 100.0e3}, tmp_path)
    assert figures["release_v"] == pytest.approx(1.5838, abs=5e-4)
    assert figures["release_v"] == pytest.approx(model_fit.ramp_release(1.4, 100.0e3, 1.8e-6, 0.7), abs=5e-4)


def test_model_follows_the_headroom_level(tmp_path):
    # Headroom at 1.68 V, over the 1.667 V rising trip: the 20 settle cycles start only at 1.68 V
    # and add about 4 mV on the ramp, and on the sweep the mask rises at 1.68 V, 80 mV over the trip
    low = model_fit.simulate_model(IDEAL, tmp_path)
    high = model_fit.simulate_model({**IDEAL, "HEADROOM_V": 1.68}, tmp_path)
    assert low["first_v"] < 1.675
    assert low["fall_v"] == pytest.approx(1.6000, abs=5e-5)
    assert 1.680 < high["first_v"] < 1.690
    assert high["fall_v"] == pytest.approx(1.68, abs=1e-3)


def test_model_offset_and_delay_move_the_trip(tmp_path):
    # +3 mV of offset lifts the trip by 8 mV; 2 us of delay at 1 mV/us lowers it by 2 mV
    figures = model_fit.simulate_model({**IDEAL, "OFFSET_V": 0.003, "CMP_FALL_NS": 2000.0}, tmp_path)
    assert figures["fall_v"] == pytest.approx(0.603 / 0.375 - 0.002, abs=5e-5)
    assert math.isclose(figures["rise_v"], 0.603 / 0.36, abs_tol=5e-5)
