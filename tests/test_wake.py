"""Wake judge on synthetic runs from power-down to the reads of every word."""

import os
import subprocess
import sys

import numpy as np
import pytest

from horam import wake
from test_pattern import (NS, PERIOD, ROOT, VDD, WORDS, access, idle, run_judge, synthesize,
                          write_ascii_raw)

HELD = 9
RELEASE = 3 * PERIOD + 0.45 * NS
FIRST_READ = 4 * PERIOD
GRID = 10.0
MA = 1e-3

# one triangular in-rush pulse in the wake cycle: start, peak, width
RAMP = [(RELEASE + 1 * NS, 8 * MA, 2 * NS)]


def wake_cycles(order=range(WORDS)):
    """Power-down, release with CS low for one cycle, then one read of every word."""
    cycles = [idle(True), idle(True), idle()]
    cycles[2]["glitches"] = [(HELD, 0.05)]
    cycles += [access(False, word) for word in order]
    return cycles + [idle(), idle()]


def with_supply(time, vectors, pulses):
    """Add the supply's branch current and the VDD pin behind GRID ohms for triangular current pulses."""
    corners = [time] + [[start, start + width / 2, start + width] for start, _, width in pulses]
    grid = np.unique(np.concatenate(corners))
    vectors = {name: np.interp(grid, time, values) for name, values in vectors.items()}
    drawn = np.zeros_like(grid)
    for start, peak, width in pulses:
        drawn += np.interp(grid, [start, start + width / 2, start + width], [0, peak, 0], left=0, right=0)
    vectors["i(vvdd)"] = -drawn
    vectors["vdd"] = VDD - GRID * drawn
    return grid, vectors


def write_wake_raw(path, time, vectors):
    """Write the run with the supply current as a current vector, as ngspice does."""
    write_ascii_raw(path, time, vectors)
    text = path.read_text().replace("\tv(i(vvdd))\tvoltage", "\ti(vvdd)\tcurrent")
    path.write_text(text)
    return path


def judge_cycles(tmp_path, capsys, cycles, supply=RAMP, missing=(), **options):
    options.setdefault("held", HELD)
    time, vectors = with_supply(*synthesize(cycles, **options), supply)
    for name in missing:
        del vectors[name]
    path = write_wake_raw(tmp_path / "wake.raw", time, vectors)
    return run_judge(wake, capsys, path)


def test_good_wake(tmp_path, capsys):
    # Q15 of word 0 starts at 40 ns + 4.0 ns and is within 10% of VDD at 44.45 ns
    code, figures, _ = judge_cycles(tmp_path, capsys, wake_cycles())
    assert code == 0
    assert list(figures) == ["host_errors", "wordline_errors", "wl_peak_mV", "vdd_peak_mA",
                             "vdd_ramp_charge_pC", "vdd_min_mV", "reads", "t_wake_ns"]
    assert figures["host_errors"] == 0
    assert figures["wordline_errors"] == 0
    assert figures["wl_peak_mV"] == pytest.approx(50.0, abs=0.05)
    assert figures["reads"] == 16
    assert figures["t_wake_ns"] == pytest.approx(4 * PERIOD / NS + 4.45 - RELEASE / NS, abs=1e-3)


def test_first_word_sets_the_bands(tmp_path, capsys):
    # word 1 holds ones in the even bits, the last of which is Q14, within 10% at 44.35 ns
    order = [1] + [word for word in range(WORDS) if word != 1]
    code, figures, _ = judge_cycles(tmp_path, capsys, wake_cycles(order))
    assert code == 0
    assert figures["t_wake_ns"] == pytest.approx(4 * PERIOD / NS + 4.35 - RELEASE / NS, abs=1e-3)


def test_slowest_bit_in_either_place(tmp_path, capsys):
    # Q1 of word 0 starts 3 ns late and is within 10% of VDD at 45.95 ns
    cycles = wake_cycles()
    cycles[3]["delays"] = {1: 3.0}
    code, figures, _ = judge_cycles(tmp_path, capsys, cycles)
    assert code == 0
    assert figures["t_wake_ns"] == pytest.approx(4 * PERIOD / NS + 5.95 - RELEASE / NS, abs=1e-3)


@pytest.mark.parametrize("glitches", [[(HELD, 0.05), (3, 0.08)], [(3, 0.08), (HELD, 0.05)]])
def test_highest_word_line_peak(tmp_path, capsys, glitches):
    cycles = wake_cycles()
    cycles[2]["glitches"] = glitches
    code, figures, _ = judge_cycles(tmp_path, capsys, cycles)
    assert code == 0
    assert figures["wl_peak_mV"] == pytest.approx(80.0, abs=0.05)


def test_inrush_figures(tmp_path, capsys):
    # 8 mA for 2 ns is 8 pC, and 8 mA through 10 ohm pulls the pin to 1120 mV
    code, figures, _ = judge_cycles(tmp_path, capsys, wake_cycles())
    assert code == 0
    assert figures["vdd_peak_mA"] == pytest.approx(8.0, abs=1e-3)
    assert figures["vdd_ramp_charge_pC"] == pytest.approx(8.0, abs=1e-3)
    assert figures["vdd_min_mV"] == pytest.approx(1120.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(5 * MA, 9 * MA), (9 * MA, 5 * MA)])
