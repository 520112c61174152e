import importlib.util
import re
from pathlib import Path

spec = importlib.util.spec_from_file_location("flatten_names", Path(__file__).parent.parent / "benches" / "flatten_names.py")
flatten_names = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flatten_names)


def test_column_nets_become_flat():
    line = ".ic v(xmacro.xcol12.xcell5_q)=1 v(xmacro.xcol0.bl)=0"
    assert flatten_names.flatten(line) == ".ic v(xmacro.xcol12_xcell5_q)=1 v(xmacro.xcol0_bl)=0"


def test_top_nets_stay():
    line = "save xmacro.sae xmacro.wl5 clk"
    assert flatten_names.flatten(line) == line


def test_access_deck_keeps_no_hierarchical_column_name():
    deck = (Path(__file__).parent.parent / "benches" / "access.sp").read_text()
    flat = flatten_names.flatten(deck)
    assert not re.search(r"xmacro\.xcol(\d+|\{\$\w+\})\.", flat)
    assert "xmacro.xcol0_bl" in flat


def test_loop_variable_column():
    assert flatten_names.flatten("v(xmacro.xcol{$column}.bl)") == "v(xmacro.xcol{$column}_bl)"
