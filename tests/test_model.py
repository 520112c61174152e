"""Horam standby and bit-failure model, and the model bench's readers."""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from horam import model
from horam import model_bench
from horam import model_sweeps

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPERATURES = (0, 27, 55, 85)
SUPPLIES = (0.9, 1.08, 1.2, 1.32)


def fit_grid():
    celsius, supply = np.meshgrid(TEMPERATURES, SUPPLIES, indexing="ij")
    return supply.ravel(), celsius.ravel()


# fits recover known parameters
KNOWN_TERMS = [
    (model.Subthreshold, [math.log(2e-12), 0.012, 0.45]),
    (model.GateTunnelling, [math.log(5e-12), 3.5, 2.5, 0.007]),
    (model.Junction, [math.log(6e-14), 0.9, 0.02, 0.8]),
    (model.Conductance, [math.log(1.5e-9), 0.34]),
]


@pytest.mark.parametrize("form, coefficients", KNOWN_TERMS, ids=lambda item: getattr(item, "name", ""))
def test_fit_recovers_parameters(form, coefficients):
    supply, celsius = fit_grid()
    truth = form(coefficients, 0.0)
    fitted = form.fit(supply, celsius, truth.current(supply, celsius))
    print(f"{form.name}: {fitted.values()}")
    assert fitted.coefficients == pytest.approx(coefficients, rel=1e-6, abs=1e-9)
    assert fitted.residual < 1e-9


def test_fit_reports_scatter():
    supply, celsius = fit_grid()
    truth = model.Subthreshold([math.log(2e-12), 0.012, 0.45], 0.0)
    scatter = np.where(np.arange(len(supply)) % 2, 1.1, 1 / 1.1)
    fitted = model.Subthreshold.fit(supply, celsius, truth.current(supply, celsius) * scatter)
    print(f"rms error {fitted.residual:.3f} for 10% scatter")
    assert 0.05 < fitted.residual < 0.15


def test_subthreshold_known_values():
    term = model.Subthreshold([math.log(1e-12), 0.0, 0.5], 0.0)
    # at the reference point the current is I_ref
    assert term.current(model.REFERENCE_SUPPLY, 27) == pytest.approx(1e-12)
    # 58 C hotter: (T/T_ref)^2 times the activation factor
    hot = model.kelvin(85)
    expected = 1e-12 * (hot / model.REFERENCE_KELVIN) ** 2 * math.exp(
        -0.5 / model.BOLTZMANN_OVER_CHARGE * (1 / hot - 1 / model.REFERENCE_KELVIN))
    assert term.current(model.REFERENCE_SUPPLY, 85) == pytest.approx(expected)


def test_gate_known_values():
    term = model.GateTunnelling([math.log(4e-12), 0.0, 2.0, -0.01], 0.0)
    assert term.current(1.2, 27) == pytest.approx(4e-12)
    assert term.current(1.7, 27) == pytest.approx(4e-12 * math.e)
    assert term.current(1.2, 127) == pytest.approx(4e-12 / math.e)


@pytest.mark.parametrize("current", [
    [1e-12, -1e-12, 1e-12, 1e-12, 1e-12],
    [1e-12, 0.0, 1e-12, 1e-12, 1e-12],
    [1e-12, float("nan"), 1e-12, 1e-12, 1e-12],
])
def test_fit_rejects_bad_currents(current):
    supply = [0.9, 1.08, 1.2, 1.32, 1.2]
    celsius = [0, 27, 55, 85, 0]
    with pytest.raises(model.ModelError):
        model.Subthreshold.fit(supply, celsius, current)


def test_fit_rejects_one_temperature():
    # a single temperature cannot separate the activation from I_ref
    with pytest.raises(model.ModelError, match="separate"):
        model.Subthreshold.fit(SUPPLIES, [27] * 4, [1e-12, 2e-12, 3e-12, 4e-12])


def test_fit_rejects_too_few_points():
    with pytest.raises(model.ModelError, match="points"):
        model.GateTunnelling.fit([1.0, 1.2, 1.32], [0, 27, 85], [1e-12, 2e-12, 3e-12])


# macro sum
def constant_block(name, current):
    return model.Block(name, {"all": model.GateTunnelling([math.log(current), 0, 0, 0], 0.0)})


