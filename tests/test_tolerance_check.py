import subprocess
import sys
from pathlib import Path

TOOL = Path(__file__).resolve().parents[1] / "tools" / "tolerance_check.py"


def write_point(root, bench, point, highs, centre, cpu=100.0):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    lines = [f"high_pct = {value}" for value in highs]
    lines += [f"iq_centre_err_deg = {centre}", "spread_pct = 0.01"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"cpu_s = {cpu}\n")


def run(*folders):
    return subprocess.run([sys.executable, str(TOOL), *map(str, folders)], capture_output=True, text=True)


def test_own_and_candidate_settings_against_one_reference(tmp_path):
    point = "ss_cold_flo_960000000.0{}_vdd_1.62"
    write_point(tmp_path / "reference", "rx", point.format("_reltol_0.0001"), [25.40] * 4, -0.40)
    write_point(tmp_path / "own", "rx", point.format(""), [25.30, 25.40, 25.40, 25.40], 0.67)
    write_point(tmp_path / "candidate", "rx", point.format("_tmax_10p"), [25.42, 25.38, 25.40, 25.41], -0.35)
    result = run(tmp_path / "reference", tmp_path / "own", tmp_path / "candidate")
    assert result.returncode == 1
    misses = [line for line in result.stdout.splitlines() if line.startswith("miss:")]
    assert misses == [
        "miss: rx ss_cold_flo_960000000.0_vdd_1.62: lo0 high time 25.300 against 25.400 %",
        "miss: rx ss_cold_flo_960000000.0_vdd_1.62: centre error 0.670 against -0.400 degrees",
    ]
    assert "rx ss_cold_flo_960000000.0_vdd_1.62 at tmax 10p" in result.stdout
    assert "tolerance_misses = 2" in result.stdout


def test_candidate_inside_the_bounds_passes(tmp_path):
    point = "tt_flo_900000000.0{}_vdd_1.8"
    write_point(tmp_path / "reference", "phase_short", point.format("_reltol_0.0001"), [25.2] * 4, 0.25)
    write_point(tmp_path / "candidate", "phase_short", point.format("_tmax_10p"), [25.24] * 4, 0.30)
    result = run(tmp_path / "reference", tmp_path / "candidate")
    assert result.returncode == 0, result.stdout
    assert "tolerance_misses = 0" in result.stdout


def test_missing_reference_and_missing_setting_fail(tmp_path):
    write_point(tmp_path / "a", "rx", "tt_flo_700000000.0_vdd_1.8", [25.2] * 4, 0.1)
    write_point(tmp_path / "a", "rx", "tt_flo_960000000.0_reltol_0.0001_vdd_1.8", [25.2] * 4, 0.1)
    result = run(tmp_path / "a")
    assert result.returncode == 1
    assert "miss: rx tt_flo_700000000.0_vdd_1.8: not compared, no reference run" in result.stdout
    assert "miss: rx tt_flo_960000000.0_vdd_1.8: not compared, run at the reference setting only" in result.stdout


def test_a_point_run_twice_at_one_setting_fails(tmp_path):
    for folder in ("a", "b"):
        write_point(tmp_path / folder, "rx", "tt_flo_700000000.0_tmax_10p_vdd_1.8", [25.2] * 4, 0.1)
    result = run(tmp_path / "a", tmp_path / "b")
    assert result.returncode != 0
    assert "is run twice" in result.stdout + result.stderr
