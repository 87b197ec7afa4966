# =============================================================================
# test_wire2x.py : wire-load study table, inputs and runs
# =============================================================================

import sys
from pathlib import Path

import pytest

from argent_dq import spice, wire2x

CASES = Path(__file__).resolve().parent / "cases/wire2x"
BENCHES = ["comparator", "model", "channel", "strobe_gate"]
CORNERS = ["tt", "ss_cold"]


@pytest.fixture(scope="module")
def setup():
    return wire2x.load(spice.ROOT / wire2x.CONFIG)


def case_jobs(setup, folder):
    jobs = wire2x.plan(setup, BENCHES, CORNERS, folder, baseline=None)
    # The model case holds tt only.
    return [job for job in jobs if not (job.bench == "model" and job.corner != "tt")]


def study(setup, folder, single=CASES / "values_1x.csv", double=CASES / "values_2x.csv"):
    jobs = case_jobs(setup, folder)
    lines, problems = wire2x.compare(setup, jobs, wire2x.read_values(single, setup, 1.0),
                                     wire2x.read_values(double, setup, 2.0))
    return jobs, {(line.row.name, line.corner): line for line in lines}, problems


def edited(folder, source, old, new):
    path = Path(folder) / source.name
    text = source.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def test_load_reads_the_locked_and_project_rows(setup):
    assert set(setup.corners) == {"tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"}
    assert all(value == pytest.approx(0.15e-15) for value in setup.corners.values())
    assert setup.benches["channel"] and setup.benches["logic"]
    assert not setup.benches["comparator"]
    rows = {row.name: row for row in setup.rows}
    assert rows["comparator_rise"].high == 35 and rows["comparator_rise"].low is None
    assert rows["model_read_eye_width"].low == 0.55
    assert rows["strobe_gate_spurious"].corners == ["ss_cold"]
    assert rows["model_read_eye_wire2x"].stretch


def test_spice_numbers():
    assert wire2x.number("3e-16") == pytest.approx(3e-16)
    assert wire2x.number("0.3f") == pytest.approx(3e-16)
    with pytest.raises(wire2x.StudyError):
        wire2x.number("thick")


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def test_a_row_that_fails_at_2x_is_reported(setup, tmp_path):
    jobs, lines, problems = study(setup, tmp_path)
    assert problems == []

    rise = lines[("comparator_rise", "tt")]
    assert (rise.verdict(rise.single), rise.verdict(rise.double)) == ("meets", "MISSES")
    assert rise.change == pytest.approx(36.2 - 20.87)
    assert rise.newly_missed
    assert lines[("comparator_rise", "ss_cold")].verdict(19.9) == "meets"

    # A min limit, and the reverse order: missed at 1x, met at 2x
    width = lines[("model_read_eye_width", "tt")]
    assert width.change == pytest.approx(0.5 - 0.734375) and width.change < 0
    assert width.newly_missed
    height = lines[("model_read_eye_height", "tt")]
    assert (height.verdict(height.single), height.verdict(height.double)) == ("MISSES", "meets")
    assert not height.newly_missed

    assert lines[("strobe_gate_spurious", "ss_cold")].newly_missed
    assert ("strobe_gate_spurious", "tt") not in lines
    assert lines[("channel_loss", "tt")].change == 0

    text = wire2x.render(setup, BENCHES, jobs, list(lines.values()), problems, "command",
                         None, [])
    assert "| comparator_rise | tt | 20.87 | 36.2 | 15.33 | +73.45 | ps | <= 35 | meets | MISSES |" \
        in text
    newly = [key for key, line in lines.items() if line.newly_missed]
    assert sorted(newly) == [("comparator_rise", "tt"), ("model_read_eye_width", "tt"),
                             ("strobe_gate_spurious", "ss_cold")]
    assert "3 of those meet it at 1x" in text
    assert "incomplete" not in text and "partial" not in text


def test_stretch_rows_are_printed_but_gate_nothing(setup, tmp_path):
    _, lines, problems = study(setup, tmp_path)
    margin = lines[("model_read_margin", "tt")]
    assert margin.verdict(margin.double) == "MISSES"
    unprinted = lines[("model_read_eye_wire2x", "tt")]
    assert unprinted.verdict(unprinted.double) == "not printed"
    assert problems == []