def test_macro_sum():
    conductance = model.Block("periphery", {"all": model.Conductance([math.log(1e-9), 0.0], 0.0)})
    control = model.Block("control", {"all": model.Conductance([math.log(4e-9), 0.0], 0.0)})
    macro = model.Macro(constant_block("one", 3e-12), constant_block("zero", 1e-12),
                        constant_block("header", 2e-9), conductance, control,
                        constant_block("pd", 5e-10))
    parts = macro.standby(1.2, 27)
    print(parts)
    assert parts["cells_A"] == pytest.approx(128 * 3e-12 + 128 * 1e-12)
    assert parts["vdd_A"] == pytest.approx(128 * 4e-12 + 2e-9)
    assert parts["total_A"] == pytest.approx(128 * 4e-12 + 2e-9 + 5e-10)
    assert parts["vddp_V"] == pytest.approx(2e-9 / (16 * 1e-9 + 4e-9))


@pytest.mark.parametrize("model_value, transistors, expected", [(110, 100, 10), (90, 100, 10), (50, 40, 25)])
def test_error_percent(model_value, transistors, expected):
    assert model.error_percent(model_value, transistors) == pytest.approx(expected)


@pytest.mark.parametrize("transistors", [0.0, -1.0, float("nan")])
def test_error_percent_rejects_bad_reference(transistors):
    with pytest.raises(model.ModelError):
        model.error_percent(1.0, transistors)


# bit failure
def test_three_sigma_tail():
    print(f"tail at 3 sigma: {model.normal_tail(3):.4e}")
    assert model.normal_tail(3) == pytest.approx(1.35e-3, rel=0.01)
    assert model.normal_tail(0) == pytest.approx(0.5)


@pytest.mark.parametrize("z", [1.0, 5.0, 10.0, 20.0, 29.9])
def test_log_tail_matches_erfc(z):
    assert model.log10_normal_tail(z) == pytest.approx(math.log10(model.normal_tail(z)), abs=1e-9)


def test_log_tail_continues_past_underflow():
    # Mills ratio: ln tail(z) = -z^2/2 - ln(z sqrt(2 pi)) + ln(1 - 1/z^2 + ...)
    # both forms agree where they meet, since erfc still holds 4.9e-198 at 30
    assert model.log10_normal_tail(30.0) == pytest.approx(math.log10(model.normal_tail(30.0)), abs=1e-6)
    assert model.log10_normal_tail(40.0) == pytest.approx(
        (-800 - math.log(40 * math.sqrt(2 * math.pi)) + math.log(1 - 1 / 1600)) / math.log(10), abs=1e-3)


def test_bit_failure_known_cell():
    # read margin at three sigma and a split far beyond the offset
    result = model.bit_failure(snm_mean=30e-3, snm_sigma=10e-3, split=0.5, offset_sigma=10e-3)
    print(result)
    assert 10 ** result["cell"] == pytest.approx(1.35e-3, rel=0.01)
    assert result["column"] < -100
    assert 10 ** result["macro"] == pytest.approx(1 - (1 - 1.35e-3) ** 256, rel=0.01)


def test_bit_failure_known_column():
    # split at four sigma of the offset, either sign of offset fails one data value
    result = model.bit_failure(snm_mean=0.3, snm_sigma=1e-3, split=40e-3, offset_sigma=10e-3)
    assert 10 ** result["column"] == pytest.approx(2 * 3.167e-5, rel=0.01)
    assert 10 ** result["macro"] == pytest.approx(1 - (1 - 2 * 3.167e-5) ** 16, rel=0.01)


def test_bit_failure_far_tails_stay_finite():
    result = model.bit_failure(snm_mean=0.2, snm_sigma=5e-3, split=0.5, offset_sigma=11e-3)
    print(result)
    assert math.isfinite(result["macro"])
    assert result["macro"] < -300


@pytest.mark.parametrize("sigma", [0.0, -1e-3])
def test_bit_failure_rejects_bad_sigma(sigma):
    with pytest.raises(model.ModelError):
        model.bit_failure(0.1, sigma, 0.5, 11e-3)
    with pytest.raises(model.ModelError):
        model.bit_failure(0.1, 1e-3, 0.5, sigma)


