"""Horam controller bench runner."""

import importlib.util
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches" / "controller" / "run.py"
FAULT = ROOT / "tests" / "faults" / "ctrl_pd_before_capture.patch"

spec = importlib.util.spec_from_file_location("controller_run", RUNNER)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


def project_copy(tmp_path):
    """Copy the controller and its benches, as a fault's copy of the project holds them."""
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "horam_ctrl.sv", copy / "rtl")
    shutil.copytree(ROOT / "benches" / "controller", copy / "benches" / "controller",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def run_bench(project, bench, work):
    """Run one bench through the runner and return its exit and output."""
    run = subprocess.run([sys.executable, str(project / "benches" / "controller" / "run.py"),
                          bench, "--work", str(work)],
                         capture_output=True, text=True, timeout=600)
    print(run.stdout, run.stderr)
    return run.returncode, run.stdout


# Figure lines
@pytest.mark.parametrize("text, count", [
    ("controller: seed 1\nfailures = 0\n", 0),
    ("failures = 346\n$finish called\n", 346),
    ("unknown_outputs = 3\n", None),
])
def test_figure_is_read(text, count):
    if count is None:
        with pytest.raises(runner.BenchError):
            runner.parse_figure(text, "failures")
    else:
        assert runner.parse_figure(text, "failures") == count


@pytest.mark.parametrize("text", [
    "",
    "failures = 1\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures =\n",
])
def test_garbled_figure_fails(text):
    with pytest.raises(runner.BenchError):
        runner.parse_figure(text, "failures")


# Runner failures
def test_missing_icarus_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    run = subprocess.run([sys.executable, str(RUNNER), "bench", "--work", str(tmp_path)],
                         capture_output=True, text=True, env=dict(os.environ, PATH=str(empty)))
    assert run.returncode != 0
    assert "missing tools" in run.stderr


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"failures = 0\") end\n")
    with pytest.raises(runner.BenchError, match="iverilog"):
        runner.compile_bench("broken", [broken], tmp_path / "broken.vvp")


@pytest.mark.parametrize("body, message", [
    ('$display("failures = 0"); $fatal(1, "stop");', "exit"),
    ('$display("failures = 0");', r"\$finish"),
])
def test_crash_or_early_end_fails(tmp_path, body, message):
    source = tmp_path / "stub.sv"
    source.write_text(f"module stub; initial begin {body} end endmodule\n")
    runner.compile_bench("stub", [source], tmp_path / "stub.vvp")
    with pytest.raises(runner.BenchError, match=message):
        runner.simulate(tmp_path / "stub.vvp")


def test_missing_figure_fails(tmp_path):
    source = tmp_path / "quiet.sv"
    source.write_text('module quiet; initial begin $display("controller: done"); $finish; end endmodule\n')
    runner.compile_bench("quiet", [source], tmp_path / "quiet.vvp")
    output = runner.simulate(tmp_path / "quiet.vvp")
    with pytest.raises(runner.BenchError):
        runner.parse_figure(output, "failures")


# Product and planted faults
@pytest.mark.parametrize("bench, figure", [("bench", "failures"), ("reset", "unknown_outputs")])
def test_product_passes(tmp_path, bench, figure):
    code, output = run_bench(ROOT, bench, tmp_path)
    assert code == 0
    assert runner.parse_figure(output, figure) == 0


def test_capture_fault_is_caught(tmp_path):
    copy = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(FAULT)], check=True)
    code, output = run_bench(copy, "bench", tmp_path / "work")
    assert code == 0
    assert runner.parse_figure(output, "failures") > 0
    assert "PD rose at or before the capture edge of a read" in output


# Each edit is a deliberate test bug in a copy of the controller: ready
# without reset, rdata left out of reset, and mem_cs reset only at the
# falling edge, so it is unknown between reset and that edge.
@pytest.mark.parametrize("before, after, unknown", [
    ("assign ready = rst_n & ~sleep;", "assign ready = ~sleep;", 1),
    ("      rdata  <= 16'd0;\n      rvalid <= 1'b0;\n", "      rvalid <= 1'b0;\n", 16),
    ("always_ff @(negedge clk or negedge rst_n) begin", "always_ff @(negedge clk) begin", 1),
])
def test_reset_faults_are_caught(tmp_path, before, after, unknown):
    copy = project_copy(tmp_path)
    controller = copy / "rtl" / "horam_ctrl.sv"
    text = controller.read_text()
    assert before in text
    controller.write_text(text.replace(before, after))
    code, output = run_bench(copy, "reset", tmp_path / "work")
    assert code == 0
    assert runner.parse_figure(output, "unknown_outputs") == unknown
