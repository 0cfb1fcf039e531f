# Operating-point tool tests

import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1]
ROOT = TOOLS.parent
CASES = ROOT / "tests" / "cases" / "oppoint"
sys.path.insert(0, str(TOOLS))

import oppoint  # noqa: E402

TWO_LEVEL = CASES / "two_level.sp"


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOLS / "oppoint.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def table(stdout):
    rows = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) >= 12 and not line.startswith("*"):
            rows[fields[1]] = dict(zip(["corner", "path", "type", "id_ua", "gm_us", "gds_us", "vgs_mv", "vth_mv",
                                        "vds_mv", "vdsat_mv", "margin_mv", "gm_id"], fields))
    return rows


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            found[name] = float(value.split()[0])
    return found


def assert_fails(result, *words):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("oppoint: error:"), result.stderr
    for word in words:
        assert word in lines[0]


# Run the two-level case once at tt


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("op_tt")
    result = run_tool("run", TWO_LEVEL, "--header", CASES / "header_tt.sp", "--workdir", workdir, "--corner", "tt")
    assert result.returncode == 0, result.stderr
    return result, workdir


def test_two_level_device_paths():
    _, devices = oppoint.load(TWO_LEVEL, [])
    assert [device.vector for device in devices] == [
        "@m.xdut.xcore.xmn.msky130_fd_pr__nfet_01v8",
        "@m.xdut.xcore.xmp.msky130_fd_pr__pfet_01v8",
        "@m.xmt.msky130_fd_pr__nfet_01v8",
    ]
    assert [device.kind for device in devices] == ["nfet", "pfet", "nfet"]


def test_list_mode_prints_paths():
    result = run_tool("list", TWO_LEVEL)
    assert result.returncode == 0
    assert result.stdout.split() == ["@m.xdut.xcore.xmn.msky130_fd_pr__nfet_01v8",
                                     "@m.xdut.xcore.xmp.msky130_fd_pr__pfet_01v8",
                                     "@m.xmt.msky130_fd_pr__nfet_01v8"]


def test_tt_run_deck_is_op_only(tt_run):
    _, workdir = tt_run
    deck = (workdir / "run.sp").read_text().lower()
    assert "set num_threads=1" in deck
    assert ".tran" not in deck and "\nquit" not in deck
    assert deck.count(".save @m.") == 3 * len(oppoint.PARAMETERS)


def test_tt_saturated_margins_match_hand_estimate(tt_run):
    rows = table(tt_run[0].stdout)

    # Check that every bias reached its device
    assert abs(float(rows["xdut.xcore.xmn"]["vds_mv"]) - 1200) < 10
    assert abs(float(rows["xdut.xcore.xmp"]["vds_mv"]) - 1200) < 10
    assert abs(float(rows["xmt"]["vds_mv"]) - 50) < 10

    # Check each margin against vds less vdsat, near 1.2 V less Vov
    for path in ("xdut.xcore.xmn", "xdut.xcore.xmp"):
        row = rows[path]
        margin = float(row["margin_mv"])
        assert abs(margin - (abs(float(row["vds_mv"])) - abs(float(row["vdsat_mv"])))) < 0.2
        assert 800 < margin < 1150, row
        assert 3 < float(row["gm_id"]) < 25, row
        assert row["corner"] == "tt"
    assert rows["xdut.xcore.xmp"]["type"] == "pfet"


def test_tt_triode_device_is_worst(tt_run):
    result, _ = tt_run
    found = figures(result.stdout)
    assert -1200 < found["op.worst_margin_mv"] < -300
    assert found["op.devices"] == 3
    assert "* op.worst_device = xmt (tt)" in result.stdout.splitlines()


def test_must_list_leaves_triode_device_out(tt_run):
    _, workdir = tt_run
    result = run_tool("parse", TWO_LEVEL, workdir / "op.log", "--must-list", CASES / "must_core.txt",
                      "--corner", "tt")
    assert result.returncode == 0, result.stderr
    found, rows = figures(result.stdout), table(result.stdout)
    stage = sorted(("xdut.xcore.xmn", "xdut.xcore.xmp"), key=lambda path: float(rows[path]["margin_mv"]))
    assert found["op.worst_margin_mv"] == float(rows[stage[0]]["margin_mv"]) > 800
    assert found["op.devices"] == 2
    assert f"* op.worst_device = {stage[0]} (tt)" in result.stdout.splitlines()


# Judge saved output with round values


def test_parse_margins_use_magnitudes():
    result = run_tool("parse", TWO_LEVEL, CASES / "saved_complete.out", "--corner", "ss_cold")
    assert result.returncode == 0, result.stderr
    rows = table(result.stdout)
    assert rows["xdut.xcore.xmn"]["margin_mv"] == "250.0"
    assert rows["xdut.xcore.xmp"]["margin_mv"] == "650.0"
    assert rows["xmt"]["margin_mv"] == "-550.0"
    assert rows["xmt"]["gm_id"] == "0.75"
    assert figures(result.stdout)["op.worst_margin_mv"] == -550.0
    assert all("ss_cold" in line for line in result.stdout.splitlines())


