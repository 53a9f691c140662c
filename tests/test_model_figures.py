import pytest

from measure import model_figures

TUNE = """f_b0_v0_mhz = 597.3
ceff_b0_ff = 80.8
ceff_b1_ff = 118.2
ceff_b2_ff = 155.6
ceff_b3_ff = 191.4
veff_b0_v = 1.02
veff_b1_v = 1.03
veff_b2_v = 1.04
veff_b3_v = 1.05
t0_b0_ns = 0.53
t0_b1_ns = 0.642
t0_b2_ns = 0.757
t0_b3_ns = 0.868
"""
VTOI = "g_ua_per_v = 294.1\ni0_ua = -1.5\n"


def parse(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_known_file():
    text = model_figures.model_file(model_figures.read_figures([TUNE, VTOI]))
    lines = text.splitlines()
    assert lines[0] == model_figures.MARK
    figures = parse(text)
    assert float(figures["ceff_b2_ff"]) == 155.6
    assert float(figures["t0_b3_ns"]) == 0.868
    assert float(figures["veff_b0_v"]) == 1.02
    assert float(figures["i0_ua"]) == -1.5
    assert "f_b0_v0_mhz" not in figures
    assert len(lines) == 1 + 14


def test_order_of_logs_does_not_matter():
    one = model_figures.model_file(model_figures.read_figures([TUNE, VTOI]))
    other = model_figures.model_file(model_figures.read_figures([VTOI, TUNE]))
    assert one == other


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="g_ua_per_v"):
        model_figures.model_file(model_figures.read_figures([TUNE]))


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="t0_b1_ns"):
        model_figures.read_figures([TUNE.replace("0.642", "0.6.42"), VTOI])
    with pytest.raises(ValueError, match="not a number"):
        model_figures.read_figures([TUNE.replace("0.642", "nan"), VTOI])


def test_disagreeing_figure_fails():
    with pytest.raises(ValueError, match="ceff_b0_ff"):
        model_figures.read_figures([TUNE, VTOI, "ceff_b0_ff = 81.0\n"])


def test_nonpositive_size_fails():
    with pytest.raises(ValueError, match="ceff_b1_ff"):
        model_figures.model_file(model_figures.read_figures([TUNE.replace("118.2", "-118.2"), VTOI]))


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no "):
        model_figures.main([str(tmp_path / "tt.txt"), str(tmp_path / "absent.log")])
