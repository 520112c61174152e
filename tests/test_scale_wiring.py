"""Wiring scale of an extracted netlist."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "scale_wiring.py"

NETLIST = """* two capacitors and a device
.subckt column BL BLB VSS
X1 BL BLB VSS VSS sg13_lv_nmos w=0.2u l=0.13u
Cw0 BL VSS 2.5e-15
Cw1 BL BLB 4e-17
.ends
"""


def run(tmp_path, text, factor):
    source = tmp_path / "in.spice"
    source.write_text(text)
    target = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(factor), str(target)],
                            capture_output=True, text=True)
    print(result.stdout)
    return result, target


def test_capacitors_scaled_devices_kept(tmp_path):
    result, target = run(tmp_path, NETLIST, 1.2)
    assert result.returncode == 0
    lines = target.read_text().splitlines()
    values = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith("Cw")}
    assert abs(values["Cw0"] - 3.0e-15) < 1e-21
    assert abs(values["Cw1"] - 4.8e-17) < 1e-23
    assert "X1 BL BLB VSS VSS sg13_lv_nmos w=0.2u l=0.13u" in lines


def test_netlist_without_capacitors_fails(tmp_path):
    result, _ = run(tmp_path, ".subckt column BL VSS\n.ends\n", 0.8)
    assert result.returncode == 1
    assert "no capacitor" in result.stdout


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), "1.2",
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
