import shutil
import sys
from pathlib import Path

import gdstk
import matplotlib.image
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))
import make_plots

CASE = Path(__file__).parent / "cases" / "plots_run"
PLOTS = ["gain.png", "high_time.png", "irr.png", "s11.png", "startup.png", "lo_core_layout.png"]


@pytest.fixture
def gds(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("lo_core")
    cell.add(gdstk.rectangle((0, 0), (20, 10), layer=68, datatype=20))
    path = tmp_path / "lo_core.gds"
    library.write_gds(str(path))
    return path


def plot(run, gds, out):
    make_plots.main(["abc1234", str(run), "--gds", str(gds), "--out", str(out)])


def test_every_plot_written(tmp_path, gds):
    out = tmp_path / "plots"
    plot(CASE, gds, out)
    for name in PLOTS:
        assert (out / name).stat().st_size > 10000, name
    assert matplotlib.image.imread(out / "gain.png").shape[:2] == (400, 600)


def test_startup_reads_the_named_corner(tmp_path, gds):
    data = make_plots.startup_data(make_plots.Run(CASE), "ss_cold", 9.6e8)
    assert [len(series) for series in data["series"]] == [19, 18, 18, 18]
    assert data["series"][0][0][1] == pytest.approx(20, abs=0.1)
    assert data["series"][0][-1][1] == pytest.approx(25, abs=0.05)
    assert data["settle_ns"] == 20
    with pytest.raises(make_plots.PlotError, match="no run folder .*ss_hot_flo_960000000.0"):
        make_plots.startup_data(make_plots.Run(CASE), "ss_hot", 9.6e8)
    with pytest.raises(make_plots.PlotError, match="0 points at ss_cold and LO 8e.08 Hz"):
        make_plots.startup_data(make_plots.Run(CASE), "ss_cold", 8e8)


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def drop_lines(path, text):
    lines = path.read_text().splitlines(True)
    path.write_text("".join(line for line in lines if text not in line))


def test_missing_row_fails(tmp_path, gds):
    run = copy_case(tmp_path)
    drop_lines(run / "spec" / "values.csv", "irr,")
    with pytest.raises(SystemExit, match="row irr is not in"):
        plot(run, gds, tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def test_missing_corner_fails(tmp_path, gds):
    run = copy_case(tmp_path)
    drop_lines(run / "spec" / "values.csv", "ff_cold flo")
    with pytest.raises(SystemExit, match="row gain has no value at ff_cold"):
        plot(run, gds, tmp_path / "plots")


def test_missing_waveform_column_fails(tmp_path, gds):
    run = copy_case(tmp_path)
    waves = run / "spec" / "rx" / "ss_cold_flo_960000000.0" / "gates.dat"
    lines = waves.read_text().splitlines()
    waves.write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    with pytest.raises(SystemExit, match=r"no column v\(xdut.lo3\)"):
        plot(run, gds, tmp_path / "plots")


def test_missing_run_folder_fails(tmp_path, gds):
    run = copy_case(tmp_path)
    shutil.rmtree(run / "spec" / "rx_mid" / "ss_hot")
    with pytest.raises(SystemExit, match="no run folder .*rx_mid at ss_hot"):
        plot(run, gds, tmp_path / "plots")


def test_crossed_supply_left_out(tmp_path):
    run = copy_case(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + "".join(
        f"high_time,ss_cold flo=960000000.0 vdd=1.98,{30 + k},%,extracted\n" for k in range(4)))
    data = make_plots.high_time_data(make_plots.Run(run), partial=False)
    assert data["points"]["ss_cold"][9.6e8] == [25, 25.1, 25.2, 25.3]