def test_read_margin_failure_of_the_array():
    result = model.read_margin_failure(30e-3, 10e-3)
    assert 10 ** result["cell"] == pytest.approx(1.35e-3, rel=0.01)
    assert 10 ** result["array"] == pytest.approx(1 - (1 - 1.35e-3) ** 256, rel=0.01)


# retention
def test_retention_crossing():
    supply = [0.1, 0.2, 0.3, 0.4]
    mean = [0.010, 0.040, 0.070, 0.100]
    sigma = [0.005, 0.005, 0.005, 0.005]
    # mean minus 3 sigma: -5, 25, 55, 85 mV, zero at one sixth of the first step
    voltage, bound = model.retention_voltage(supply, mean, sigma)
    assert bound == ""
    assert voltage == pytest.approx(0.1 + 0.1 / 6)


def test_retention_in_any_order():
    supply = [0.4, 0.1, 0.3, 0.2]
    mean = [0.100, 0.010, 0.070, 0.040]
    sigma = [0.005] * 4
    assert model.retention_voltage(supply, mean, sigma) == pytest.approx((0.1 + 0.1 / 6, ""))


def test_retention_takes_highest_crossing():
    # a margin that dips again above its first crossing keeps the higher one
    supply = [0.1, 0.2, 0.3, 0.4]
    mean = [0.03, -0.01, 0.03, 0.06]
    sigma = [0.0] * 4
    voltage, bound = model.retention_voltage(supply, mean, sigma)
    assert voltage == pytest.approx(0.2 + 0.1 * 0.25)


def test_retention_bounds():
    assert model.retention_voltage([0.2, 0.4], [0.05, 0.1], [0.01, 0.01]) == (0.2, "below")
    assert model.retention_voltage([0.2, 0.4], [0.0, 0.01], [0.01, 0.01]) == (0.4, "above")


def test_retention_rejects_garbled_margins():
    with pytest.raises(model.ModelError):
        model.retention_voltage([0.2, 0.4], [0.05, float("nan")], [0.01, 0.01])
    with pytest.raises(model.ModelError):
        model.retention_voltage([0.2], [0.05], [0.01])
    with pytest.raises(model.ModelError):
        model.retention_voltage([0.2, 0.2], [0.05, 0.06], [0.01, 0.01])


@pytest.mark.parametrize("values", [{"slow": 0.31, "fast": 0.22}, {"fast": 0.22, "slow": 0.31}])
def test_worst_in_both_orders(values):
    assert model.worst_of(values, highest=True) == ("slow", 0.31)
    assert model.worst_of(values, highest=False) == ("fast", 0.22)


def test_worst_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.worst_of({}, highest=True)


# bench readers on block output
CELL_DEVICE_LINE = ("model_device state={state} temp={temp} supply={supply} name={name} "
                    "ids={ids} ige={ige} ijd=-1e-16 ijs=0 igidl=0 igisl=0")


def cell_output(temperatures=(0, 85), supplies=(1.08, 1.32), drop=None, gate=1e-12, late=None):
    """Block output of a cell whose leakage is 2 pA of stack, 1 pA of pull-up, 0.1 pA of access and the gate."""
    lines = []
    for state in (1, 0):
        roles = model_bench.CELL_ROLES[state]
        for temp in temperatures:
            for supply in supplies:
                total = 2e-12 + 1e-12 + 0.1e-12 + gate + 8e-16
                high, low = (supply, 1e-8) if state == 1 else (1e-8, supply)
                lines.append(f"model_point state={state} temp={temp} supply={supply} early={total} "
                             f"late={late if late is not None else total} q={high} qb={low}")
                for role, instance in model_bench.CELL_DEVICES.items():
                    if (state, temp, supply, role) == drop:
                        continue
                    ids = {roles["stack"]: 2e-12, roles["pull_up"]: 1e-12, roles["access"]: 0.1e-12}.get(role, 5e-12)
                    ige = gate / 4 if role.startswith("stack") else 0.0
                    lines.append(CELL_DEVICE_LINE.format(state=state, temp=temp, supply=supply,
                                                         name=instance, ids=ids, ige=ige))
    return "\n".join(lines) + "\n"


