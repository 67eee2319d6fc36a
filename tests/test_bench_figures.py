"""The figures the bench decks compute from their measures, on inputs with known answers."""

import math

import pytest

from deckfigures import evaluate, lets


def test_step_is_plain_minus_step_in_millivolts():
    value = evaluate("step.spice", ["step_mv"], {"hold_plain": 1.1750, "hold_step": 1.1725}, "step_mv")
    assert value == pytest.approx(2.5, rel=1e-6)
    # a step drives the hold below the plain frame, so a swapped order reads negative
    swapped = evaluate("step.spice", ["step_mv"], {"hold_plain": 1.1725, "hold_step": 1.1750}, "step_mv")
    assert swapped == pytest.approx(-2.5, rel=1e-6)


def test_power_from_the_supply_current():
    value = evaluate("step.spice", ["power_mw"], {"supply_avg": -2.5e-4, "supply_v": 1.8}, "power_mw")
    assert value == pytest.approx(0.45, rel=1e-6)


@pytest.mark.parametrize("low, high, shift", [(1.1761, 1.1758, 0.3), (1.1758, 1.1761, 0.3)])
def test_residual_shift_is_a_magnitude(low, high, shift):
    names = ["change_mv", "shift_mv"]
    value = evaluate("residual.spice", names, {"hold_low": low, "hold_high": high}, "shift_mv")
    assert value == pytest.approx(shift, rel=1e-3)
    change = evaluate("residual.spice", names, {"hold_low": low, "hold_high": high}, "change_mv")
    assert change == pytest.approx(1000 * (high - low), rel=1e-3)


@pytest.mark.parametrize("narrow, wide, percent", [(2.4, 2.5, 4.0), (2.5, 2.4, 100 / 24)])
def test_stray_change_against_the_wide_stray(narrow, wide, percent):
    inputs = {"plain_narrow": 1.18, "step_narrow": 1.18 - narrow / 1000, "plain_wide": 1.18,
              "step_wide": 1.18 - wide / 1000}
    value = evaluate("stray.spice", ["step_narrow_mv", "step_wide_mv", "change_pct"], inputs, "change_pct")
    assert value == pytest.approx(percent, rel=1e-4)


@pytest.mark.parametrize("late", [0, 7])
def test_driver_order_takes_the_smallest(late):
    # eight orderings of 300 ps, one of them reversed by 50 ps, at the first and the last place
    times = {}
    pairs = [("smp_opens", "rst_closes_2"), ("s3_opens", "s1_closes"), ("rst_opens_6", "in_closes_6"),
             ("in_opens_10", "dump_closes_10"), ("s2_opens", "s1_opens"), ("s1_opens", "rst_closes_12"),
             ("rst_opens_16", "in_closes_16"), ("in_closes_16", "s3_closes")]
    clock = 0.0
    for n, (first, second) in enumerate(pairs):
        if first not in times:
            clock += 1e-9
            times[first] = clock
        times[second] = times[first] + (-50e-12 if n == late else 300e-12)
    names = ["order", "driver_order_ps"]
    value = evaluate("orderings.inc", names, times, "driver_order_ps")
    assert value == pytest.approx(-50, abs=0.01)


@pytest.mark.parametrize("low, high, margin", [(0.30, 1.45, 0.30), (0.40, 1.72, 0.08)])
def test_hold_margin_takes_the_nearer_rail(low, high, margin):
    inputs = {"out_low": low, "out_high": high, "supply_v": 1.8}
    value = evaluate("calhold.inc", ["margin", "out_margin_v"], inputs, "out_margin_v")
    assert value == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("sensor, pedestal, residual", [(-50e-6, 49.5e-6, 0.5), (-49.5e-6, 50e-6, 0.5)])
def test_calhold_residual_is_sensor_less_pedestal(sensor, pedestal, residual):
    inputs = {"sensor_end": sensor, "pedestal_end": pedestal}
    value = evaluate("calhold.inc", ["residual_ua"], inputs, "residual_ua")
    assert value == pytest.approx(residual, rel=1e-6)


