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
MODES = {"pattern": 0, "wake": 1, "power": 2}


def run_bench(tmp_path, mode, flip):
    """Compile and run the testbench, return its verdict line and errors."""
    image = tmp_path / f"tb_{mode}_{flip}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "horam_ctrl_tb",
         f"-Phoram_ctrl_tb.MODE={MODES[mode]}", f"-Phoram_ctrl_tb.FLIP={flip}",
         "-o", str(image)] + [str(s) for s in SOURCES],
        check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True,
                         text=True, timeout=120, check=True)
    print(run.stdout)
    verdicts = [line for line in run.stdout.splitlines()
                if re.match(r"(PASS|FAIL):", line)]
    assert len(verdicts) == 1, "testbench printed no verdict"
    found = re.search(r"(\d+) host bit errors", verdicts[0])
    assert found, "verdict has no error count"
    return verdicts[0], int(found.group(1))


@pytest.mark.parametrize("mode", sorted(MODES))
def test_host_mode_passes(tmp_path, mode):
    verdict, errors = run_bench(tmp_path, mode, 0)
    assert verdict.startswith("PASS"), verdict
    assert errors == 0


def test_corrupted_bit_is_counted(tmp_path):
    verdict, errors = run_bench(tmp_path, "pattern", 1)
    assert verdict.startswith("PASS"), verdict
    assert errors == 2
