import math

import pytest

from anaphix import frequency


def geometric(low, high, step=1.05):
    found = [low]
    while found[-1] * step <= high:
        found.append(found[-1] * step)
    return found


BAND = geometric(31, 340)


@pytest.mark.parametrize("outputs, worst", [
    ([29.5] + BAND + [400], 100 * (400 / BAND[-1] - 1)),                     # worst pair straddles 350
    ([24] + BAND + [BAND[-1] * 1.01], 100 * (31 / 24 - 1)),                  # worst pair straddles 30
    ([29.5] + BAND[:20] + BAND[24:] + [BAND[-1] * 1.01], 100 * (1.05 ** 5 - 1)),   # a hole inside the band
    (list(reversed([29.5] + BAND[:20] + BAND[24:] + [BAND[-1] * 1.01])), 100 * (1.05 ** 5 - 1)),
])
def test_largest_step_takes_straddling_pairs(outputs, worst):
    assert frequency.largest_step(outputs) == pytest.approx(worst)


def test_pairs_outside_the_band_do_not_count():
    assert frequency.largest_step([5, 10] + BAND + [360, 700]) == pytest.approx(100 * (31 / 10 - 1))
    assert frequency.largest_step([30.5] + BAND + [360, 700]) == pytest.approx(100 * (360 / BAND[-1] - 1))
    assert frequency.largest_step([300, 500, 1000]) == pytest.approx(100 * (500 / 300 - 1))
    assert math.isnan(frequency.largest_step([500, 1000]))


def test_output_plan_of_a_geometric_ring():
    ring = [1000 / 1.02 ** code for code in range(64)]
    plan = frequency.output_plan(ring)
    assert plan["fmax_mhz"] == pytest.approx(1000)
    assert plan["fmin_mhz"] == pytest.approx(1000 / 1.02 ** 63)
    assert plan["out_fmax_mhz"] == pytest.approx(500)
    assert plan["out_fmin_mhz"] == pytest.approx(1000 / 1.02 ** 63 / 16)
    assert plan["ring_step_max_pct"] == pytest.approx(2.0)
    assert plan["step_max_pct"] == pytest.approx(2.0)
    assert plan["reversals"] == 0


@pytest.mark.parametrize("swap", [5, 40])
def test_a_swapped_pair_of_codes_is_a_reversal(swap):
    ring = [1000 / 1.02 ** code for code in range(64)]
    ring[swap], ring[swap + 1] = ring[swap + 1], ring[swap]
    assert frequency.output_plan(ring)["reversals"] == 1


def test_a_flat_step_is_a_reversal():
    ring = [1000 / 1.02 ** code for code in range(64)]
    ring[10] = ring[9]
    assert frequency.output_plan(ring)["reversals"] == 1


@pytest.mark.parametrize("ring, q2, errors", [(1e-9, 2e-9, 0), (1e-9, 2.001e-9, 0), (1e-9, 1e-9, 1), (1e-9, 4e-9, 1),
                                              (1e-9, float("nan"), 1)])
def test_divider_errors(ring, q2, errors):
    assert frequency.divider_errors(ring, q2) == errors