def test_a_missing_corner_fails(setup, tmp_path):
    double = edited(tmp_path, CASES / "values_2x.csv",
                    "comparator_rise,ss_cold cwire=3e-16,19.9,ps,schematic\n", "")
    _, lines, problems = study(setup, tmp_path, double=double)
    assert problems == ["comparator_rise at ss_cold: no figure at 2x"]
    line = lines[("comparator_rise", "ss_cold")]
    assert line.verdict(line.double) == "missing"

    single = edited(tmp_path, CASES / "values_1x.csv",
                    "strobe_gate_div2,ss_cold,0.0,edges,schematic\n", "")
    _, _, problems = study(setup, tmp_path, single=single)
    assert problems == ["strobe_gate_div2 at ss_cold: no figure at 1x"]


def test_a_failed_run_fails_the_study(setup, tmp_path):
    jobs = case_jobs(setup, tmp_path)
    failed = next(job for job in jobs if job.bench == "comparator" and job.factor == 2)
    failed.error = "signoff sim exit 1"
    double = wire2x.read_values(CASES / "values_2x.csv", setup, 2.0)
    double = {key: value for key, value in double.items()
              if not (key[0].startswith("comparator") and key[1] == failed.corner)}
    _, problems = wire2x.compare(setup, jobs, wire2x.read_values(CASES / "values_1x.csv", setup,
                                                                  1.0), double)
    assert problems == [f"comparator {failed.corner} 2x: signoff sim exit 1"]


# -----------------------------------------------------------------------------
# Garbled and missing input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("source, old, new", [
    ("values_2x.csv", "row,where,value", "row,place,value"),
    ("values_2x.csv", "36.2,ps", "36.2.1,ps"),
    ("values_2x.csv", "36.2,ps,schematic", "36.2,ps"),
    ("values_2x.csv", "comparator_rise,tt", "comparator_fall,tt"),
    ("values_2x.csv", "36.2,ps", "36.2,ns"),
    ("values_2x.csv", "tt cwire=3e-16,36.2", "nokit cwire=3e-16,36.2"),
    ("values_2x.csv", "tt cwire=3e-16,36.2", "tt,36.2"),
    ("values_2x.csv", "tt cwire=3e-16,36.2", "tt cwire=2.25e-16,36.2"),
    ("values_2x.csv", "tt cwire=3e-16,36.2", "tt cwire=3e-16 vdd=0.7,36.2"),
    ("values_1x.csv", "tt,20.87", "tt cwire=3e-16,20.87"),
    ("values_1x.csv", "ss_cold,19.118,ps,schematic\n",
     "ss_cold,19.118,ps,schematic\ncomparator_rise,ss_cold,19.2,ps,schematic\n"),
])
def test_garbled_values_are_refused(setup, tmp_path, source, old, new):
    path = edited(tmp_path, CASES / source, old, new)
    with pytest.raises(wire2x.StudyError):
        wire2x.read_values(path, setup, 2.0 if "2x" in source else 1.0)


def test_missing_or_empty_values_are_refused(setup, tmp_path):
    with pytest.raises(wire2x.StudyError):
        wire2x.read_values(tmp_path / "values.csv", setup, 1.0)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(wire2x.StudyError):
        wire2x.read_values(tmp_path / "values.csv", setup, 1.0)


def test_command_line_refuses_a_garbled_baseline(tmp_path):
    path = edited(tmp_path, CASES / "values_1x.csv", "20.87", "twenty")
    assert wire2x.main(["--baseline", str(path), "--bench", "comparator", "--out",
                        str(tmp_path / "out"), "--work", str(tmp_path / "work")]) == 1
    assert not (tmp_path / "out").exists() and not (tmp_path / "work").exists()


# -----------------------------------------------------------------------------
# Runs and decks
# -----------------------------------------------------------------------------

def test_plan_doubles_cwire_and_runs_a_cornerless_bench_once(setup, tmp_path):
    jobs = wire2x.plan(setup, BENCHES, CORNERS, tmp_path, baseline=None)
    labels = [job.label for job in jobs]
    assert labels[:4] == ["comparator tt 1x", "comparator tt 2x", "comparator ss_cold 1x",
                          "comparator ss_cold 2x"]
    assert "channel once 1x" in labels and "channel once 2x" in labels
    assert [job.corner for job in jobs if job.bench == "strobe_gate"] == ["ss_cold", "ss_cold"]

    rise = wire2x.command(jobs[1], "signoff/argent_dq.toml")
    assert rise[:6] == ["signoff", "sim", "-j", "1", "signoff/argent_dq.toml", "comparator"]
    assert "--at=cwire=3e-16" in rise and rise[rise.index("--corner") + 1] == "tt"
    assert not any(word.startswith("--at") for word in wire2x.command(jobs[0], "c.toml"))
    channel = next(job for job in jobs if job.label == "channel once 2x")
    assert "--corner" not in wire2x.command(channel, "c.toml")

    only = wire2x.plan(setup, BENCHES, CORNERS, tmp_path, baseline="values.csv")
    assert {job.factor for job in only} == {2.0}