@pytest.mark.parametrize("after_large, after_quiet", [(1.1775, 1.1776), (1.1776, 1.1775)])
def test_history_memory_is_the_difference_from_the_twin(after_large, after_quiet):
    inputs = {"quiet": 1.18, "after_quiet": after_quiet, "after_large": after_large, "large": 0.7}
    value = evaluate("history.spice", ["memory_mv"], inputs, "memory_mv")
    assert value == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("large, percent", [(1.18 - 0.4848, 1.0), (1.18 - 0.4752, 1.0), (1.18 - 0.48, 0.0)])
def test_history_linearity_against_the_small_step(large, percent):
    # a 100 nA step of 2.4 mV scales to 480 mV at 20 uA; 1% above and below both read 1%
    inputs = {"quiet": 1.18, "after_quiet": 1.1776, "after_large": 1.1775, "large": large, "large_ratio": 200}
    names = ["step_quiet_mv", "large_mv", "linearity_pct"]
    value = evaluate("history.spice", names, inputs, "linearity_pct")
    assert value == pytest.approx(percent, abs=1e-6)


def test_missing_line_fails():
    with pytest.raises(AssertionError, match="defines no"):
        lets("step.spice", ["no_such_figure"])


@pytest.mark.parametrize("charge, loss", [(3.96e-15, 1.0), (4.04e-15, 1.0)])
def test_cascode_settle_loss_both_ways(charge, loss):
    # 100 nA for 40 ns is 4 fC; 1% short or 1% over both read as a 1% loss
    inputs = {"q_step": charge, "step_a": 100e-9}
    value = evaluate("cascode_bias.spice", ["settle_loss_pct"], inputs, "settle_loss_pct")
    assert value == pytest.approx(loss, rel=1e-6)


def test_cascode_supply_current():
    value = evaluate("cascode_bias.spice", ["supply_ua"], {"supply_avg": -16.5e-6}, "supply_ua")
    assert value == pytest.approx(16.5, rel=1e-9)


SETTLE_NAMES = ["steps", "first", "second", "third", "ratio", "tail", "reverses", "wiggle", "quiet", "direct",
                "left_direct",
                "first_change", "last_change", "change_ratio", "change_tail", "change_quiet", "left_drift",
                "settle_left", "settle_mv", "drift_uv_per_ns"]


def settle_inputs(tails, drift=0.0):
    """Four samples 2 ns apart at each instant: a level, a tail a*exp(-t/tau) and a steady drift in V/s."""
    inputs = {}
    for name, (level, amplitude, tau) in zip(("cut2", "smp2", "cut3", "smp3"), tails):
        for suffix, t in (("a", -6e-9), ("b", -4e-9), ("c", -2e-9), ("d", 0.0)):
            inputs[f"{name}_{suffix}"] = level + amplitude * math.exp(-t / tau) + drift * t
    return inputs


@pytest.mark.parametrize("slow", [0, 3])
def test_settle_extrapolates_the_slowest_tail(slow):
    # 0.2 mV left at one instant with a 5 ns tail, 1 uV at the others, first and last place
    tails = [(1.1, 1e-6, 2e-9)] * 4
    tails[slow] = (1.1, -2e-4, 5e-9)
    value = evaluate("settle.inc", SETTLE_NAMES, settle_inputs(tails), "settle_mv")
    assert value == pytest.approx(0.2, rel=1e-3)


def test_settle_takes_a_steady_drift_apart():
    # 2 uV/ns of leakage with no tail to speak of reads as settled, and the drift is printed
    inputs = settle_inputs([(1.1, 1e-8, 2e-9)] * 4, drift=2e3)
    assert evaluate("settle.inc", SETTLE_NAMES, inputs, "settle_mv") < 0.001
    assert evaluate("settle.inc", SETTLE_NAMES, inputs, "drift_uv_per_ns") == pytest.approx(2.0, rel=1e-2)


