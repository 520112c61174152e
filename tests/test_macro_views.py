import importlib.util
import re
from pathlib import Path

spec = importlib.util.spec_from_file_location("macro_views", Path(__file__).parent.parent / "benches" / "macro_views.py")
macro_views = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_views)


def test_column_nets_become_flat():
    line = ".ic v(xmacro.xcol12.xcell5_q)=1 v(xmacro.xcol0.bl)=0"
    assert macro_views.flatten(line) == ".ic v(xmacro.xcol12_xcell5_q)=1 v(xmacro.xcol0_bl)=0"


def test_top_nets_stay():
    line = "save xmacro.sae xmacro.wl5 clk"
    assert macro_views.flatten(line) == line


def test_access_deck_keeps_no_hierarchical_column_name():
    deck = (Path(__file__).parent.parent / "benches" / "access.sp").read_text()
    flat = macro_views.flatten(deck)
    assert not re.search(r"xmacro\.xcol(\d+|\{\$\w+\})\.", flat)
    assert "xmacro.xcol0_bl" in flat


def test_loop_variable_column():
    assert macro_views.flatten("v(xmacro.xcol{$column}.bl)") == "v(xmacro.xcol{$column}_bl)"


def top():
    return (Path(__file__).parent.parent / "cells" / "horam.spice").read_text()


def test_probed_top_differs_only_in_supply_nets():
    original = top()
    probed = macro_views.probe(original)
    restored = re.sub(r"\b(VDDP?)_(HEADER|ARRAY|TIMING|DECODER|COLUMNS)\b", r"\1", probed)
    ammeters = [line for line in restored.splitlines() if line.startswith("vprobe_")]
    body = [line for line in restored.splitlines() if not line.startswith("vprobe_")
            and line != "* supply ammeters"]
    assert len(ammeters) == 5
    assert "\n".join(body).split() == original.split()


def test_probed_top_moves_every_column():
    probed = macro_views.probe(top())
    assert probed.count("VDD_ARRAY VDDP_COLUMNS VSS horam_column") == 16
    assert "xheader VDD_HEADER VDDP PD VSS horam_header" in probed
    assert "vprobe_columns VDDP VDDP_COLUMNS 0" in probed


def test_probe_refuses_a_top_without_its_blocks():
    text = ".subckt horam VDD VSS\nxheader VDD VDDP PD VSS horam_header\n.ends\n"
    try:
        macro_views.probe(text)
    except SystemExit as error:
        assert "timing" in str(error)
    else:
        raise AssertionError("a top without timing block was probed")
