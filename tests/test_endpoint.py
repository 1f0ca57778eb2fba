"""Endpoint fit tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from endpoint import TransferError, endpoint_fit, transfer_faults  # noqa: E402

LEVELS = np.linspace(-1.14, 1.14, 8)
IDEAL = 1024 / 2.4


def ideal_codes(levels, bits=10, gain=1.0, offset_v=0.0):
    full = 2 ** bits
    return np.floor((levels * gain + offset_v) * full / 2.4 + full / 2).clip(0, full - 1)


def test_line_has_no_error():
    codes = 3.0 + 200.0 * LEVELS
    slope, intercept, error = endpoint_fit(LEVELS, codes)
    assert slope == pytest.approx(200.0)
    assert intercept == pytest.approx(3.0)
    assert error == pytest.approx(0.0, abs=1e-12)


def test_known_bow_reads_its_size():
    codes = 511.5 + IDEAL * LEVELS
    codes[3] += 1.5
    _, _, error = endpoint_fit(LEVELS, codes)
    assert error == pytest.approx(1.5)


def test_worst_error_in_either_order():
    bow = np.zeros(8)
    bow[2], bow[5] = 0.7, -1.2
    codes = 511.5 + IDEAL * LEVELS + bow
    assert endpoint_fit(LEVELS, codes)[2] == pytest.approx(1.2)
    bow[2], bow[5] = -1.2, 0.7
    codes = 511.5 + IDEAL * LEVELS + bow
    assert endpoint_fit(LEVELS, codes)[2] == pytest.approx(1.2)


def test_unsorted_levels_use_their_extremes():
    order = np.array([4, 0, 7, 2, 6, 1, 5, 3])
    codes = 100.0 + 50.0 * LEVELS
    codes[1] += 0.8
    slope, _, error = endpoint_fit(LEVELS[order], codes[order])
    assert slope == pytest.approx(50.0)
    assert error == pytest.approx(0.8)


def test_good_transfer_has_no_fault():
    assert transfer_faults(LEVELS, ideal_codes(LEVELS), 10, 0.023) == []
    assert transfer_faults(LEVELS, ideal_codes(LEVELS, bits=8), 8, 0.046) == []


@pytest.mark.parametrize(
    "codes",
    [
        np.zeros(8),
        np.full(8, 255.0),
        ideal_codes(LEVELS, gain=0.5),
        ideal_codes(-LEVELS),
    ],
    ids=["stuck_low", "stuck_high", "halved", "reversed"],
)
def test_wrong_slope_is_a_fault(codes):
    faults = transfer_faults(LEVELS, codes, 8 if codes.max() == 255 else 10, 0.046)
    assert any("slope" in fault for fault in faults)


def test_doubled_transfer_is_a_fault():
    faults = transfer_faults(LEVELS, ideal_codes(LEVELS, gain=2.0), 10, 0.023)
    assert any("ends of the range" in fault for fault in faults)


def test_offset_beyond_bound_is_a_fault():
    inside = ideal_codes(LEVELS, offset_v=0.020)
    outside = ideal_codes(LEVELS, offset_v=-0.030)
    assert transfer_faults(LEVELS, inside, 10, 0.023) == []
    faults = transfer_faults(LEVELS, outside, 10, 0.023)
    assert len(faults) == 1 and "offset" in faults[0]


def test_clipped_end_is_a_fault():
    codes = ideal_codes(LEVELS, gain=1.06)
    faults = transfer_faults(LEVELS, codes, 10, 0.023)
    assert any("ends of the range" in fault for fault in faults)


@pytest.mark.parametrize(
    "levels, codes",
    [
        ([0.1, 0.2], [1, 2]),
        ([0.1, 0.2, 0.3], [1, 2]),
        ([0.1, 0.1, 0.1], [1, 2, 3]),
        ([0.1, np.nan, 0.3], [1, 2, 3]),
    ],
    ids=["too_few", "unequal_lengths", "no_span", "not_finite"],
)
def test_bad_points_fail(levels, codes):
    with pytest.raises(TransferError):
        endpoint_fit(levels, codes)
