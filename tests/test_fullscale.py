import pytest

from column_measure import MeasureError
from column_run import BENCH_LOGIC, FULL_LOGIC, full_logic, settle_step, step_slope

LOGIC = ('.model column_logic d_cosim simulation="ivlng" '
         'sim_args=["/work/build/logic/column_logic_bench.vvp"]\n')


def test_full_logic_swaps_the_build():
    text = full_logic(LOGIC)
    assert FULL_LOGIC in text
    assert BENCH_LOGIC not in text
    assert text.startswith(".model column_logic d_cosim")


def test_full_logic_fails_without_the_bench_build():
    with pytest.raises(MeasureError):
        full_logic(LOGIC.replace(BENCH_LOGIC, FULL_LOGIC))
    with pytest.raises(MeasureError):
        full_logic("")
    with pytest.raises(MeasureError):
        full_logic(LOGIC + LOGIC)


def run_of(gain, offset=0.0):
    def run(charge):
        step = gain * charge + offset
        return step, f"run at {charge:.4f}"
    return run


def test_settle_keeps_a_charge_already_in_tolerance():
    tried = [(10.0, 250.0), (36.0, 899.95)]
    charge, result = settle_step(run_of(25.0, -0.05), tried, 900.0)
    assert charge == 36.0
    assert result == "run at 36.0000"
    assert len(tried) == 3


def test_settle_corrects_a_full_run_that_lands_off():
    # the full run sits 3 mV below the partial runs, as a slower settling column would
    tried = [(35.0, 875.0), (36.0, 900.0)]
    charge, _ = settle_step(run_of(25.0, -3.0), tried, 900.0)
    assert 25.0 * charge - 3.0 == pytest.approx(900.0, abs=0.2)
    assert charge == pytest.approx(903.0 / 25.0, abs=0.01)


def test_settle_aims_at_its_target_from_either_side():
    for offset in (-5.0, 5.0):
        tried = [(20.0, 500.0 + offset), (36.0, 900.0)]
        charge, _ = settle_step(run_of(25.0, offset), tried, 900.0)
        assert abs(25.0 * charge + offset - 900.0) <= 0.2


def test_settle_fails_without_a_search_or_a_moving_step():
    with pytest.raises(MeasureError):
        settle_step(run_of(25.0), [], 900.0)
    with pytest.raises(MeasureError):
        settle_step(lambda charge: (850.0, None), [(30.0, 850.0)], 900.0)


def test_slope_skips_repeated_charges():
    assert step_slope([(10.0, 250.0), (20.0, 500.0), (20.0, 497.0)]) == pytest.approx(25.0)
    assert step_slope([(20.0, 500.0), (20.0, 497.0)]) == pytest.approx(497.0 / 20.0)
    assert step_slope([(20.0, 500.0), (10.0, 250.0)]) == pytest.approx(25.0)
    with pytest.raises(MeasureError):
        step_slope([(20.0, 0.0)])
