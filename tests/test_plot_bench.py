"""Horam datasheet plot script."""

import importlib.util
import pathlib

import numpy as np
import pytest

from horam import snm

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots" / "plot_bench.py"
SUPPLY = 1.2
SWEEP = np.linspace(0.0, SUPPLY, 601)
TRACE_HEADER = "time_ns clk rst_n sleep req ready mem_pd mem_cs rvalid\n"


def load_script():
    spec = importlib.util.spec_from_file_location("plot_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_bench = load_script()


def write(path, text):
    path.write_text(text)
    return path


def wrdata(time, *vectors):
    """Text of ngspice wrdata without a single scale: time and value for each vector."""
    lines = []
    for index, moment in enumerate(time):
        fields = []
        for vector in vectors:
            fields += [f"{moment:.10e}", f"{vector[index]:.10e}"]
        lines.append(" " + "  ".join(fields))
    return "\n".join(lines) + "\n"


# waveform file of the access bench
def test_waves_known_input(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9])
    path = write(tmp_path / "wave.dat", wrdata(time, [0.0, 0.6, 1.2], [1.2, 0.5, 0.1]))
    read_time, waves = plot_bench.read_waves(path, ["clk", "q0"])
    assert np.allclose(read_time, time)
    assert np.allclose(waves["clk"], [0.0, 0.6, 1.2])
    assert np.allclose(waves["q0"], [1.2, 0.5, 0.1])


def test_waves_order_follows_names(tmp_path):
    time = np.array([0.0, 1e-9])
    path = write(tmp_path / "wave.dat", wrdata(time, [0.1, 0.2], [0.9, 0.8]))
    _, waves = plot_bench.read_waves(path, ["q0", "clk"])
    assert np.allclose(waves["q0"], [0.1, 0.2])
    assert np.allclose(waves["clk"], [0.9, 0.8])


def test_waves_missing_file_fails(tmp_path):
    with pytest.raises(plot_bench.PlotError, match="no such file"):
        plot_bench.read_waves(tmp_path / "absent.dat", ["clk"])


@pytest.mark.parametrize("text, reason", [
    ("", "0 points"),
    (" 0 0 0 1\n 1e-9 0.5 1e-9\n", "line 2 has 3 fields"),
    (" 0 0 0 1\n 1e-9 0.5 1e-9 zero\n", "unreadable number"),
    (" 0 0 0 1\n 1e-9 nan 1e-9 1\n", "non-finite"),
    (" 0 0 0 1\n 1e-9 0.5 2e-9 1\n", "scale of q0 differs"),
    (" 0 0 0 1\n 0 0.5 0 1\n", "time does not increase"),
])
def test_waves_garbled_file_fails(tmp_path, text, reason):
    path = write(tmp_path / "wave.dat", text)
    with pytest.raises(plot_bench.PlotError, match=reason):
        plot_bench.read_waves(path, ["clk", "q0"])


# trace of the RTL run
def test_trace_known_input(tmp_path):
    path = write(tmp_path / "trace.txt", TRACE_HEADER
                 + "0.000 0 1 1 0 0 x x x\n"
                 + "0.500 0 0 1 0 0 1 0 0\n"
                 + "25.000 1 1 0 1 1 1 0 0\n"
                 + "25.000 1 1 0 1 1 0 0 0\n"
                 + "30.000 0 1 0 1 1 0 1 0\n")
    times, levels = plot_bench.read_trace(path)
    assert np.allclose(times, [0.0, 0.5e-9, 25e-9, 30e-9])
    assert np.isnan(levels["mem_pd"][0])
    assert list(levels["mem_pd"][1:]) == [1.0, 0.0, 0.0]
    assert list(levels["mem_cs"][1:]) == [0.0, 0.0, 1.0]
    assert plot_bench.trace_edge(times, levels["mem_pd"], 0) == pytest.approx(25e-9)
    assert plot_bench.trace_edge(times, levels["mem_cs"], 1) == pytest.approx(30e-9)


