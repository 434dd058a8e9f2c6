import cmath
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measurement import MeasurementError
from model import params, run

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"


def icarus():
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    icarus()
    image = tmp_path_factory.mktemp("tb") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_nqm_rx", "-o", str(image), str(MODEL / "tb_nqm_rx.sv"),
                    str(MODEL / "nqm_rx.sv")], check=True)
    return image


def run_testbench(image, parameter_file):
    return subprocess.run(["vvp", "-n", str(image), f"+params={parameter_file}"], capture_output=True, text=True)


def edited(tmp_path, changes=None, drop=()):
    lines = []
    for line in (MODEL / "tb_nqm_rx.par").read_text().splitlines():
        name = line.split()[0]
        if name in drop:
            continue
        lines.append(f"{name} {changes[name]}" if changes and name in changes else line)
    path = tmp_path / "edited.par"
    path.write_text("\n".join(lines) + "\n")
    return path


# ideal receiver against the hand result

def test_ideal_receiver_meets_the_hand_result(testbench):
    result = run_testbench(testbench, MODEL / "tb_nqm_rx.par")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS" in result.stdout


def test_swapped_q_phases_fail(testbench, tmp_path):
    swapped = edited(tmp_path, {"rise1": 0.75, "fall1": 0, "rise3": 0.25, "fall3": 0.5})
    result = run_testbench(testbench, swapped)
    assert result.returncode != 0
    assert "FAIL: I/Q phase error" in result.stdout


def test_missing_parameter_stops_the_model(testbench, tmp_path):
    result = run_testbench(testbench, edited(tmp_path, drop=("c_bb",)))
    assert result.returncode != 0
    assert "missing parameter c_bb" in result.stdout + result.stderr


# runner

def parameters():
    values = {}
    for line in (MODEL / "tb_nqm_rx.par").read_text().splitlines():
        name, value = line.split()
        if name in params.NAMES:
            values[name] = float(value)
    return values


def test_runner_refuses_a_missing_parameter(tmp_path):
    values = parameters()
    del values["ron"]
    with pytest.raises(MeasurementError, match="missing parameters: ron"):
        run.simulate(values, tmp_path)
    assert run.main([str(edited(tmp_path, drop=("ron",))), str(tmp_path / "run")]) == 1


def test_runner_reports_a_failed_compile(tmp_path, monkeypatch):
    icarus()
    broken = tmp_path / "broken.sv"
    broken.write_text("module nqm_rx; real x = ; endmodule\n")
    monkeypatch.setattr(run, "SOURCE", broken)
    with pytest.raises(MeasurementError, match="did not compile"):
        run.simulate(parameters(), tmp_path / "run")


def test_runner_rejects_a_garbled_output_line(tmp_path, monkeypatch):
    def fake(command, **_):
        output = next(argument for argument in command if argument.startswith("+out="))[5:]
        Path(output).write_text("time vi vq vport vsource vrf\n0 0 0 0 0 0\n1e-9 0 0 0 0\n2e-9 0 0 0 0 0\n")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(run.subprocess, "run", fake)
    with pytest.raises(MeasurementError, match="5 fields"):
        run.simulate(parameters(), tmp_path, image=tmp_path / "none.vvp")


def test_runner_reports_a_failed_run(tmp_path, monkeypatch):
    def fake(command, **_):
        return subprocess.CompletedProcess(command, 1, "FATAL: nqm_rx: singular network\n", "")

    monkeypatch.setattr(run.subprocess, "run", fake)
    with pytest.raises(MeasurementError, match="run failed"):
        run.simulate(parameters(), tmp_path, image=tmp_path / "none.vvp")


# phase edges from a phase_short run

