# Side-by-side view figures tests

import subprocess
import sys
from pathlib import Path

TOOLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(TOOLS))

import views  # noqa: E402

COSIM = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
held                =  6.461582e-06 at=  3.594176e-05
outage: pass after 1 us
held                =  1.273220e-05 at=  7.291092e-05
unknown             =  0.000000e+00 at=  9.800000e-05
por_ok_min_8us = -1.71336E-06
errors = 0
"""

ROUTED = """\
held                =  2.5e-06 at=  3.594176e-05
held                =  3.5e-06 at=  7.291092e-05
por_ok_min_8us = 2.5E-03
errors = 1
"""


def run_views(folder, *pairs):
    return subprocess.run([sys.executable, str(TOOLS / "views.py"), str(folder), *pairs],
                          capture_output=True, text=True)


def write(folder, bench, text):
    log = folder / "spec" / bench / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return log


def test_figures_in_order(tmp_path):
    print("views: figures of a run log")
    found = views.figures(write(tmp_path, "outage", COSIM))
    assert found == {"held": [6.461582e-06, 1.273220e-05], "unknown": [0.0], "por_ok_min_8us": [-1.71336e-06],
                     "errors": [0.0]}


def test_side_by_side(tmp_path):
    print("views: both views side by side")
    write(tmp_path, "outage", COSIM)
    write(tmp_path, "outage_routed", ROUTED)
    done = run_views(tmp_path, "outage:outage_routed")
    assert done.returncode == 0, done.stderr
    rows = {line.split()[0]: line for line in done.stdout.splitlines() if line and not line.startswith(("views", "figure"))}
    assert rows["held"].split() == ["held", "6.462e-06", "1.273e-05", "2.5e-06", "3.5e-06"]
    assert rows["por_ok_min_8us"].split() == ["por_ok_min_8us", "-1.713e-06", "0.0025"]
    assert rows["errors"].split() == ["errors", "0", "1"]
    assert rows["unknown"].split() == ["unknown", "0", "-", "(one", "view", "only)"]


def test_unfinished_run_fails(tmp_path):
    print("views: a log without its errors figure")
    write(tmp_path, "outage", COSIM.replace("errors = 0\n", ""))
    write(tmp_path, "outage_routed", ROUTED)
    done = run_views(tmp_path, "outage:outage_routed")
    assert done.returncode != 0 and "no errors figure" in done.stderr


def test_missing_log_fails(tmp_path):
    print("views: a missing run")
    write(tmp_path, "outage", COSIM)
    done = run_views(tmp_path, "outage:outage_routed")
    assert done.returncode != 0 and "cannot read" in done.stderr


def test_garbled_pair_fails(tmp_path):
    print("views: a bench named without its pair")
    done = run_views(tmp_path, "outage")
    assert done.returncode != 0 and "not a pair" in done.stderr
