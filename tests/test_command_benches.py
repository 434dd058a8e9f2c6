import math

import numpy as np
import pytest

from benches import block_runs, irr, rx_mid
from measurement import MeasurementError, irr_db


# figures printed in a log

def test_a_figure_missing_or_garbled_in_the_log_fails():
    text = "zt_ratio_db = 0.01\nzt_phase_diff_deg = nan\n"
    with pytest.raises(MeasurementError):
        block_runs.printed(text, ["zt_ratio_db", "zt_phase_diff_deg"])
    with pytest.raises(MeasurementError):
        block_runs.printed("zt_ratio_db = 0.01\n", ["zt_ratio_db", "zt_phase_diff_deg"])
    with pytest.raises(MeasurementError):
        block_runs.printed("zt_ratio_db = 0.0x1\n", ["zt_ratio_db"])
    assert block_runs.printed(text, ["zt_ratio_db"]) == {"zt_ratio_db": 0.01}


# deck assembly

def test_a_deck_skips_a_cell_that_the_netlist_holds(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lo_core a b\n.ends\n")
    text = block_runs.deck_text("phase_short", "/models/header.spice", netlist, {"flo": "9e8"})
    lines = text.splitlines()
    assert lines[0].startswith("nqm_rx short phase bench")
    assert lines[1:3] == [".include /models/header.spice", f".include {netlist}"]
    assert ".include ip/lo_core.spice" not in text
    assert f".include {block_runs.ROOT}/ip/lo_core.spice" not in text
    assert lines[-2:] == [".param flo=9e8", ".end"]
    assert text.count(".end\n") == 1


def test_a_deck_reads_the_kit_cells_it_does_not_hold(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rfin rfin rf vss\n.ends\n")
    text = block_runs.deck_text("swquad_ron", "/models/header.spice", netlist, {})
    assert f".include {block_runs.ROOT}/ip/swquad.spice" in text
    assert "ip/rfin.spice" not in text


def test_the_phase_window_is_the_whole_start_up_limit_at_every_corner():
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", None):
        assert block_runs.phase_settle(corner) == "300n"


def test_a_missing_environment_variable_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_DIR", "d")
    with pytest.raises(MeasurementError, match="SIGNOFF_NETLIST"):
        block_runs.environment()


# model against the chain

def test_gain_errors_are_absolute_in_both_orders():
    assert rx_mid.gain_errors([23.5, 23.0], [23.0, 23.4]) == pytest.approx([0.5, 0.4])
    assert rx_mid.gain_errors([23.0, 23.4], [23.5, 23.0]) == pytest.approx([0.5, 0.4])


def test_a_missing_channel_gain_fails():
    with pytest.raises(MeasurementError):
        rx_mid.gain_errors([23.5], [23.0, 23.4])
    with pytest.raises(MeasurementError):
        rx_mid.gain_errors([23.5, 23.0], [])


# image rejection of the model's outputs

def outputs(ratio, error_deg, upper):
    """I and Q at the IF with Q at ratio times I's amplitude, turned 90 degrees plus error from I;
    Q leads for a tone above the LO."""
    time = np.linspace(0, 2e-7, 2001)
    turn = math.radians(90 + error_deg) * (1 if upper else -1)
    i_wave = 0.02 * np.cos(2 * math.pi * irr.IF * time + 0.3)
    q_wave = 0.02 * ratio * np.cos(2 * math.pi * irr.IF * time + 0.3 + turn)
    return time, i_wave, q_wave


def test_sideband_irr_gives_the_polyphase_formula():
    for upper in (True, False):
        time, i_wave, q_wave = outputs(1.02, 1.0, upper)
        assert irr.sideband_irr(time, i_wave, q_wave, 0, 2e-7, upper) == pytest.approx(irr_db(1.02, 1.0), abs=0.01)
    # 2 % and 1 degree give about 37.6 dB
    assert irr_db(1.02, 1.0) == pytest.approx(37.59, abs=0.02)


def test_sideband_irr_does_not_care_which_channel_is_larger():
    for ratio in (1.05, 1 / 1.05):
        time, i_wave, q_wave = outputs(ratio, 0.0, True)
        assert irr.sideband_irr(time, i_wave, q_wave, 0, 2e-7, True) == pytest.approx(irr_db(1.05, 0.0), abs=0.01)


def test_the_wrong_sideband_reads_the_image():
    time, i_wave, q_wave = outputs(1.0, 0.5, True)
    assert irr.sideband_irr(time, i_wave, q_wave, 0, 2e-7, False) < 1


def test_a_missing_channel_tone_fails():
    time, i_wave, _ = outputs(1.0, 0.0, True)
    with pytest.raises(MeasurementError):
        irr.sideband_irr(time, i_wave, np.zeros_like(time), 0, 2e-7, True)


def test_a_phase_run_without_its_files_fails(tmp_path):
    with pytest.raises((MeasurementError, OSError)):
        irr.lo_figures(tmp_path)


def test_the_chain_run_takes_the_run_settings_that_the_deck_defines(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold settle=500n vdd=1.98\n.param MC_MM_SWITCH=0\n.temp -40\n"
                      ".param vdd=1.98\n.param settle=500n\n.param lo_amp=0.8\n")
    names = rx_mid.deck_parameters(block_runs.ROOT / "benches" / "rx.sp")
    assert {"flo", "settle", "window", "lo_amp"} <= names
    assert rx_mid.run_overrides(header, names) == {"flo": "9e8", "settle": "500n", "lo_amp": "0.8"}
    header.write_text(".param vdd=1.8\n.param flo=7e8\n")
    assert rx_mid.run_overrides(header, names) == {"flo": "7e8"}