def write_phase_run(folder, rises, falls, flo=1e9, periods=30, toggling=(True,) * 4):
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / flo
    time = np.linspace(0, periods * period, periods * 400 + 1)
    columns = []
    for rise, fall, toggles in zip(rises, falls, toggling):
        position = (time / period - rise) % 1.0
        width = (fall - rise) % 1.0
        # 2 % ramps centred on each edge
        ramp = 0.02
        level = np.clip(np.minimum(position + ramp / 2, width + ramp / 2 - position) / ramp, 0, 1)
        level = np.where(position > (width + 1) / 2 + ramp, np.clip((position - 1 + ramp / 2) / ramp, 0, 1), level)
        columns.append(1.8 * level if toggles else np.zeros_like(time))
    rows = ["time " + " ".join(f"v(xdut.lo{k})" for k in range(4))]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    (folder / "phase.dat").write_text("\n".join(rows) + "\n")
    (folder / "phase.param").write_text(f"flo {flo}\ntstop {time[-1]}\nvdd 1.8\n")


def test_edges_are_fractions_from_lo0_rise(tmp_path):
    rises = [0.1, 0.352, 0.6, 0.845]
    falls = [0.35, 0.601, 0.86, 0.102]
    write_phase_run(tmp_path, rises, falls)
    flo, edges = params.phase_edges(tmp_path)
    assert flo == 1e9
    for k in range(4):
        assert edges[f"rise{k}"] == pytest.approx((rises[k] - 0.1) % 1, abs=1e-4)
        assert edges[f"fall{k}"] == pytest.approx((falls[k] - 0.1) % 1, abs=1e-4)
        # each 2 % ramp conducts half its upper half
        assert edges[f"ramp{k}"] == pytest.approx(0.01, abs=2e-4)


def test_a_wider_phase_is_not_taken_for_another(tmp_path):
    write_phase_run(tmp_path, [0, 0.25, 0.5, 0.75], [0.25, 0.5, 0.77, 0.0])
    _, edges = params.phase_edges(tmp_path)
    assert edges["fall2"] == pytest.approx(0.77, abs=1e-4)
    assert edges["fall1"] == pytest.approx(0.5, abs=1e-4)


def test_a_phase_that_stops_toggling_fails(tmp_path):
    write_phase_run(tmp_path, [0, 0.25, 0.5, 0.75], [0.25, 0.5, 0.75, 0.0], toggling=(True, True, False, True))
    with pytest.raises(MeasurementError, match="lo2"):
        params.phase_edges(tmp_path)


def test_a_missing_phase_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        params.phase_edges(tmp_path)


# TIA fit

def closed_loop(rf, cf, a0, fp, rsource, c_bb, frequency):
    omega = 2 * math.pi * frequency
    gain = a0 / (1 + 1j * frequency / fp)
    zt = 2 * gain / (2 / rsource + 1j * omega * c_bb + (1 + gain) * (1 / rf + 1j * omega * cf))
    return (20 * math.log10(abs(zt)), math.degrees(cmath.phase(zt)),
            20 * math.log10(abs(gain)), math.degrees(cmath.phase(gain)))


def test_tia_fit_returns_the_network_it_was_made_from():
    for rf, cf in ((1730, 4.2e-12), (3460, 2.1e-12)):
        measured = closed_loop(rf, cf, 143, 2.5e6, 780, 20e-12, 5e6)
        fit = params.tia_fit(*measured, 780, 20e-12, 5e6)
        assert fit["rf"] == pytest.approx(rf, rel=1e-9)
        assert fit["cf"] == pytest.approx(cf, rel=1e-9)
        assert fit["a0"] == pytest.approx(143, rel=1e-9)
        assert fit["fp"] == pytest.approx(2.5e6, rel=1e-9)


def test_tia_fit_refuses_an_amplifier_past_90_degrees():
    with pytest.raises(MeasurementError):
        params.tia_fit(70.2, -17.2, 36.0, -95.0, 780, 20e-12, 5e6)


def test_a_log_without_a_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ron_ohm = 33.4\nzt_i_db = nan\n")
    assert params.printed(log, ["ron_ohm"]) == {"ron_ohm": 33.4}
    with pytest.raises(MeasurementError):
        params.printed(log, ["ron_ohm", "zt_i_db"])
    with pytest.raises(MeasurementError):
        params.printed(log, ["amp_i_db"])