def test_trace_edge_needs_a_known_level_before(tmp_path):
    path = write(tmp_path / "trace.txt", TRACE_HEADER
                 + "0.000 0 1 1 0 0 x x x\n"
                 + "0.500 0 0 1 0 0 1 0 0\n")
    times, levels = plot_bench.read_trace(path)
    with pytest.raises(plot_bench.PlotError, match="never changes to 1"):
        plot_bench.trace_edge(times, levels["rvalid"], 1)


def test_trace_missing_file_fails(tmp_path):
    with pytest.raises(plot_bench.PlotError, match="no such file"):
        plot_bench.read_trace(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, reason", [
    ("", "header"),
    ("time clk\n0 0\n1 1\n", "header"),
    (TRACE_HEADER + "0.0 0 1 1 0 0 1 0 0\n", "1 samples"),
    (TRACE_HEADER + "0.0 0 1 1 0 0 1 0 0\n5.0 1 1 1 0 0 1 0\n", "line 3 has 8 fields"),
    (TRACE_HEADER + "0.0 0 1 1 0 0 1 0 0\nfive 1 1 1 0 0 1 0 0\n", "has the time 'five'"),
    (TRACE_HEADER + "5.0 0 1 1 0 0 1 0 0\n4.0 1 1 1 0 0 1 0 0\n", "out of order"),
    (TRACE_HEADER + "0.0 0 1 1 0 0 1 0 0\n5.0 1 1 2 0 0 1 0 0\n", "level '2'"),
])
def test_trace_garbled_file_fails(tmp_path, text, reason):
    path = write(tmp_path / "trace.txt", text)
    with pytest.raises(plot_bench.PlotError, match=reason):
        plot_bench.read_trace(path)


# place of the largest square in each lobe
def step_butterfly(trip_q, trip_qb):
    """Ideal curves: qb drops from the supply to 0 at q = trip_q, q at qb = trip_qb."""
    curve_q = (SWEEP, np.where(SWEEP < trip_q, SUPPLY, 0.0))
    curve_qb = (np.where(SWEEP < trip_qb, SUPPLY, 0.0), SWEEP)
    return curve_q, curve_qb


@pytest.mark.parametrize("trip_q, trip_qb", [(0.5, 0.7), (0.7, 0.5)])
def test_square_of_unequal_lobes(trip_q, trip_qb):
    curves = step_butterfly(trip_q, trip_qb)
    upper = plot_bench.lobe_square(*curves, 0)
    lower = plot_bench.lobe_square(*curves, 1)

    # The upper lobe spans q below trip_q and qb above trip_qb.
    assert upper[2] == pytest.approx(min(trip_q, SUPPLY - trip_qb), abs=2e-3)
    assert lower[2] == pytest.approx(min(trip_qb, SUPPLY - trip_q), abs=2e-3)
    assert upper[0] >= -1e-9 and upper[0] + upper[2] <= trip_q + 2e-3
    assert upper[1] >= trip_qb - 2e-3 and upper[1] + upper[2] <= SUPPLY + 1e-9
    assert lower[1] >= -1e-9 and lower[1] + lower[2] <= trip_qb + 2e-3
    assert lower[0] >= trip_q - 2e-3 and lower[0] + lower[2] <= SUPPLY + 1e-9
    assert (upper[2], lower[2]) == pytest.approx(snm.lobe_squares(*curves))


def test_square_without_shared_diagonal_fails():
    curve_q = (np.linspace(0.0, 0.1, 11), np.linspace(1.2, 1.15, 11))
    curve_qb = (np.linspace(1.2, 1.1, 11), np.linspace(0.0, 0.1, 11))
    with pytest.raises(snm.CurveError, match="share no diagonal"):
        plot_bench.lobe_square(curve_q, curve_qb, 0)


# whole script
def test_missing_run_folder_fails(tmp_path, capsys):
    out = tmp_path / "plots"
    out.mkdir()
    code = plot_bench.main(["--rsnm", str(tmp_path / "none"), "--access", str(tmp_path / "none"),
                            "--wake", str(tmp_path / "none"), "--wake-vdd", "1.08",
                            "--trace", str(tmp_path / "none.txt"), "--out", str(out)])
    assert code == 1
    assert "no such file" in capsys.readouterr().err
    assert not list(out.iterdir())