def test_must_option_picks_worst_among_named():
    result = run_tool("parse", TWO_LEVEL, CASES / "saved_complete.out", "--must", "xdut.xcore.xmp",
                      "--must", "XMT", "--prefix", "")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["worst_margin_mv"] == -550.0


def test_worst_pick_ignores_order():
    def device(path, vds):
        return oppoint.Device(path, "nfet_01v8", {"vds": vds, "vdsat": 0.2})

    first, second = device("xa.xm1", 0.5), device("xb.xm2", 0.45)
    assert oppoint.worst_device([first, second]).path == "xb.xm2"
    assert oppoint.worst_device([second, first]).path == "xb.xm2"


# Refuse broken input


@pytest.mark.parametrize("case, words", [
    ("garbled_instance.sp", ["too few tokens", "garbled_instance.sp:2"]),
    ("garbled_nodes.sp", ["2 nodes", "3 ports"]),
    ("garbled_unterminated.sp", ["no .ends"]),
    ("undefined.sp", ["undefined subcircuit comparator"]),
    ("missing_include.sp", ["include not found", "absent_cells.sp"]),
    ("recursive.sp", ["recursive include"]),
    ("absent_deck.sp", ["deck not found"]),
])
def test_broken_netlist_fails(case, words):
    assert_fails(run_tool("list", CASES / case), *words)


def test_unmatched_must_pattern_fails():
    result = run_tool("parse", TWO_LEVEL, CASES / "saved_complete.out", "--must-list", CASES / "must_missing.txt")
    assert_fails(result, "xdut.xbias.*", "matches no device")


def test_parse_missing_value_fails():
    result = run_tool("parse", TWO_LEVEL, CASES / "saved_missing.out")
    assert_fails(result, "no value", "xmp.msky130_fd_pr__pfet_01v8[vth]")


def test_parse_garbled_value_fails():
    result = run_tool("parse", TWO_LEVEL, CASES / "saved_garbled.out")
    assert_fails(result, "does not parse", "xmt.msky130_fd_pr__nfet_01v8[vds]")


def test_missing_ngspice_fails(tmp_path):
    result = run_tool("run", TWO_LEVEL, "--workdir", tmp_path, "--ngspice", tmp_path / "no-ngspice")
    assert_fails(result, "ngspice not found")


def test_failing_ngspice_fails(tmp_path):
    result = run_tool("run", TWO_LEVEL, "--workdir", tmp_path, "--ngspice", "false")
    assert_fails(result, "ngspice exited with 1")


def test_workdir_in_source_folder_refused():
    result = run_tool("run", TWO_LEVEL, "--workdir", CASES)
    assert_fails(result, "holds source files")


# Pick devices by their terminal nets, as in an extracted netlist


def test_device_nets_follow_ports_to_the_top():
    _, devices = oppoint.load(TWO_LEVEL, [])
    stage_nfet = devices[0]
    assert stage_nfet.nets == {"d": "nd", "g": "gn", "s": "0", "b": "0"}


def test_terminal_entry_picks_by_nets_either_way_round():
    result = run_tool("parse", TWO_LEVEL, CASES / "saved_complete.out", "--must-list", CASES / "must_terminals.txt",
                      "--corner", "ss_cold")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["op.devices"] == 2
    assert found["op.worst_margin_mv"] == 250.0
    assert "* op.worst_device = xdut.xcore.xmn (ss_cold)" in result.stdout.splitlines()


def test_terminal_entry_with_wrong_gate_matches_nothing():
    result = run_tool("parse", TWO_LEVEL, CASES / "saved_complete.out", "--must", "nfet_01v8 g=gp d=nd")
    assert_fails(result, "nfet_01v8 g=gp d=nd", "matches no device")


@pytest.mark.parametrize("entry", ["nfet_01v8 q=gn", "g=gn d=nd", "nfet_01v8 g=gn g=gp"])
def test_garbled_terminal_entry_fails(entry):
    result = run_tool("parse", TWO_LEVEL, CASES / "saved_complete.out", "--must", entry)
    assert_fails(result, "must-saturate entry")


def test_group_lines_give_each_entry_its_worst():
    result = run_tool("parse", TWO_LEVEL, CASES / "saved_complete.out", "--must-list", CASES / "must_terminals.txt",
                      "--corner", "ss_cold")
    groups = [line.split() for line in result.stdout.splitlines() if " op.group " in line]
    assert [(fields[3], fields[4], fields[5]) for fields in groups] == [
        ("1", "250.0", "xdut.xcore.xmn"), ("2", "650.0", "xdut.xcore.xmp")]