def test_cell_terms_split_by_role():
    terms = model_bench.cell_terms(cell_output(), (0, 85), (1.08, 1.32))
    for state in (1, 0):
        assert terms[state]["stack"] == pytest.approx([2e-12] * 4)
        assert terms[state]["pull_up"] == pytest.approx([1e-12] * 4)
        assert terms[state]["access"] == pytest.approx([0.1e-12] * 4)
        assert terms[state]["gate"] == pytest.approx([1e-12] * 4)


def test_cell_terms_missing_point_fails():
    with pytest.raises(model_bench.BenchError, match="no result"):
        model_bench.cell_terms(cell_output(), (0, 27, 85), (1.08, 1.32))


def test_cell_terms_missing_device_fails():
    with pytest.raises(model_bench.BenchError, match="no currents"):
        model_bench.cell_terms(cell_output(drop=(0, 85, 1.32, "pull_up_q")), (0, 85), (1.08, 1.32))


def test_cell_terms_uncounted_path_fails():
    # the supply sees 10% more than the devices explain
    text = cell_output(late=(2e-12 + 1e-12 + 0.1e-12 + 1e-12) * 1.1)
    with pytest.raises(model_bench.BenchError):
        model_bench.cell_terms(text, (0, 85), (1.08, 1.32))


def test_cell_terms_garbled_number_fails():
    text = cell_output().replace("ids=2e-12", "ids=2e-1x", 1)
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.cell_terms(text, (0, 85), (1.08, 1.32))


def test_cell_terms_truncated_line_fails():
    lines = cell_output().splitlines()
    lines[1] = lines[1].rsplit(" ", 2)[0]
    with pytest.raises(model_bench.BenchError, match="lacks"):
        model_bench.cell_terms("\n".join(lines), (0, 85), (1.08, 1.32))


def test_cell_terms_empty_output_fails():
    with pytest.raises(model_bench.BenchError, match="no result"):
        model_bench.cell_terms("", (0, 85), (1.08, 1.32))


def test_cell_terms_lost_state_fails():
    text = cell_output().replace("q=1.32 qb=1e-08", "q=0.4 qb=0.9", 1)
    with pytest.raises(model_bench.BenchError, match="state was lost"):
        model_bench.cell_terms(text, (0, 85), (1.08, 1.32))


# leave-one-out fit and the held-out points
def block_rows(terms, temperatures=(0, 27, 40, 55, 70, 85), supplies=(0.9, 1.08, 1.15, 1.2, 1.32)):
    """Rows of a block's runs on the fit grid and off it, each term from its known form."""
    celsius, supply = np.meshgrid(temperatures, supplies, indexing="ij")
    rows = {"supply": supply.ravel().astype(float), "celsius": celsius.ravel().astype(float)}
    for name, term in terms.items():
        rows[name] = term.current(rows["supply"], rows["celsius"])
    return rows


def test_fit_mask_leaves_out_the_corner_and_the_checks():
    rows = block_rows({})
    mask = model_bench.fit_mask(rows, (1.32, 85))
    fitted = set(zip(rows["supply"][mask], rows["celsius"][mask]))
    print(f"{len(fitted)} fit points")
    assert len(fitted) == 15
    assert (1.32, 85) not in fitted
    assert not any(supply == 1.15 or celsius in (40, 70) for supply, celsius in fitted)


def test_fit_ignores_the_compared_point():
    # a corner point ten times off its form moves nothing in the fit
    truth = model.Subthreshold([math.log(2e-12), 0.012, 0.45], 0.0)
    rows = block_rows({"stack": truth})
    corner = (1.08, 0)
    rows["stack"][(rows["supply"] == 1.08) & (rows["celsius"] == 0)] *= 10
    block = model_bench.fit_block("cell", rows, {"stack": model.Subthreshold}, corner)
    assert block.terms["stack"].coefficients == pytest.approx(truth.coefficients, rel=1e-6, abs=1e-9)
    worst = model_bench.term_errors(block, rows, corner)["stack"]
    print(f"worst held-out error {worst}")
    assert worst[0] == pytest.approx(90)
    assert worst[1:] == (1.08, 0)


