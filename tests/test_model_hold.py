"""Horam hold static noise margin post script."""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from horam import model_hold, snm

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUPPLY = 0.3
SWEEP = np.linspace(0.0, SUPPLY, 501)


def inverter(trip, gain, high=SUPPLY):
    """Transfer curve that falls with a constant gain through (trip, trip), clipped to [0, high]."""
    return lambda vin: np.clip(trip - gain * (vin - trip), 0.0, high)


def butterfly(drive_qb, drive_q):
    return (SWEEP, drive_qb(SWEEP)), (drive_q(SWEEP), SWEEP)


def write_butterfly(folder, curves):
    for name, (q, qb) in zip((model_hold.FORCE_Q_FILE, model_hold.FORCE_QB_FILE), curves):
        lines = [f" {'v-sweep':<17} {snm.NODE_Q:<17} {snm.NODE_QB:<17}"]
        lines += [f" {s:.10e}  {a:.10e}  {b:.10e} " for s, a, b in zip(SWEEP, q, qb)]
        (folder / name).write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder),
                       PYTHONPATH=str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""))
    run = subprocess.run([sys.executable, "-m", "horam.model_hold"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    print(run.stdout + run.stderr)
    return run.returncode, run.stdout


def printed_margin(stdout):
    figures = [line for line in stdout.splitlines() if line.startswith("hsnm_mV = ")]
    assert len(figures) == 1, f"expected one hsnm_mV line in {stdout!r}"
    return float(figures[0].split("=")[1])


# bistable cell: the square of a clipped-linear pair, (VDD/2)(1 - 1/gain)
@pytest.mark.parametrize("gain", [3, 8])
def test_bistable_margin(gain):
    curves = butterfly(inverter(SUPPLY / 2, gain), inverter(SUPPLY / 2, gain))
    expected = SUPPLY / 2 * (1 - 1 / gain)
    margins = model_hold.signed_lobes(*curves, SUPPLY)
    print(f"gain {gain}: {margins}, expected {expected}")
    assert margins == pytest.approx((expected, expected), rel=0.02)


# monostable cell: a loop gain of 0.5 leaves one stable point only
def test_monostable_margin_is_negative():
    weak = inverter(0.02, 0.5)
    margins = model_hold.signed_lobes(*butterfly(weak, weak), SUPPLY)
    print(f"monostable: {margins}")
    # at the open end the curves stand 20 mV apart in q + qb, (0, 30 mV) against (10, 40 mV)
    assert margins == pytest.approx((-0.01, -0.01), abs=5e-4)


def test_one_state_lost_in_both_orders():
    # one half-cell never pulls its node up, so the state that needs it is lost
    strong, weak = inverter(SUPPLY / 2, 6), inverter(0.02, 0.5)
    first = model_hold.signed_lobes(*butterfly(strong, weak), SUPPLY)
    second = model_hold.signed_lobes(*butterfly(weak, strong), SUPPLY)
    print(f"strong first {first}, weak first {second}")
    assert min(first) < -0.05
    assert second == pytest.approx(first[::-1], abs=1e-6)


def test_post_prints_margin(tmp_path):
    write_butterfly(tmp_path, butterfly(inverter(SUPPLY / 2, 8), inverter(SUPPLY / 2, 8)))
    code, stdout = run_post(tmp_path)
    assert code == 0
    assert printed_margin(stdout) == pytest.approx(1e3 * SUPPLY / 2 * (1 - 1 / 8), rel=0.02)


def test_post_missing_sweep_fails(tmp_path):
    write_butterfly(tmp_path, butterfly(inverter(SUPPLY / 2, 8), inverter(SUPPLY / 2, 8)))
    (tmp_path / model_hold.FORCE_QB_FILE).unlink()
    code, stdout = run_post(tmp_path)
    assert code != 0
    assert "hsnm_mV" not in stdout


def test_post_short_sweep_fails(tmp_path):
    write_butterfly(tmp_path, butterfly(inverter(SUPPLY / 2, 8), inverter(SUPPLY / 2, 8)))
    path = tmp_path / model_hold.FORCE_Q_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200]) + "\n")
    code, stdout = run_post(tmp_path)
    assert code != 0
    assert "hsnm_mV" not in stdout


def test_post_garbled_sweep_fails(tmp_path):
    write_butterfly(tmp_path, butterfly(inverter(SUPPLY / 2, 8), inverter(SUPPLY / 2, 8)))
    path = tmp_path / model_hold.FORCE_Q_FILE
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    code, stdout = run_post(tmp_path)
    assert code != 0
    assert "hsnm_mV" not in stdout
