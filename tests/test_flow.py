# =============================================================================
# test_flow.py : report parsing of the logic's OpenROAD flow
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from argent_dq import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases/flow"


def corners(slow_setup, slow_hold, fast_setup, fast_hold):
    return {"slow": {"setup_ps": slow_setup, "hold_ps": slow_hold},
            "fast": {"setup_ps": fast_setup, "hold_ps": fast_hold}}


# -----------------------------------------------------------------------------
# Slack reports
# -----------------------------------------------------------------------------

def test_slack_known_answer():
    slow = flow.read_slack(CASES / "slow_slack.txt", "slow")
    fast = flow.read_slack(CASES / "fast_slack.txt", "fast")
    assert slow == {"setup_ps": 23.45, "hold_ps": 41.2, "clocks": 4, "instances": 20312}
    assert fast["setup_ps"] == 140.1
    assert fast["hold_ps"] == 8.75


def test_worst_of_both_files():
    by_corner = {"slow": flow.read_slack(CASES / "slow_slack.txt", "slow"),
                 "fast": flow.read_slack(CASES / "fast_slack.txt", "fast")}
    worst = flow.worst_slack(by_corner)
    assert worst["setup_ps"] == (23.45, "slow")
    assert worst["hold_ps"] == (8.75, "fast")


def test_worst_slow_then_fast():
    worst = flow.worst_slack(corners(10.0, 3.0, 25.0, 7.0))
    assert worst == {"setup_ps": (10.0, "slow"), "hold_ps": (3.0, "slow")}

    worst = flow.worst_slack(corners(25.0, 7.0, 10.0, 3.0))
    assert worst == {"setup_ps": (10.0, "fast"), "hold_ps": (3.0, "fast")}


def test_negative_slack_stays_negative():
    slow = flow.read_slack(CASES / "negative_slack.txt", "slow")
    assert slow["setup_ps"] == -31.2
    assert slow["hold_ps"] == -2.05

    worst = flow.worst_slack({"slow": slow, "fast": {"setup_ps": 12.0, "hold_ps": 5.0}})
    assert worst["setup_ps"] == (-31.2, "slow")
    assert worst["hold_ps"] == (-2.05, "slow")


@pytest.mark.parametrize("name", ["garbled_slack.txt", "truncated_slack.txt", "missing.txt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_slack(CASES / name, "slow")


def test_unconstrained_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slack(CASES / "unconstrained_slack.txt", "fast")


def test_wrong_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slack(CASES / "fast_slack.txt", "slow")


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({"slow": {"setup_ps": 1.0, "hold_ps": 1.0}})


# -----------------------------------------------------------------------------
# Routing log
# -----------------------------------------------------------------------------

def test_route_violations_last_pass():
    assert flow.read_route_violations(CASES / "route_clean.txt") == 0
    assert flow.read_route_violations(CASES / "route_dirty.txt") == 7


@pytest.mark.parametrize("name", ["route_garbled.txt", "missing.txt"])
def test_bad_route_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(CASES / name)


# -----------------------------------------------------------------------------
# Step logs
# -----------------------------------------------------------------------------

def test_step_cpu_known_answer():
    text = ("Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 7000.25 sys 12.75 (188%). "
            "Peak memory: 1234567KB.\n")
    cpu, wall = flow.parse_step_cpu(text)
    assert cpu == pytest.approx(7013.0)
    assert wall == pytest.approx(3723.5)


def test_step_cpu_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_step_cpu("Elapsed time: CPU time: user sys\n")


# -----------------------------------------------------------------------------
# One run for each set of inputs
# -----------------------------------------------------------------------------

def project_copy(root):
    """A project tree with the flow's inputs and a finished run's reports."""
    for name in ("logic/rtl/top.sv", "logic/flow/config.mk", "argent_dq/flow.py"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"{name}\n")
    return root


def finished_run(work):
    """Reports of a clean run, copied from the cases."""
    logs = flow.folders(work)["logs"]
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text((CASES / "route_clean.txt").read_text())
    for corner in flow.CORNERS:
        (work / f"slack_{corner}.log").write_text((CASES / f"{corner}_slack.txt").read_text())
    return {"cpu_minutes": 96.5, "wall_minutes": 31.0}


def test_digest_follows_each_input(tmp_path):
    root = project_copy(tmp_path / "project")
    first = flow.inputs_digest(root, "/opt/orfs/flow")
    (root / "logic/rtl/top.sv").write_text("changed\n")
    second = flow.inputs_digest(root, "/opt/orfs/flow")
    (root / "logic/flow/config.mk").write_text("changed\n")
    third = flow.inputs_digest(root, "/opt/orfs/flow")
    assert len({first, second, third, flow.inputs_digest(root, "/elsewhere")}) == 4


def test_digest_without_inputs_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.inputs_digest(tmp_path, "/opt/orfs/flow")


def test_second_call_reads_the_first_run(tmp_path):
    root = project_copy(tmp_path / "project")
    work = tmp_path / "build/flow"
    calls = []

    def runner(folder):
        calls.append(folder)
        figures = finished_run(folder)
        result = flow.collect(folder)
        result.update(figures)
        return result

    first = flow.run_once(work, root, runner)
    second = flow.run_once(work, root, runner)
    assert len(calls) == 1
    assert (first["reused"], second["reused"]) == (False, True)
    assert second["worst"] == first["worst"]
    assert second["cpu_minutes"] == 96.5 and second["wall_minutes"] == 31.0


@pytest.mark.parametrize("stamp", ["changed", "garbled", "missing"])
def test_stale_or_bad_stamp_runs_again(tmp_path, stamp):
    root = project_copy(tmp_path / "project")
    work = tmp_path / "build/flow"
    calls = []

    def runner(folder):
        calls.append(folder)
        result = flow.collect(folder) if (folder / "slack_slow.log").exists() else None
        if result is None:
            finished_run(folder)
            result = flow.collect(folder)
        result.update(cpu_minutes=1.0, wall_minutes=1.0)
        return result

    flow.run_once(work, root, runner)
    if stamp == "changed":
        (root / "logic/rtl/top.sv").write_text("changed\n")
    elif stamp == "garbled":
        (work / flow.STAMP).write_text("{not json")
    else:
        (work / flow.STAMP).unlink()
    result = flow.run_once(work, root, runner)
    assert len(calls) == 2 and not result["reused"]


def test_failed_run_leaves_no_stamp(tmp_path):
    root = project_copy(tmp_path / "project")
    work = tmp_path / "build/flow"

    def runner(folder):
        folder.mkdir(parents=True, exist_ok=True)
        raise flow.FlowError("route failed")

    with pytest.raises(flow.FlowError):
        flow.run_once(work, root, runner)
    assert not (work / flow.STAMP).exists()
