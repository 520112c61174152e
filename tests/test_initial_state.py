"""Initial states of the macro benches and their generator."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "benches" / "include"


def generator():
    spec = importlib.util.spec_from_file_location("initial_state", INCLUDE / "initial_state.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_precharged_state():
    lines = list(generator().precharged_lines())
    print("\n".join(lines[:4]))
    assert lines[2] == ".ic v(xmacro.vddp)={vdd}"
    bit_lines = [line for line in lines if ".bl)" in line]
    assert len(bit_lines) == 16
    assert bit_lines[0] == ".ic v(xmacro.xcol0.bl)={vdd} v(xmacro.xcol0.blb)={vdd}"


def test_checkerboard_names_every_stored_bit():
    lines = [line for line in generator().pattern_lines(0) if line.startswith(".ic")]
    assert len(lines) == 256
    # word 1 holds 0x5555, so its bit 0 stores 1
    assert ".ic v(xmacro.xcol0.xcell1_q)={1*vdd} v(xmacro.xcol0.xcell1_qb)={0*vdd}" in lines


@pytest.mark.parametrize("name, lines", [
    ("checkerboard.ic", lambda module: module.pattern_lines(0)),
    ("checkerboard_inverse.ic", lambda module: module.pattern_lines(1)),
    ("decayed.ic", lambda module: module.decayed_lines()),
    ("precharged.ic", lambda module: module.precharged_lines()),
])
def test_committed_files_match_the_generator(name, lines):
    assert (INCLUDE / name).read_text() == "\n".join(lines(generator())) + "\n"