@pytest.mark.parametrize("drift", [2e3, -2e3])
def test_settle_with_drift_within_a_tenth(drift):
    # a 0.2 mV tail on 2 uV/ns of drift either way reads within a tenth of 0.2 mV
    tails = [(1.1, 1e-6, 2e-9)] * 3 + [(1.1, -2e-4, 5e-9)]
    value = evaluate("settle.inc", SETTLE_NAMES, settle_inputs(tails, drift=drift), "settle_mv")
    assert value == pytest.approx(0.2, rel=0.1)


def test_settle_counts_a_reversed_change_in_full():
    inputs = settle_inputs([(1.1, 1e-6, 2e-9)] * 4)
    # the tail's steps shrink toward zero, so a last step that jumps the other way reverses it
    inputs["smp3_d"] = inputs["smp3_c"] - 3e-4
    value = evaluate("settle.inc", SETTLE_NAMES, inputs, "settle_mv")
    assert value == pytest.approx(0.3, rel=0.02)


def test_settle_fails_a_change_that_does_not_shrink():
    inputs = settle_inputs([(1.1, 1e-6, 2e-9)] * 4)
    for step, suffix in enumerate(("b", "c", "d"), start=1):
        inputs[f"cut3_{suffix}"] = inputs["cut3_a"] + 1e-5 * step * step
    value = evaluate("settle.inc", SETTLE_NAMES, inputs, "settle_mv")
    assert value >= 1000


def test_settle_without_a_sample_fails():
    inputs = settle_inputs([(1.1, 1e-6, 2e-9)] * 4)
    del inputs["smp2_b"]
    with pytest.raises(AssertionError):
        evaluate("settle.inc", SETTLE_NAMES, inputs, "settle_mv")


@pytest.mark.parametrize("planted, doubled, ratio", [(1.1805, 1.1795, 1.0), (1.1802, 1.1796, 4 / 2)])
def test_cadd_cancellation_ratio(planted, doubled, ratio):
    # built at 1.1800 V: a planted stray lifts the output, a second C_add lowers it
    names = ["planted_mv", "doubled_mv", "cancel_ratio"]
    inputs = {"hold_built": 1.1800, "hold_planted": planted, "hold_doubled": doubled}
    assert evaluate("plate_stray.spice", names, inputs, "cancel_ratio") == pytest.approx(ratio, rel=1e-3)
    # a second C_add that lifts the output as the stray does reads negative
    inputs["hold_doubled"] = 2 * 1.1800 - doubled
    assert evaluate("plate_stray.spice", names, inputs, "cancel_ratio") == pytest.approx(-ratio, rel=1e-3)


def test_cadd_cancellation_without_the_built_channel_fails():
    names = ["planted_mv", "doubled_mv", "cancel_ratio"]
    with pytest.raises(AssertionError):
        evaluate("plate_stray.spice", names, {"hold_planted": 1.1805, "hold_doubled": 1.1795}, "cancel_ratio")


@pytest.mark.parametrize("scale, settled", [(1e-6, True), (1e-5, False)])
def test_settle_takes_a_small_reversing_change_as_it_is(scale, settled):
    # the hold moves +1, -1 and -3 units between four points at one instant, as a clock edge makes it
    inputs = settle_inputs([(1.1, 1e-7, 2e-9)] * 4)
    for suffix, offset in zip("abcd", (0, 1, 0, -3)):
        inputs[f"smp3_{suffix}"] = 1.2 + offset * scale
    value = evaluate("settle.inc", SETTLE_NAMES, inputs, "settle_mv")
    if settled:
        assert value == pytest.approx(0.003, rel=1e-3)
    else:
        assert value >= 1000


def test_settle_takes_a_slow_tail_under_the_wiggle_size_as_drift():
    # a 100 ns tail whose last step is 4.2 uV keeps its sign, so it is printed as drift, not taken as a wiggle
    inputs = settle_inputs([(1.1, 1e-7, 2e-9)] * 3 + [(1.1, 2.1e-4, 100e-9)])
    value = evaluate("settle.inc", SETTLE_NAMES, inputs, "drift_uv_per_ns")
    assert value == pytest.approx(2.12, rel=1e-2)