def known_blocks():
    cell = {"stack": model.Subthreshold([math.log(2e-12), 0.004, 0.4], 0.0),
            "pull_up": model.Subthreshold([math.log(1e-13), 0.014, 0.5], 0.0),
            "access": model.Subthreshold([math.log(1e-14), 0.014, 0.5], 0.0),
            "gate": model.GateTunnelling([math.log(5e-12), 3.5, 2.5, 0.007], 0.0),
            "junction": model.Junction([math.log(6e-14), 0.9, 0.02, 0.8], 0.0)}
    header = {"subthreshold": model.Subthreshold([math.log(1e-10), 0.014, 0.5], 0.0),
              "junction": model.Junction([math.log(1e-11), 0.9, 0.02, 0.8], 0.0)}
    cells = {1: block_rows(cell), 0: block_rows(cell)}
    periphery = {"column": block_rows({"vddp_load": model.Conductance([math.log(1e-9), 0.3], 0.0)}),
                 "control": block_rows({"vddp_load": model.Conductance([math.log(4e-9), 0.3], 0.0)}),
                 "pd": block_rows({"gate": model.GateTunnelling([math.log(3e-11), 3.5, 2.5, 0.007], 0.0)})}
    return cells, block_rows(header), periphery


def test_prediction_of_exact_forms(capsys):
    cells, header, periphery = known_blocks()
    corner = (1.32, 85)
    macro = model_bench.fit_macro(cells, header, periphery, corner)
    worst = model_bench.report_prediction(macro, cells, header, periphery, corner)
    output = capsys.readouterr().out
    print(output)
    assert worst < 1e-6
    points = [line for line in output.splitlines() if " nA, error " in line]
    # the corner first, then the 14 points with 40 or 70 C or 1.15 V
    assert len(points) == 15
    assert "1.32 V, 85 C (corner point, left out of the fit)" in points[0]
    assert all("off the grid" in line for line in points[1:])


def test_prediction_error_at_an_off_grid_point():
    cells, header, periphery = known_blocks()
    corner = (1.2, 27)
    expected = model_bench.block_standby(cells, header, periphery, (1.15, 40))
    # the header's run at 1.15 V, 40 C draws 20% of the macro more than its form
    point = (header["supply"] == 1.15) & (header["celsius"] == 40)
    header["subthreshold"][point] += 0.2 * expected
    macro = model_bench.fit_macro(cells, header, periphery, corner)
    worst = model_bench.report_prediction(macro, cells, header, periphery, corner)
    assert worst == pytest.approx(100 * 0.2 / 1.2, rel=1e-4)


def test_block_standby_without_a_run_fails():
    cells, header, periphery = known_blocks()
    with pytest.raises(model_bench.BenchError, match="no block run"):
        model_bench.block_standby(cells, header, periphery, (1.0, 27))


# bench readers on the standby deck
STANDBY_LOG = """standby: VDDP settles at 0.893601 mV
i_standby_nA = 63.8724
i_vdd_nA = 63.0416
i_pins_nA = 0.830724
settle_drift_pct = 1.56562E-05
"""


def test_standby_figures():
    figures = model_bench.standby_figures(STANDBY_LOG)
    assert figures["i_standby_nA"] == pytest.approx(63.8724)
    assert figures["vddp_mV"] == pytest.approx(0.893601)


def test_standby_figures_take_current_out_of_pins():
    # slow, 85 C: the pins carried -0.00136 nA net, out of the macro
    figures = model_bench.standby_figures(STANDBY_LOG.replace("i_pins_nA = 0.830724", "i_pins_nA = -0.00136315"))
    assert figures["i_pins_nA"] == pytest.approx(-0.00136315)


