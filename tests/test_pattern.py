"""Pattern judge on synthetic runs of the whole macro."""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from horam import pattern

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.2
PERIOD = 10e-9
EDGE = 0.2e-9
NS = 1e-9
SPLIT = 0.2
WORDS = 16
COLUMNS = 16


def write_ascii_raw(path, time, vectors):
    """Write vectors as an ngspice ascii raw file of one transient plot, nodes as v(...)."""
    names = list(vectors)
    lines = [
        "Title: synthetic Horam run",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {time.size}",
        "Variables:",
        "\t0\ttime\ttime",
    ]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    table = np.array([vectors[name] for name in names])
    for point, moment in enumerate(time):
        lines.append(f" {point}\t{moment:.15e}")
        lines += [f"\t{value:.15e}" for value in table[:, point]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


class Waves:
    """Piecewise-linear waveforms, each built in time order."""

    def __init__(self):
        self.points = {}

    def start(self, name, value):
        self.points[name] = [(0.0, value)]

    def move(self, name, time, value, edge=EDGE):
        points = self.points[name]
        assert time >= points[-1][0], f"{name} moves back in time"
        points.append((time, points[-1][1]))
        points.append((time + edge, value))

    def level(self, name):
        return self.points[name][-1][1]

    def sample(self, end):
        grid = np.unique([time for points in self.points.values() for time, _ in points] + [end])
        grid = grid[grid <= end]
        return grid, {name: np.interp(grid, *zip(*points)) for name, points in self.points.items()}


def idle(pd=False):
    return {"pd": pd, "access": None}


def access(write, address, **options):
    return {"pd": False, "access": (write, address), **options}


def pattern_cycles():
    """Checkerboard written, power-down, read back, inverse written and read back."""
    cycles = [idle(True), idle(True), idle()]
    cycles += [access(True, word) for word in range(WORDS)]
    cycles += [idle(), idle(True), idle(True), idle(True), idle()]
    cycles += [access(False, word) for word in range(WORDS)]
    cycles += [access(True, word) for word in range(WORDS)]
    cycles += [access(False, word) for word in range(WORDS)]
    return cycles + [idle(), idle()]


def bit(word, column):
    return (word + column) % 2


def synthesize(cycles, held=0, done=True, errors=0, vdd=VDD):
    """Sample a run of the macro pins, word lines, bit lines, SAE, Q and host pins."""
    waves = Waves()
    pins = ["clk", "cs", "we", "pd", "a0", "a1", "a2", "a3", "xmacro.sae", "done"]
    for name in pins:
        waves.start(name, 0.0)
    waves.start("pd", vdd if cycles[0]["pd"] else 0.0)
    for index in range(4):
        waves.start(f"a{index}", vdd * ((held >> index) & 1))
    for index in range(8):
        waves.start(f"err{index}", 0.0)
    for word in range(WORDS):
        waves.start(f"xmacro.wl{word}", 0.0)
    for column in range(COLUMNS):
        waves.start(f"xmacro.xcol{column}.bl", vdd)
        waves.start(f"xmacro.xcol{column}.blb", vdd)
        waves.start(f"q{column}", 0.0)

    for number, cycle in enumerate(cycles):
        rise = (number + 1) * PERIOD

        # set the controls after the falling edge before
        controls = {"cs": 0.0}
        if cycle["access"]:
            write, address = cycle["access"]
            controls = {"cs": vdd, "we": vdd * write}
            controls.update({f"a{index}": vdd * ((address >> index) & 1) for index in range(4)})
        for name, value in controls.items():
            if waves.level(name) != value:
                waves.move(name, rise - PERIOD / 2 + EDGE, value)

        # clock, crossing half the supply exactly at rise
        waves.move("clk", rise - EDGE / 2, vdd)
        waves.move("clk", rise + PERIOD / 2 - EDGE / 2, 0.0)
        pd = vdd if cycle["pd"] else 0.0
        if waves.level("pd") != pd:
            waves.move("pd", rise + 0.3 * NS, pd, 0.3 * NS)
        for line, peak in cycle.get("glitches", []):
            waves.move(f"xmacro.wl{line}", rise + 1 * NS, peak)
            waves.move(f"xmacro.wl{line}", rise + 2 * NS, 0.0)
        if not cycle["access"]:
            continue

        # word lines
        for line in cycle.get("lines", [address]):
            waves.move(f"xmacro.wl{line}", rise + 0.5 * NS, vdd)
            waves.move(f"xmacro.wl{line}", rise + 3.5 * NS, 0.0)

        # bit lines: a write pulls one to VSS, a read drops one by its split at SAE
        splits = cycle.get("splits", {})
        for column in range(COLUMNS):
            side = "blb" if bit(address, column) else "bl"
            name = f"xmacro.xcol{column}.{side}"
            if write:
                waves.move(name, rise + 1 * NS, 0.0, 0.3 * NS)
            else:
                split = splits.get(column, SPLIT)
                waves.move(name, rise + 0.7 * NS, vdd - 2 * split, 2.8 * NS)
            waves.move(name, rise + 5 * NS, vdd, 1 * NS)
        if write:
            continue

        # SAE crosses half the supply at rise + 2.1 ns
        if cycle.get("sae", True):
            waves.move("xmacro.sae", rise + 2 * NS, vdd)
            waves.move("xmacro.sae", rise + 5 * NS, 0.0)

        # Q bit b starts to move at rise + 2.5 ns + b * 0.1 ns, unless delayed
        levels = cycle.get("q", {})
        delays = cycle.get("delays", {})
        for column in range(COLUMNS):
            value = levels.get(column, vdd * bit(address, column))
            delay = delays.get(column, 0.1 * column)
            if waves.level(f"q{column}") != value:
                waves.move(f"q{column}", rise + (2.5 + delay) * NS, value, 0.5 * NS)

    # host pins
    end = (len(cycles) + 1) * PERIOD
    if done:
        waves.move("done", end - PERIOD / 2, vdd)
    for index in range(8):
        if (errors >> index) & 1:
            waves.move(f"err{index}", end - PERIOD / 2, vdd)
    return waves.sample(end)


def run_judge(module, capsys, path, vdd=VDD):
    """Run a judge's main, return its exit code, figures and standard error."""
    code = module.main([str(path), str(vdd)])
    captured = capsys.readouterr()
    print(captured.err)
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unreadable line '{line}'"
        figures[name] = float(value)
    return code, figures, captured.err


def judge_cycles(tmp_path, capsys, cycles, **options):
    path = write_ascii_raw(tmp_path / "pattern.raw", *synthesize(cycles, **options))
    return run_judge(pattern, capsys, path)


def test_good_run(tmp_path, capsys):
    code, figures, _ = judge_cycles(tmp_path, capsys, pattern_cycles())
    assert code == 0
    assert list(figures) == ["host_errors", "wordline_errors", "split_errors", "max_wordlines_high",
                             "min_split_mV", "reads", "writes", "bit_errors"]
    assert figures == {"host_errors": 0, "wordline_errors": 0, "split_errors": 0, "max_wordlines_high": 1,
                       "min_split_mV": pytest.approx(200.0, abs=0.01), "reads": 32, "writes": 32,
                       "bit_errors": 0}


def test_signoff_environment(tmp_path):
    write_ascii_raw(tmp_path / "pattern.raw", *synthesize(pattern_cycles()))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    run = subprocess.run([sys.executable, "-m", "horam.pattern"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=120)
    print(run.stderr)
    assert run.returncode == 0
    assert "pattern: 64 accesses" in run.stderr
    assert run.stdout.splitlines()[-1] == "bit_errors = 0"


def test_aliased_address_counts_wordline_errors(tmp_path, capsys):
    # A3 ignored: word 8 raises wl0 and so on, which the checkerboard itself cannot see
    cycles = pattern_cycles()
    for cycle in cycles:
        if cycle["access"]:
            cycle["lines"] = [cycle["access"][1] % 8]
    code, figures, _ = judge_cycles(tmp_path, capsys, cycles)
    assert code == 0
    assert figures["host_errors"] == 0
    assert figures["wordline_errors"] == 64
    assert figures["max_wordlines_high"] == 1
    assert figures["bit_errors"] == 64


def test_two_word_lines_high_at_once(tmp_path, capsys):
    cycles = pattern_cycles()
    reads = [cycle for cycle in cycles if cycle["access"] == (False, 5)]
    reads[0]["lines"] = [5, 13]
    code, figures, _ = judge_cycles(tmp_path, capsys, cycles)
    assert code == 0
    assert figures["max_wordlines_high"] == 2
    assert figures["wordline_errors"] == 1
    assert figures["bit_errors"] == 1


def test_small_split_is_an_error(tmp_path, capsys):
    cycles = pattern_cycles()
    reads = [cycle for cycle in cycles if cycle["access"] == (False, 7)]
    reads[1]["splits"] = {3: 0.020}
    code, figures, _ = judge_cycles(tmp_path, capsys, cycles)
    assert code == 0
    assert figures["split_errors"] == 1
    assert figures["min_split_mV"] == pytest.approx(20.0, abs=0.01)
    assert figures["bit_errors"] == 1


@pytest.mark.parametrize("first, second", [(0.030, 0.095), (0.095, 0.030)])
def test_smallest_split_in_either_order(tmp_path, capsys, first, second):
    cycles = pattern_cycles()
    reads = [cycle for cycle in cycles if cycle["access"] and not cycle["access"][0]]
    reads[2]["splits"] = {0: first}
    reads[20]["splits"] = {15: second}
    code, figures, _ = judge_cycles(tmp_path, capsys, cycles)
    assert code == 0
    assert figures["min_split_mV"] == pytest.approx(30.0, abs=0.01)
    assert figures["split_errors"] == 1


def test_read_without_sae_counts_every_column(tmp_path, capsys):
    cycles = pattern_cycles()
    reads = [cycle for cycle in cycles if cycle["access"] == (False, 2)]
    reads[0]["sae"] = False
    code, figures, _ = judge_cycles(tmp_path, capsys, cycles)
    assert code == 0
    assert figures["split_errors"] == 16
    assert figures["bit_errors"] == 16


def test_host_errors_add_up(tmp_path, capsys):
    code, figures, _ = judge_cycles(tmp_path, capsys, pattern_cycles(), errors=0b00000101)
    assert code == 0
    assert figures["host_errors"] == 5
    assert figures["bit_errors"] == 5


def test_done_never_rises_fails(tmp_path, capsys):
    code, figures, errors = judge_cycles(tmp_path, capsys, pattern_cycles(), done=False)
    assert code == 1
    assert figures == {}
    assert "error: done" in errors


def test_missing_vector_fails(tmp_path, capsys):
    time, vectors = synthesize(pattern_cycles())
    del vectors["xmacro.xcol7.blb"]
    path = write_ascii_raw(tmp_path / "pattern.raw", time, vectors)
    code, figures, errors = run_judge(pattern, capsys, path)
    assert code == 1
    assert figures == {}
    assert "xmacro.xcol7.blb" in errors


def test_missing_read_fails(tmp_path, capsys):
    cycles = pattern_cycles()
    cycles[-5] = idle()
    code, figures, errors = judge_cycles(tmp_path, capsys, cycles)
    assert code == 1
    assert figures == {}
    assert "32 writes and 31 reads" in errors


def test_undefined_pin_fails(tmp_path, capsys):
    time, vectors = synthesize(pattern_cycles())
    clock_rise = 15 * PERIOD
    vectors["we"][np.abs(time - clock_rise) < 1 * NS] = VDD / 2
    path = write_ascii_raw(tmp_path / "pattern.raw", time, vectors)
    code, figures, errors = run_judge(pattern, capsys, path)
    assert code == 1
    assert figures == {}
    assert "we at 150.00 ns" in errors


def test_missing_file_fails(tmp_path, capsys):
    code, figures, errors = run_judge(pattern, capsys, tmp_path / "pattern.raw")
    assert code == 1
    assert "no such file" in errors
