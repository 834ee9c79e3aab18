#==============================================================================
# test_search.py  Known-answer tests of the tuning-current search
#==============================================================================

import math

import pytest

from benches.measure import MeasureError
from benches.measure.search import log_secant


def cutoff_of(current, exponent=0.27, reference=1e6, at=7.2e-6):
    return reference * (current / at) ** exponent


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
@pytest.mark.parametrize("exponent", [0.15, 0.27, 0.5, 1.0])
@pytest.mark.parametrize("start", [2e-6, 7.2e-6, 30e-6])
def test_finds_the_current_of_a_power_law(exponent, start):
    target = 0.8e6
    current, cutoff = log_secant(lambda i: cutoff_of(i, exponent), start, target)
    assert current == pytest.approx(7.2e-6 * 0.8 ** (1 / exponent), rel=1e-3)
    assert cutoff == pytest.approx(target, rel=1e-4)


def test_finds_the_current_of_a_curved_law():
    def curved(current):
        return 1e6 * math.log1p(current / 2e-6)
    current, _ = log_secant(curved, 5e-6, 1.5e6)
    assert curved(current) == pytest.approx(1.5e6, rel=1e-4)
    assert current == pytest.approx(2e-6 * math.expm1(1.5), rel=1e-3)


def test_a_start_on_target_is_returned():
    current, cutoff = log_secant(cutoff_of, 7.2e-6, 1e6)
    assert (current, cutoff) == (7.2e-6, 1e6)


#------------------------------------------------------------------------------
# Failures
#------------------------------------------------------------------------------
def test_a_falling_output_fails():
    with pytest.raises(MeasureError, match="falls"):
        log_secant(lambda i: 1e6 * (7.2e-6 / i) ** 0.3, 5e-6, 1.2e6)


def test_a_flat_output_fails():
    with pytest.raises(MeasureError, match="stays"):
        log_secant(lambda i: 1e6, 5e-6, 1.2e6)


def test_the_step_count_bounds_the_search():
    def curved(current):
        return 1e6 * math.log1p(current / 2e-6)
    with pytest.raises(MeasureError, match="no input"):
        log_secant(curved, 5e-6, 1.5e6, steps=1)


@pytest.mark.parametrize("bad", [float("nan"), -1.0, 0.0, None, "1e6"])
def test_a_garbled_output_fails(bad):
    with pytest.raises(MeasureError, match="not a positive number"):
        log_secant(lambda i: bad, 5e-6, 1e6)
