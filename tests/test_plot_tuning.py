import pytest

from measure import plot_tuning


def write_log(path, skip=None):
    lines = ["tune started"]
    for band in range(4):
        for k in range(5):
            if (band, k) != skip:
                lines.append(f"f_b{band}_v{k}_mhz = {100 * band + k + 0.5}")
    path.write_text("\n".join(lines) + "\nlin_b0_pct = 3.9\n")
    return path


def test_transistor_points_known(tmp_path):
    points = plot_tuning.transistor_points(write_log(tmp_path / "log"))
    assert points[2] == [200.5, 201.5, 202.5, 203.5, 204.5]
    assert points[0][4] == 4.5


def test_transistor_points_missing_one_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_tuning.transistor_points(write_log(tmp_path / "log", skip=(3, 2)))


def test_sweep_curves_known_and_short(tmp_path):
    path = tmp_path / "tt.csv"
    rows = ["vctrl_v,f_b0_mhz,f_b1_mhz,f_b2_mhz,f_b3_mhz", "0.15,600,430,340,280", "0.45,1100,830,670,560"]
    path.write_text("\n".join(rows) + "\n")
    curves = plot_tuning.sweep_curves(path)
    assert curves[1] == ([0.15, 0.45], [430.0, 830.0]) and curves[3][1] == [280.0, 560.0]
    path.write_text("\n".join(rows[:2]) + "\n")
    with pytest.raises(SystemExit):
        plot_tuning.sweep_curves(path)
    path.write_text("vctrl_v,f_b0_mhz,f_b1_mhz,f_b2_mhz\n0.15,600,430,340\n0.45,1100,830,670\n")
    with pytest.raises(SystemExit):
        plot_tuning.sweep_curves(path)