def test_decks_at_less_than_the_asked_wire_load_are_refused(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a/run.sp").write_text(".param cwire=3e-16\n.include cells.spice\n.end\n")
    (tmp_path / "a/cells.spice").write_text("Cw_x x vss {cwire}\n")
    (tmp_path / "b.cir").write_text("* own step\n.param cwire=6e-16\nCw y 0 {2 * cwire}\n")
    (tmp_path / "c.cir").write_text("* channel\nR1 a b 40\n")
    decks = wire2x.wire_decks(tmp_path, 3e-16)
    assert (decks.loaded, decks.higher, decks.problems) == (1, 1, [])

    (tmp_path / "d.cir").write_text("* ignored the header\n.param cwire=1.5e-16\nCw z 0 {cwire}\n")
    (tmp_path / "e.cir").write_text("* no value\nCw z 0 {cwire}\n")
    problems = wire2x.wire_decks(tmp_path, 3e-16).problems
    assert len(problems) == 2 and "d.cir" in problems[0] and "e.cir" in problems[1]



def test_a_run_is_judged_by_its_figures_not_its_exit_code(setup, tmp_path, monkeypatch):
    # signoff sim exits 1 on a missed row as well as on a failed run.
    missed = ("import pathlib, sys; spec = pathlib.Path(sys.argv[1]) / 'spec'; "
              "spec.mkdir(parents=True); (spec / 'values.csv').write_text("
              "'row,where,value,unit,netlist\\ncomparator_rise,tt cwire=3e-16,47.3,ps,schematic\\n"
              "comparator_hysteresis,tt cwire=3e-16,2.4e-07,mV,schematic\\n'); "
              "print('row comparator_rise, missed on the schematic: 47.3 ps'); sys.exit(1)")
    failed = ("import pathlib, sys; spec = pathlib.Path(sys.argv[1]) / 'spec'; "
              "spec.mkdir(parents=True); (spec / 'values.csv').write_text("
              "'row,where,value,unit,netlist\\n'); "
              "print('row comparator_rise, not measured: the measure t_out found nothing'); "
              "sys.exit(1)")
    job = wire2x.Job("comparator", "tt", 2.0, tmp_path / "comparator/tt_2x", 3e-16)

    monkeypatch.setattr(wire2x, "command", lambda job, config: [
        sys.executable, "-c", missed, str(job.folder)])
    wire2x.run(job, "c.toml", setup)
    assert job.error == "" and job.values[("comparator_rise", "tt")] == 47.3

    job = wire2x.Job("comparator", "tt", 2.0, tmp_path / "comparator/tt_2x_again", 3e-16)
    monkeypatch.setattr(wire2x, "command", lambda job, config: [
        sys.executable, "-c", failed, str(job.folder)])
    wire2x.run(job, "c.toml", setup)
    assert "no figures" in job.error and "exit 1" in job.error
    assert job.unmeasured == {"comparator_rise": "the measure t_out found nothing"}


def test_an_unmeasured_figure_gives_its_reason(setup, tmp_path):
    jobs = case_jobs(setup, tmp_path)
    twice = next(job for job in jobs if job.label == "comparator ss_cold 2x")
    twice.unmeasured = {"comparator_rise": "the measure t_out found nothing"}
    double = edited(tmp_path, CASES / "values_2x.csv",
                    "comparator_rise,ss_cold cwire=3e-16,19.9,ps,schematic\n", "")
    lines, problems = wire2x.compare(setup, jobs,
                                     wire2x.read_values(CASES / "values_1x.csv", setup, 1.0),
                                     wire2x.read_values(double, setup, 2.0))
    assert problems == ["comparator_rise at ss_cold: no figure at 2x, "
                        "the measure t_out found nothing"]
    text = wire2x.render(setup, BENCHES, jobs, lines, problems, "command", None,
                         ["Corners not run: ss_hot."])
    assert "This is a partial study. Corners not run: ss_hot." in text
    assert "The study is incomplete" in text and problems[0] in text
