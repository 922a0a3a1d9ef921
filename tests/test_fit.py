import math

import pytest

from sawrx_meas import fit

WINDOW, GM, PAD = 0.15, 1e-3, 40e-12
OVERDRIVES = (0.05, 0.2)


def delays(parameters, overdrives=OVERDRIVES):
    """A receiver whose delay is a slew into the window, a pole per edge and a fixed pad delay."""
    table = {}
    for edge in fit.EDGES:
        slope = parameters[fit.CAPACITANCES[edge]] * WINDOW / GM
        pole = parameters[fit.TIME_CONSTANTS[edge]]
        # a little of the slope leaks into the fixed part
        table[edge] = {overdrive: slope / overdrive + 0.8 * pole + 0.1 * slope / 0.15 + PAD for overdrive in overdrives}
    return table


TRUE = {"rise_capacitance": 0.3e-12, "fall_capacitance": 0.12e-12,
        "rise_time_constant": 0.6e-9, "fall_time_constant": 0.75e-9}
START = {"rise_capacitance": 0.2e-12, "fall_capacitance": 0.2e-12,
         "rise_time_constant": 0.8e-9, "fall_time_constant": 0.8e-9}


def test_delay_terms_recover_slope_and_fixed_part():
    slope, fixed = fit.delay_terms({0.05: 2e-11 / 0.05 + 5e-10, 0.2: 2e-11 / 0.2 + 5e-10})
    assert slope == pytest.approx(2e-11)
    assert fixed == pytest.approx(5e-10)


def test_delay_terms_take_overdrives_in_either_order():
    assert fit.delay_terms({0.2: 6e-10, 0.05: 9e-10}) == pytest.approx(fit.delay_terms({0.05: 9e-10, 0.2: 6e-10}))


@pytest.mark.parametrize("table", [{0.05: 1e-9}, {0.05: 1e-9, 0.1: 1e-9, 0.2: 1e-9}, {-0.05: 1e-9, 0.2: 1e-9}])
def test_delay_terms_refuse_bad_input(table):
    with pytest.raises(fit.FitError):
        fit.delay_terms(table)


def test_gm_line_gives_nominal_and_slope():
    gm, slope = fit.gm_line({3.0: 0.97e-3, 3.3: 1.0e-3, 3.6: 1.03e-3})
    assert gm == pytest.approx(1.0e-3)
    assert slope == pytest.approx(0.1)


def test_gm_line_sign_follows_the_supply():
    gm, slope = fit.gm_line({3.6: 0.97e-3, 3.0: 1.03e-3, 3.3: 1.0e-3})
    assert slope == pytest.approx(-0.1)


@pytest.mark.parametrize("table", [{3.3: 1e-3}, {3.0: 1e-3, 3.6: 0.0}])
def test_gm_line_refuses_bad_input(table):
    with pytest.raises(fit.FitError):
        fit.gm_line(table)


def test_fit_delays_recovers_the_parameters():
    parameters, model, runs = fit.fit_delays(delays, delays(TRUE), START)
    for key, value in TRUE.items():
        assert parameters[key] == pytest.approx(value, rel=0.02)
    assert runs <= 8


def test_fit_delays_keeps_the_edges_apart():
    swapped = {"rise_capacitance": TRUE["fall_capacitance"], "fall_capacitance": TRUE["rise_capacitance"],
               "rise_time_constant": TRUE["fall_time_constant"], "fall_time_constant": TRUE["rise_time_constant"]}
    parameters, _, _ = fit.fit_delays(delays, delays(swapped), START)
    for key, value in swapped.items():
        assert parameters[key] == pytest.approx(value, rel=0.02)


def test_fit_delays_fails_within_its_count():
    calls = []

    def stuck(parameters):
        calls.append(1)
        return delays(START)

    with pytest.raises(fit.FitError):
        fit.fit_delays(stuck, delays(TRUE), START, count=5)
    assert len(calls) == 5


def test_fit_delays_refuses_a_delay_that_grows_with_overdrive():
    rising = {edge: {0.05: 0.5e-9, 0.2: 0.9e-9} for edge in fit.EDGES}
    with pytest.raises(fit.FitError):
        fit.fit_delays(delays, rising, START)


def test_fit_one_solves_a_wake_time():
    def wake(time_constant):
        return 1.1 * time_constant + 2e-9 * (1 - math.exp(-time_constant / 3e-9))

    value, result, runs = fit.fit_one(wake, 12e-9, 5e-9)
    assert result == pytest.approx(12e-9, rel=0.005)
    assert wake(value) == pytest.approx(12e-9, rel=0.005)
    assert runs <= 8


def test_fit_one_fails_within_its_count():
    with pytest.raises(fit.FitError):
        fit.fit_one(lambda value: 1e-9, 12e-9, 5e-9, count=4)


def test_fit_one_solves_a_falling_delay():
    # a rising delay that the gate coupling shortens, 1.2 ns without it
    def rise(capacitance):
        return 0.9e-9 + 0.3e-9 * 100e-15 / (100e-15 + 2 * capacitance)

    value, result, runs = fit.fit_one(rise, 1.0e-9, 50e-15, falling=True)
    assert result == pytest.approx(1.0e-9, rel=0.005)
    assert value == pytest.approx(100e-15, rel=0.05)
    assert runs <= 8
