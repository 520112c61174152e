"""Horam read static noise margin post script."""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from horam import snm

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUPPLY = 1.2
STEP = 2e-3
SWEEP = np.linspace(0.0, SUPPLY, round(SUPPLY / STEP) + 1)


def clipped_inverter(trip, gain, low=0.0):
    """Transfer curve that falls with a constant gain through (trip, trip)."""
    return lambda vin: np.clip(trip - gain * (vin - trip), low, SUPPLY)


def step_inverter(trip, low):
    """Transfer curve that drops from the supply to low at trip."""
    return lambda vin: np.where(vin < trip, SUPPLY, low)


def butterfly(drive_qb, drive_q):
    """Both sweeps of the bench: q forced with qb read, then qb forced with q read."""
    return (SWEEP, drive_qb(SWEEP)), (drive_q(SWEEP), SWEEP)


def write_sweep(path, q, qb):
    """Write one sweep as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = [f" {'v-sweep':<17} {snm.NODE_Q:<17} {snm.NODE_QB:<17}"]
    for sweep, q_value, qb_value in zip(SWEEP, q, qb):
        lines.append(f" {sweep:.10e}  {q_value:.10e}  {qb_value:.10e} ")
    path.write_text("\n".join(lines) + "\n")


def write_butterfly(folder, curves):
    for name, (q, qb) in zip((snm.FORCE_Q_FILE, snm.FORCE_QB_FILE), curves):
        write_sweep(folder / name, q, qb)


def run_post(folder):
    """Run the post script as signoff does, return (exit code, stdout, stderr)."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder),
                       PYTHONPATH=str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""))
    run = subprocess.run([sys.executable, "-m", "horam.snm"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    print(run.stdout + run.stderr)
    return run.returncode, run.stdout, run.stderr


def printed_margin(stdout):
    figures = [line for line in stdout.splitlines() if line.startswith("rsnm_mV = ")]
    assert len(figures) == 1, f"expected one rsnm_mV line in {stdout!r}"
    return float(figures[0].split("=")[1])


# symmetric clipped-linear inverters, square side (VDD/2)(1 - 1/gain)
@pytest.mark.parametrize("gain", [2, 4, 10])
def test_clipped_linear_square(gain):
    curves = butterfly(clipped_inverter(SUPPLY / 2, gain), clipped_inverter(SUPPLY / 2, gain))
    expected = SUPPLY / 2 * (1 - 1 / gain)
    lobes = snm.lobe_squares(*curves)
    print(f"gain {gain}: lobes {lobes[0]:.4f} V and {lobes[1]:.4f} V, expected {expected:.4f} V")
    assert lobes == pytest.approx((expected, expected), rel=0.02)


# step inverters, rectangular lobes of 0.3 x 0.5 V and 0.7 x 0.6 V
STRONG = step_inverter(trip=0.5, low=0.1)
WEAK = step_inverter(trip=0.7, low=0.2)
SMALL_LOBE = 0.3
LARGE_LOBE = 0.6


def test_step_lobes_in_order():
    lobes = snm.lobe_squares(*butterfly(STRONG, WEAK))
    print(f"lobes {lobes[0]:.4f} V and {lobes[1]:.4f} V")
    assert lobes == pytest.approx((SMALL_LOBE, LARGE_LOBE), rel=0.02)


@pytest.mark.parametrize("drive_qb, drive_q", [(STRONG, WEAK), (WEAK, STRONG)],
                         ids=["small_lobe_first", "small_lobe_second"])
def test_smaller_lobe_either_order(drive_qb, drive_q):
    margin = snm.static_noise_margin(*butterfly(drive_qb, drive_q))
    print(f"margin {margin:.4f} V")
    assert margin == pytest.approx(SMALL_LOBE, rel=0.02)


@pytest.mark.parametrize("drive_qb, drive_q", [(STRONG, WEAK), (WEAK, STRONG)],
                         ids=["small_lobe_first", "small_lobe_second"])
def test_post_prints_smaller_lobe(tmp_path, drive_qb, drive_q):
    write_butterfly(tmp_path, butterfly(drive_qb, drive_q))
    code, stdout, _ = run_post(tmp_path)
    assert code == 0
    assert printed_margin(stdout) == pytest.approx(SMALL_LOBE * 1e3, rel=0.02)


# inverter driving q never falls below 0.7 V, so the lobe with q low is closed
def test_closed_lobe_has_no_margin():
    curves = butterfly(clipped_inverter(SUPPLY / 2, 4), clipped_inverter(SUPPLY / 2, 4, low=0.7))
    lobes = snm.lobe_squares(*curves)
    print(f"lobes {lobes[0]:.4f} V and {lobes[1]:.4f} V")
    assert lobes[0] < 1e-3
    assert lobes[1] > 0.3
    assert snm.static_noise_margin(*curves) < 1e-3


def assert_post_fails(folder):
    code, stdout, stderr = run_post(folder)
    assert code != 0
    assert "rsnm_mV" not in stdout
    assert "error:" in stderr


# missing sweeps
@pytest.mark.parametrize("missing", [snm.FORCE_Q_FILE, snm.FORCE_QB_FILE])
def test_missing_sweep_fails(tmp_path, missing):
    write_butterfly(tmp_path, butterfly(STRONG, WEAK))
    (tmp_path / missing).unlink()
    assert_post_fails(tmp_path)


def test_no_run_folder_fails(tmp_path):
    assert_post_fails(tmp_path / "absent")


def test_read_curve_rejects_missing_file(tmp_path):
    with pytest.raises(snm.CurveError):
        snm.read_curve(tmp_path / snm.FORCE_Q_FILE)


# garbled sweeps, each written over a good force-q file
def replace_line(text, number, line):
    lines = text.splitlines()
    lines[number] = line
    return "\n".join(lines) + "\n"


GARBLES = {
    "empty": lambda text: "",
    "header_only": lambda text: text.splitlines()[0] + "\n",
    "no_header": lambda text: "\n".join(text.splitlines()[1:]) + "\n",
    "word_for_number": lambda text: replace_line(text, 200, " 0.4 0.4 converged "),
    "short_row": lambda text: replace_line(text, 200, " 0.4 0.4 "),
    "nan_value": lambda text: replace_line(text, 200, " 0.4 0.4 nan "),
    "cut_mid_line": lambda text: text[: len(text) // 2],
    "cut_at_line": lambda text: "\n".join(text.splitlines()[:300]) + "\n",
    "cut_at_start": lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[100:]) + "\n",
    "binary": lambda text: bytes(range(256)) * 8,
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_sweep_fails(tmp_path, garble):
    write_butterfly(tmp_path, butterfly(STRONG, WEAK))
    path = tmp_path / snm.FORCE_Q_FILE
    garbled = GARBLES[garble](path.read_text())
    if isinstance(garbled, bytes):
        path.write_bytes(garbled)
    else:
        path.write_text(garbled)
    assert_post_fails(tmp_path)
