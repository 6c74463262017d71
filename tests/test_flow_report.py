"""The reader of the OpenROAD flow's final reports."""
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402

BROKEN = ("garbled_slack", "unconstrained", "missing_corner", "missing_metric",
          "garbled_json", "fractional_count")


def flow_tree(folder, case):
    """Lay a case's files out as ORFS leaves them under WORK_HOME."""
    reports = folder / "reports" / report.STAGE
    logs = folder / "logs" / report.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for path in (CASES / case).iterdir():
        target = reports if path.suffix == ".rpt" else logs
        shutil.copy(path, target / path.name)
    return folder


def run_reader(folder):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), str(folder)],
                          capture_output=True, text=True)


def test_slow_corner_worse_for_setup(tmp_path):
    work = flow_tree(tmp_path, "slow_worse")
    assert report.summarise(work) == (0, 4.5744, 0.0947)


def test_fast_corner_worse_for_setup(tmp_path):
    work = flow_tree(tmp_path, "fast_worse")
    assert report.summarise(work) == (0, -1.25, -0.032)


def test_every_violation_counts(tmp_path):
    work = flow_tree(tmp_path, "violations")
    assert report.summarise(work)[0] == 3 + 1 + 2 + 4 + 5 + 6


def test_prints_exactly_three_figures(tmp_path):
    done = run_reader(flow_tree(tmp_path, "slow_worse"))
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["violations = 0", "setup_slack_ns = 4.5744",
                                        "hold_slack_ns = 0.0947"]


@pytest.mark.parametrize("case", BROKEN)
def test_broken_report_fails(tmp_path, case):
    done = run_reader(flow_tree(tmp_path, case))
    assert done.returncode != 0
    assert "=" not in done.stdout


@pytest.mark.parametrize("name", ["6_corners.rpt", "5_2_route.json", "6_report.json"])
def test_missing_report_fails(tmp_path, name):
    work = flow_tree(tmp_path, "slow_worse")
    for path in work.rglob(name):
        path.unlink()
    done = run_reader(work)
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_flow_folder_fails(tmp_path):
    done = run_reader(tmp_path / "absent")
    assert done.returncode != 0
    assert done.stdout == ""