def test_largest_inrush_pulse_in_either_order(tmp_path, capsys, first, second):
    supply = [(RELEASE + 1 * NS, first, 2 * NS), (RELEASE + 4 * NS, second, 2 * NS)]
    code, figures, _ = judge_cycles(tmp_path, capsys, wake_cycles(), supply=supply)
    assert code == 0
    assert figures["vdd_peak_mA"] == pytest.approx(9.0, abs=1e-3)
    assert figures["vdd_ramp_charge_pC"] == pytest.approx(14.0, abs=1e-3)
    assert figures["vdd_min_mV"] == pytest.approx(1110.0, abs=0.05)


def test_inrush_only_in_the_wake_cycle(tmp_path, capsys):
    # a larger pulse before PD falls and one in the first read both stay out
    supply = RAMP + [(RELEASE - 3 * NS, 20 * MA, 2 * NS), (FIRST_READ + 1 * NS, 30 * MA, 2 * NS)]
    code, figures, _ = judge_cycles(tmp_path, capsys, wake_cycles(), supply=supply)
    assert code == 0
    assert figures["vdd_peak_mA"] == pytest.approx(8.0, abs=1e-3)
    assert figures["vdd_ramp_charge_pC"] == pytest.approx(8.0, abs=1e-3)
    assert figures["vdd_min_mV"] == pytest.approx(1120.0, abs=0.05)


@pytest.mark.parametrize("name", ["i(vvdd)", "vdd"])
def test_missing_supply_vector_fails(tmp_path, capsys, name):
    code, figures, errors = judge_cycles(tmp_path, capsys, wake_cycles(), missing=[name])
    assert code == 1
    assert figures == {}
    assert f"no vector {name}" in errors


def test_supply_current_of_wrong_sign_fails(tmp_path, capsys):
    supply = [(start, -peak, width) for start, peak, width in RAMP]
    code, figures, errors = judge_cycles(tmp_path, capsys, wake_cycles(), supply=supply)
    assert code == 1
    assert figures == {}
    assert "no in-rush from VDD" in errors


def test_wrong_bit_in_later_word_gives_no_wake_time(tmp_path, capsys):
    cycles = wake_cycles()
    word_nine = [cycle for cycle in cycles if cycle["access"] == (False, 9)][0]
    word_nine["q"] = {4: VDD * (1 - (9 + 4) % 2)}
    code, figures, errors = judge_cycles(tmp_path, capsys, cycles, errors=1)
    assert code == 1
    assert figures["host_errors"] == 1
    assert "t_wake_ns" not in figures
    assert "host counted 1 bit errors" in errors


def test_bit_that_never_settles_gives_no_wake_time(tmp_path, capsys):
    cycles = wake_cycles()
    cycles[3]["q"] = {15: 0.85 * VDD}
    code, figures, errors = judge_cycles(tmp_path, capsys, cycles)
    assert code == 1
    assert figures["host_errors"] == 0
    assert "t_wake_ns" not in figures
    assert "Q15 of word 0 did not settle" in errors


def test_held_address_equal_to_first_read_fails(tmp_path, capsys):
    code, figures, errors = judge_cycles(tmp_path, capsys, wake_cycles(), held=0)
    assert code == 1
    assert figures == {}
    assert "same as the first read" in errors


def test_word_line_error_gives_no_wake_time(tmp_path, capsys):
    cycles = wake_cycles()
    cycles[5]["lines"] = [2, HELD]
    code, figures, errors = judge_cycles(tmp_path, capsys, cycles)
    assert code == 1
    assert figures["wordline_errors"] == 1
    assert "t_wake_ns" not in figures


def test_repeated_word_fails(tmp_path, capsys):
    order = list(range(WORDS))
    order[7] = 6
    code, figures, errors = judge_cycles(tmp_path, capsys, wake_cycles(order))
    assert code == 1
    assert figures == {}
    assert "16 reads of different words" in errors


def test_pd_never_falls_fails(tmp_path, capsys):
    cycles = wake_cycles()
    for cycle in cycles:
        cycle["pd"] = True
    code, figures, errors = judge_cycles(tmp_path, capsys, cycles)
    assert code == 1
    assert "pd never falls" in errors


def test_done_never_rises_fails(tmp_path, capsys):
    code, figures, errors = judge_cycles(tmp_path, capsys, wake_cycles(), done=False)
    assert code == 1
    assert figures == {}
    assert "did not finish" in errors


def test_signoff_environment(tmp_path):
    write_wake_raw(tmp_path / "wake.raw", *with_supply(*synthesize(wake_cycles(), held=HELD), RAMP))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    run = subprocess.run([sys.executable, "-m", "horam.wake"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=120)
    print(run.stderr)
    assert run.returncode == 0
    assert run.stdout.splitlines()[-1] == "t_wake_ns = 14.000"
