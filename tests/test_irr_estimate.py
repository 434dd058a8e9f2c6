import math

import pytest

from benches import irr_estimate
from measurement import MeasurementError, irr_db


def test_equal_widths_leave_the_phase_error_alone():
    lo_only, combined = irr_estimate.estimate([25.0] * 4, 1.0, 0.0, 0.0)
    assert lo_only == pytest.approx(irr_db(1.0, 1.0))
    assert combined == pytest.approx(lo_only)
    # 1 degree alone limits the image to about 41.2 dB
    assert lo_only == pytest.approx(41.18, abs=0.02)


def test_wider_q_pulses_give_a_q_over_i_ratio():
    high = [24.0, 26.0, 24.0, 26.0]
    lo_only, _ = irr_estimate.estimate(high, 0.0, 0.0, 0.0)
    ratio = math.sin(math.pi * 0.26) / math.sin(math.pi * 0.24)
    assert lo_only == pytest.approx(irr_db(ratio, 0.0))


def test_tia_errors_are_taken_at_their_worst_sign_in_both_orders():
    for lo_error, tia_phase in ((1.0, 0.5), (-1.0, 0.5), (1.0, -0.5)):
        _, combined = irr_estimate.estimate([25.0] * 4, lo_error, 0.0, tia_phase)
        assert combined == pytest.approx(irr_db(1.0, 1.5))
    for tia_ratio in (0.2, -0.2):
        _, combined = irr_estimate.estimate([24.0, 26.0, 24.0, 26.0], 0.0, tia_ratio, 0.0)
        lo_ratio = math.sin(math.pi * 0.26) / math.sin(math.pi * 0.24)
        assert combined == pytest.approx(irr_db(lo_ratio * 10 ** (0.2 / 20), 0.0))


def test_a_figure_missing_from_the_log_fails():
    text = "zt_ratio_db = 0.01\nzt_phase_diff_deg = nan\n"
    with pytest.raises(MeasurementError):
        irr_estimate.printed(text, ["zt_ratio_db", "zt_phase_diff_deg"])
    with pytest.raises(MeasurementError):
        irr_estimate.printed("zt_ratio_db = 0.01\n", ["zt_ratio_db", "zt_phase_diff_deg"])
    assert irr_estimate.printed(text, ["zt_ratio_db"]) == {"zt_ratio_db": 0.01}