@pytest.mark.parametrize("log", [
    STANDBY_LOG.replace("i_standby_nA = 63.8724\n", ""),
    STANDBY_LOG.replace("63.8724", "nan"),
    STANDBY_LOG.replace("63.8724", "6x.8724"),
    STANDBY_LOG.replace("i_vdd_nA = 63.0416", "i_vdd_nA = -63.0416"),
    STANDBY_LOG.replace("standby: VDDP settles at 0.893601 mV\n", ""),
    STANDBY_LOG + "i_standby_nA = 1.0\n",
    "",
])
def test_standby_figures_garbled_fails(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.standby_figures(log)


def test_standby_deck_takes_cells_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt horam_column a b\n.ends\n.subckt sg13g2_buf_4 X A VDD VSS\n.ends\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "standby.sp").write_text(
        "Title line\n.include $ROOT/cells/horam.spice\n.include $ROOT/cells/horam_column.spice\n"
        ".include sg13g2_stdcell.spice\nxb out in vdd vss sg13g2_buf_4\n.end\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                   "SIGNOFF_NETLIST": str(netlist)}
    lines = pathlib.Path(model_bench.write_standby_deck(environment, str(tmp_path))).read_text().splitlines()
    assert lines[0] == "Title line"
    assert lines[1:3] == [".include header.spice", f".include {netlist}"]
    assert f".include {tmp_path}/cells/horam.spice" in lines
    assert not any("horam_column.spice" in line or "stdcell" in line for line in lines)


def test_standby_deck_without_kit_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt horam_column a b\n.ends\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "standby.sp").write_text("Title\nxb out in vdd vss sg13g2_buf_4\n.end\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(netlist)}
    with pytest.raises(model_bench.BenchError, match="sg13g2_buf_4"):
        model_bench.write_standby_deck(environment, str(tmp_path))


def test_bench_without_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT) + os.pathsep + environment.get("PYTHONPATH", "")
    run = subprocess.run([sys.executable, "-m", "horam.model_bench"], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=60)
    print(run.stdout + run.stderr)
    assert run.returncode != 0
    assert "SIGNOFF_DIR is not set" in run.stderr
    assert "standby_error_pct" not in run.stdout


# sweep collector
def fake_run(sweep, bench, folder, supply, temp, log):
    run = sweep / "spec" / bench / folder
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run\n.temp {temp}\n.param vdd={supply}\n")
    (run / "run.log").write_text(log)


def test_sweep_collects_values_and_failures(tmp_path):
    fake_run(tmp_path, "rsnm", "slow_vdd_0.8_sample_1", 0.8, 0, "rsnm_mV = 201.5\n")
    fake_run(tmp_path, "rsnm", "slow_vdd_0.8_sample_2", 0.8, 0, "Error: no convergence\nerror: sweep failed\n")
    fake_run(tmp_path, "rsnm", "slow_vdd_0.8_sample_3", 0.8, 0, "rsnm_mV = 2x1.5\n")
    values, failures = model_sweeps.collect(str(tmp_path), "rsnm", "rsnm_mV")
    assert values == {("slow", 0.8, 0.0): [201.5]}
    assert len(failures[("slow", 0.8, 0.0)]) == 2
    assert "error: sweep failed" in failures[("slow", 0.8, 0.0)][0]


def test_sweep_without_runs_fails(tmp_path):
    with pytest.raises(model_sweeps.SweepError, match="no runs"):
        model_sweeps.collect(str(tmp_path), "rsnm", "rsnm_mV")


def test_sweep_unknown_folder_fails(tmp_path):
    fake_run(tmp_path, "rsnm", "nokit_vdd_0.8", 0.8, 0, "rsnm_mV = 201.5\n")
    with pytest.raises(model_sweeps.SweepError, match="known corner"):
        model_sweeps.collect(str(tmp_path), "rsnm", "rsnm_mV")


def test_sweep_run_without_conditions_fails(tmp_path):
    fake_run(tmp_path, "rsnm", "slow_vdd_0.8", 0.8, 0, "rsnm_mV = 201.5\n")
    (tmp_path / "spec" / "rsnm" / "slow_vdd_0.8" / "run.sp").write_text("* run\n")
    with pytest.raises(model_sweeps.SweepError, match="temp"):
        model_sweeps.collect(str(tmp_path), "rsnm", "rsnm_mV")


def test_schematic_copy_renames_only_the_cell(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "horam_header.spice").write_text("* header\n.subckt horam_header VDD VDDP PD VSS\nxsw VDDP PD VDD VDD sg13_hv_pmos w=1u l=0.45u\n.ends\n")
    path = model_bench.schematic_copy(str(tmp_path), "horam_header", str(tmp_path))
    text = open(path).read()
    assert ".subckt horam_header_schematic VDD VDDP PD VSS" in text
    assert "xsw VDDP PD VDD VDD sg13_hv_pmos" in text


def test_schematic_copy_needs_the_subcircuit(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "horam_header.spice").write_text("* empty\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.schematic_copy(str(tmp_path), "horam_header", str(tmp_path))
