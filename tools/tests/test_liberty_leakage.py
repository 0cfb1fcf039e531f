"""Liberty leakage tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import liberty_leakage  # noqa: E402

CASES = Path(__file__).resolve().parents[2] / "tests/cases/liberty"


def figures(liberty, netlist="three_cells.spice"):
    counts = liberty_leakage.count_cells((CASES / netlist).read_text())
    voltage, leakage = liberty_leakage.read_liberty((CASES / liberty).read_text())
    return liberty_leakage.leakage_na(counts, voltage, leakage)


# Known answers
def test_sum_of_three_cells():
    # Two inverters at 1 nW and a flop at 4 nW, at 2 V: 3 nA
    assert figures("two_cells.lib") == pytest.approx(3.0, rel=1e-9)


def test_power_unit_is_read():
    assert figures("two_cells_pw.lib") == pytest.approx(3.0e-3, rel=1e-9)


def test_cell_total_not_state_table():
    _, leakage = liberty_leakage.read_liberty((CASES / "two_cells.lib").read_text())
    assert leakage["sky130_fd_sc_hd__inv_1"] == pytest.approx(1.0e-9)


def test_continued_instance_line_is_counted():
    counts = liberty_leakage.count_cells((CASES / "three_cells.spice").read_text())
    assert counts == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__dfrtp_1": 1}


# Nearest corner, candidates in both orders
@pytest.mark.parametrize("names", [
    ["sky130_fd_sc_hd__ss_n40C_1v76.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"],
    ["sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ss_n40C_1v76.lib"],
])
def test_nearest_temperature_first(names):
    assert liberty_leakage.nearest_liberty(names, "ss", 0, 1.71) == "sky130_fd_sc_hd__ss_n40C_1v76.lib"


@pytest.mark.parametrize("names", [
    ["sky130_fd_sc_hd__ff_100C_1v65.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib"],
    ["sky130_fd_sc_hd__ff_100C_1v95.lib", "sky130_fd_sc_hd__ff_100C_1v65.lib"],
])
def test_nearest_voltage_next(names):
    assert liberty_leakage.nearest_liberty(names, "ff", 85, 1.98) == "sky130_fd_sc_hd__ff_100C_1v95.lib"


def test_other_process_and_noise_files_are_skipped():
    names = ["sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"]
    with pytest.raises(liberty_leakage.LeakageError, match="process ff"):
        liberty_leakage.nearest_liberty(names, "ff", -40, 1.95)


# Missing and garbled inputs
def test_cell_missing_from_liberty_fails():
    text = (CASES / "two_cells.lib").read_text().replace("dfrtp_1", "dfrtp_2")
    voltage, leakage = liberty_leakage.read_liberty(text)
    counts = liberty_leakage.count_cells((CASES / "three_cells.spice").read_text())
    with pytest.raises(liberty_leakage.LeakageError, match="dfrtp_1"):
        liberty_leakage.leakage_na(counts, voltage, leakage)


def test_unknown_unit_fails():
    text = (CASES / "two_cells.lib").read_text().replace('"1nW"', '"1fortnight"')
    with pytest.raises(liberty_leakage.LeakageError, match="leakage_power_unit"):
        liberty_leakage.read_liberty(text)


def test_missing_voltage_fails():
    text = (CASES / "two_cells.lib").read_text().replace("nom_voltage", "voltage_map")
    with pytest.raises(liberty_leakage.LeakageError, match="nom_voltage"):
        liberty_leakage.read_liberty(text)


def test_netlist_without_cells_fails():
    with pytest.raises(liberty_leakage.LeakageError, match="no kit cells"):
        liberty_leakage.count_cells("* empty\n.subckt top a\nr1 a 0 1k\n.ends\n")


def test_instance_without_cell_name_fails():
    with pytest.raises(liberty_leakage.LeakageError, match="cannot tell"):
        liberty_leakage.count_cells("x1 a b c my_own_block\n")
