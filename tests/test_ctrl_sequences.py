"""Horam controller sequences in Icarus."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [
    ROOT / "rtl" / "horam_ctrl.sv",
    ROOT / "benches" / "hosts" / "horam_host.sv",
    ROOT / "tests" / "horam_ctrl_tb.sv",
]
MODES = {"pattern": 0, "wake": 1, "power": 2, "flip": 3}
CASES = ROOT / "tests" / "cases"


def patched_controller(tmp_path, patch):
    """Copy the controller and apply a deliberate test bug to the copy."""
    copy = tmp_path / "patched"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl" / "horam_ctrl.sv").write_text(SOURCES[0].read_text())
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(CASES / patch)], check=True)
    print(f"planted {patch} in a copy of the controller")
    return copy / "rtl" / "horam_ctrl.sv"


def run_bench(tmp_path, mode, flip, controller=SOURCES[0]):
    """Compile and run the testbench, return its verdict line and errors."""
    image = tmp_path / f"tb_{mode}_{flip}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "horam_ctrl_tb",
         f"-Phoram_ctrl_tb.MODE={MODES[mode]}", f"-Phoram_ctrl_tb.FLIP={flip}",
         "-o", str(image), str(controller)] + [str(s) for s in SOURCES[1:]],
        check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True,
                         text=True, timeout=120, check=True)
    print(run.stdout)
    verdicts = [line for line in run.stdout.splitlines()
                if re.match(r"(PASS|FAIL):", line)]
    assert len(verdicts) == 1, "testbench printed no verdict"
    found = re.search(r"(\d+) host bit errors", verdicts[0])
    assert found, "verdict has no error count"
    return verdicts[0], int(found.group(1)), run.stdout


@pytest.mark.parametrize("mode", sorted(MODES))
def test_host_mode_passes(tmp_path, mode):
    verdict, errors, _ = run_bench(tmp_path, mode, 0)
    assert verdict.startswith("PASS"), verdict
    assert errors == 0


def test_corrupted_bit_is_counted(tmp_path):
    verdict, errors, _ = run_bench(tmp_path, "pattern", 1)
    assert verdict.startswith("PASS"), verdict
    assert errors == 2


# Each controller patch is a deliberate test bug: WE, A and D keep the last
# write through power-down as before the fix, or are cleared by mem_pd through
# gates and so move at the rising edge.
@pytest.mark.parametrize("patch, found, absent", [
    ("ctrl_pins_held.patch", "data path pin not low in power-down (WE 1, A f, D 5555)",
     "moved while clk is high"),
    ("ctrl_pins_gated.patch", "data path pin moved while clk is high",
     "not low in power-down"),
])
def test_pin_faults_in_power_down_fail(tmp_path, patch, found, absent):
    controller = patched_controller(tmp_path, patch)
    verdict, _, output = run_bench(tmp_path, "pattern", 0, controller)
    assert verdict.startswith("FAIL"), verdict
    assert found in output
    assert absent not in output
