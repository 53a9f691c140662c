import pytest

from measure import lines
from measure.spiceout import SimulationError

CONTROL = (0.15, 0.225, 0.30, 0.375, 0.45)


def test_fit_known_line():
    slope, intercept = lines.fit(CONTROL, [100 + 2000 * x for x in CONTROL])
    assert slope == pytest.approx(2000)
    assert intercept == pytest.approx(100)
    assert lines.linearity_pct(CONTROL, [100 + 2000 * x for x in CONTROL]) == pytest.approx(0, abs=1e-9)


def test_bowed_line_known_error():
    # Line plus a bow of 6 MHz at mid control over a 600 MHz span.
    bow = [0, 0, 6, 0, 0]
    values = [100 + 2000 * x + b for x, b in zip(CONTROL, bow)]
    # The fit takes 6/5 out of every point: largest distance is 6 - 1.2 = 4.8 MHz, 0.8% of 600.
    assert lines.linearity_pct(CONTROL, values) == pytest.approx(0.8, rel=1e-6)
    sagged = [100 + 2000 * x - b for x, b in zip(CONTROL, bow)]
    assert lines.linearity_pct(CONTROL, sagged) == pytest.approx(0.8, rel=1e-6)


def test_swapped_sign_same_error():
    rising = [100 + 2000 * x + b for x, b in zip(CONTROL, [0, 3, 0, -3, 0])]
    falling = [1000 - 2000 * x + b for x, b in zip(CONTROL, [0, 3, 0, -3, 0])]
    assert lines.linearity_pct(CONTROL, falling) == pytest.approx(lines.linearity_pct(CONTROL, rising))
    assert lines.linearity_pct(CONTROL, rising) == pytest.approx(0.4, rel=1e-6)


def test_fit_needs_points():
    with pytest.raises(ValueError):
        lines.fit([0.1, 0.2], [1, 2])
    with pytest.raises(ValueError):
        lines.linearity_pct(CONTROL, [5, 5, 5, 5, 5])


def test_coverage_known():
    bands = [[900, 1200, 1500, 1800, 2100], [600, 800, 1000, 1200, 1400],
             [450, 600, 750, 900, 1050], [300, 400, 500, 600, 700]]
    result = lines.coverage(bands)
    assert result["f_lo_mhz"] == 300
    assert result["f_hi_mhz"] == 2100
    assert result["overlap_01_pct"] == pytest.approx(100 * (1400 - 900) / 800)
    assert result["overlap_12_pct"] == pytest.approx(100 * (1050 - 600) / 600)
    assert result["overlap_23_pct"] == pytest.approx(100 * (700 - 450) / 400)


def test_coverage_worst_in_both_orders():
    fast = [500, 700, 900, 1100, 1300]
    slow = [400, 450, 500, 550, 600]
    ordered = lines.coverage([fast, slow])
    swapped = lines.coverage([slow, fast])
    assert ordered["f_lo_mhz"] == swapped["f_lo_mhz"] == 400
    assert ordered["f_hi_mhz"] == swapped["f_hi_mhz"] == 1300


def test_coverage_no_overlap_is_negative():
    result = lines.coverage([[800, 900, 1000, 1100, 1200], [400, 500, 600, 700, 750]])
    assert result["overlap_01_pct"] == pytest.approx(100 * (750 - 800) / 350)


def test_coverage_falling_band_fails():
    with pytest.raises(SimulationError):
        lines.coverage([[900, 1000, 1100, 1200, 1300], [700, 650, 600, 550, 500]])
