import datetime
import multiprocessing
import os
import time

import pytest

from amquell import AmquellError, cli, jobs
from conftest import ROOT

CONFIG = str(ROOT / "amquell.toml")
SMALL = ROOT / "tests" / "cases" / "jobs_small.log"
UTC = datetime.timezone.utc

# 2026-01-01 00:00:00 UTC, the first start of the small log
BEGIN = 1767225600


def small_lines():
    return SMALL.read_text().splitlines()


def written(tmp_path, lines, name="jobs.log"):
    path = tmp_path / name
    path.write_text("".join(line + "\n" for line in lines))
    return path


@pytest.fixture
def no_make(monkeypatch):
    # the suite may itself run under make, whose MAKEFLAGS would set the jobs at once
    monkeypatch.delenv("MAKEFLAGS", raising=False)
    monkeypatch.delenv("MAKELEVEL", raising=False)


# efficiency

def test_small_log_efficiency_is_the_hand_count(tmp_path):
    text = jobs.report(SMALL)
    # states 60 + 30, sweep 200, arc 300, pins 90 (failed), cell 40, from the first start to the last end on 2 cores
    busy = 60 + 30 + 200 + 300 + 90 + 40
    wall = 400
    assert "jobs                 6\n" in text
    assert "failed jobs          1\n" in text
    assert f"sum of job times     {busy:.1f} s" in text
    assert f"wall time            {wall:.1f} s" in text
    assert "cores                2 (the most jobs open at once in the log)" in text
    assert f"parallel efficiency  {busy / (wall * 2):.3f}\n" in text
    assert "parallel efficiency  0.900\n" in text
    longest = text.split("longest jobs\n")[1].split("\nfailed jobs")[0].splitlines()
    assert [row.split(" s  ")[1] for row in longest] == [
        "arc INVx1_ASAP7_75t_R tt 0", "sweep NAND2xp33_ASAP7_75t_R tt 0", "pins NAND2xp33_ASAP7_75t_R tt",
        "states INVx1_ASAP7_75t_R tt", "cell INVx1_ASAP7_75t_R tt"]
    assert text.endswith("failed jobs\n  exit    1  pins NAND2xp33_ASAP7_75t_R tt")


def test_cores_given_just_below_the_jobs_at_once_fails():
    assert f"parallel efficiency  {720 / (400 * 3):.3f}" in jobs.report(SMALL, 3)
    assert "cores                2 (given)" in jobs.report(SMALL, 2)
    with pytest.raises(AmquellError, match="2 jobs are open at once, more than the 1 cores given"):
        jobs.report(SMALL, 1)
    with pytest.raises(AmquellError, match="--cores must be a positive number of cores, not 0"):
        jobs.report(SMALL, 0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_longest_jobs_in_either_order(tmp_path, order):
    pair = [("10", "arc A tt 0"), ("20", "arc A tt 1")]
    lines = []
    for pid, (length, words) in enumerate((pair[n] for n in order), 1):
        lines += [f"{BEGIN} start localhost {pid} {words}", f"{BEGIN + int(length)} end localhost {pid} 0 {words}"]
    text = jobs.report(written(tmp_path, lines))
    assert text.split("longest jobs\n")[1].splitlines() == ["       20.0 s  arc A tt 1", "       10.0 s  arc A tt 0"]


def test_a_job_that_never_finished_is_named(tmp_path):
    path = written(tmp_path, small_lines()[:-1])
    with pytest.raises(AmquellError, match=r"job 'cell INVx1_ASAP7_75t_R tt' \(pid 106 on localhost, line 11\) "
                                           "never finished"):
        jobs.report(path)


def test_a_job_that_ends_before_it_starts_is_named(tmp_path):
    lines = small_lines()
    lines[-1] = lines[-1].replace("1767226000.000", "1767225950.000")
    with pytest.raises(AmquellError, match=r"line 12: job 'cell INVx1_ASAP7_75t_R tt' \(pid 106 on localhost, "
                                           r"line 11\) ends at 1767225950.000, before it starts"):
        jobs.report(written(tmp_path, lines))


@pytest.mark.parametrize("line, number", [
    ("1767225600.000 start localhost 101", 3),
    ("1767225600.000 begin localhost 101 states INVx1_ASAP7_75t_R tt", 3),
    ("nan start localhost 101 states INVx1_ASAP7_75t_R tt", 3),
    ("1767225700.000 end localhost 101 ok states INVx1_ASAP7_75t_R tt", 3),
    ("", 3),
])
def test_a_garbled_line_is_named_by_number(tmp_path, line, number):
    lines = small_lines()
    lines.insert(number - 1, line)
    with pytest.raises(AmquellError, match=f"jobs.log line {number}: not a job line"):
        jobs.report(written(tmp_path, lines))


def test_an_end_without_its_start_is_named(tmp_path):
    lines = small_lines()
    del lines[0]
    with pytest.raises(AmquellError, match=r"line 4: end of 'states INVx1_ASAP7_75t_R tt' \(pid 101 on localhost\) "
                                           "without its start"):
        jobs.report(written(tmp_path, lines))
    lines = small_lines()
    lines[4] = lines[4].replace("states INVx1", "states NOR2xp33")
    with pytest.raises(AmquellError, match="line 5: end of 'states NOR2xp33_ASAP7_75t_R tt'"):
        jobs.report(written(tmp_path, lines))


def test_an_empty_missing_or_instant_log_fails(tmp_path):
    with pytest.raises(AmquellError, match="holds no job"):
        jobs.report(written(tmp_path, []))
    with pytest.raises(AmquellError, match="gone.log is missing"):
        jobs.report(tmp_path / "gone.log")
    instant = [f"{BEGIN} start localhost 1 pins A tt", f"{BEGIN} end localhost 1 0 pins A tt"]
    with pytest.raises(AmquellError, match="take no wall time"):
        jobs.report(written(tmp_path, instant))


def test_jobs_command_prints_the_report(capsys):
    assert cli.main(["--config", CONFIG, "jobs", str(SMALL), "--cores", "2"]) == 0
    assert "parallel efficiency  0.900" in capsys.readouterr().out
    assert cli.main(["--config", CONFIG, "jobs", str(SMALL), "--cores", "1"]) == 1
    assert "more than the 1 cores given" in capsys.readouterr().err


# progress

def test_progress_at_the_end_of_the_small_log():
    # five jobs done and one failed of 20 planned, a mean of 720 / 6 s over 2 jobs at once, 7 min after the start
    now = BEGIN + 7 * 60
    mean = (60 + 30 + 200 + 300 + 90 + 40) / 6
    finish = now + mean * (20 - 5 - 1) / 2
    assert datetime.datetime.fromtimestamp(finish, UTC).strftime("%H:%M") == "00:21"
    assert jobs.progress(small_lines(), 20, now, zone=UTC) == (
        "amquell: 5 of 20 jobs done, 1 failed, projected finish 00:21 (14 min from now, 2 at once in the log)")


def test_progress_midway_with_a_partial_plan_and_makeflags():
    # after line 6 the states jobs are done (30 s and 60 s) and two jobs run; 16 of 18 planned are left on -j 3
    now = BEGIN + 100
    finish = now + (30 + 60) / 2 * (18 - 2) / 3
    assert datetime.datetime.fromtimestamp(finish, UTC).strftime("%H:%M") == "00:05"
    assert jobs.progress(small_lines()[:6], 18, now, waiting=1, at_once=3, zone=UTC) == (
        "amquell: 2 of at least 18 jobs done (1 cell not planned yet), 0 failed, projected finish 00:05 "
        "(4 min from now, -j 3 from MAKEFLAGS)")


def test_progress_on_a_later_day_shows_the_date():
    # 1994 jobs left at 120 s over 2 at once is 33 h 14 min
    assert jobs.progress(small_lines(), 2000, BEGIN + 7 * 60, zone=UTC).endswith(
        "projected finish 2026-01-02 09:21 (33 h 14 min from now, 2 at once in the log)")


def test_a_failed_job_run_again_counts_as_done():
    again = [f"{BEGIN + 500} start localhost 107 pins NAND2xp33_ASAP7_75t_R tt",
             f"{BEGIN + 560} end localhost 107 0 pins NAND2xp33_ASAP7_75t_R tt"]
    assert jobs.progress(small_lines() + again, 20, BEGIN + 600, zone=UTC).startswith(
        "amquell: 6 of 20 jobs done, 0 failed")
    # the outcome that counts is the later one, whichever line comes first
    failed = [f"{BEGIN + 10} start localhost 108 pins A tt", f"{BEGIN + 20} end localhost 108 1 pins A tt",
              f"{BEGIN + 30} start localhost 109 pins A tt", f"{BEGIN + 40} end localhost 109 0 pins A tt"]
    assert jobs.progress(failed, 2, BEGIN + 50, zone=UTC).startswith("amquell: 1 of 2 jobs done, 0 failed")
    failed[1], failed[3] = failed[1].replace(" 1 pins", " 0 pins"), failed[3].replace(" 0 pins", " 1 pins")
    assert jobs.progress(failed, 2, BEGIN + 50, zone=UTC).startswith("amquell: 0 of 2 jobs done, 1 failed")


def test_progress_with_nothing_finished_or_nothing_left():
    assert jobs.progress(small_lines()[:2], 20, BEGIN + 10, zone=UTC) == (
        "amquell: 0 of 20 jobs done, 0 failed, projected finish unknown until a job ends")
    assert jobs.progress(small_lines(), 6, BEGIN + 420, zone=UTC) == (
        "amquell: 5 of 6 jobs done, 1 failed, no planned job left")


def test_jobs_at_once_from_make():
    assert jobs.at_once_of({"MAKEFLAGS": " -j2 --jobserver-auth=3,4", "MAKELEVEL": "1"}) == 2
    assert jobs.at_once_of({"MAKEFLAGS": "k --jobs=12", "MAKELEVEL": "2"}) == 12
    assert jobs.at_once_of({"MAKEFLAGS": "", "MAKELEVEL": "1"}) == 1
    assert jobs.at_once_of({"MAKEFLAGS": " -j", "MAKELEVEL": "1"}) is None
    assert jobs.at_once_of({}) is None


def test_an_end_and_a_start_at_the_same_time_do_not_overlap():
    assert jobs.most_at_once(jobs.read(small_lines(), "small")) == 2
    three = small_lines()[:3] + [small_lines()[3].replace("1767225630", "1767225629")]
    assert jobs.most_at_once(jobs.read(three, "small")) == 3


# planned jobs

def fake_build(tmp_path):
    build = tmp_path / "build"
    folder = build / "cells" / "R" / "tt"
    folder.mkdir(parents=True)
    inverter, nand = folder / "INVx1_ASAP7_75t_R.mk", folder / "NAND2xp33_ASAP7_75t_R.mk"
    (build / "plan.mk").write_text(f"""QCRIT = {build}/qcrit.csv
CELL_MAKEFILES += {inverter}
{inverter}: $(CONFIG) decks/op.sp
\t$(SUBMIT) $(AMQUELL) job -- states INVx1_ASAP7_75t_R tt
-include {inverter}
{build}/ceiling/tt/INVx1_ASAP7_75t_R.json: $(CONFIG) decks/strike.sp
\t$(SUBMIT) $(AMQUELL) job -- ceiling INVx1_ASAP7_75t_R tt
CELL_MAKEFILES += {nand}
{nand}: $(CONFIG) decks/op.sp
\t$(SUBMIT) $(AMQUELL) job -- states NAND2xp33_ASAP7_75t_R tt
-include {nand}
{build}/lib/tt/amquell_asap7sc7p5t_R_tt.lib: $(CELL_LIBS_R_tt)
\t$(AMQUELL) job -- merge-lib {build}/lib/tt/amquell_asap7sc7p5t_R_tt.lib $^
{build}/qcrit.csv: $(CELL_CSVS)
\t$(AMQUELL) job -- merge-csv {build}/qcrit.csv $^
{build}/ser.csv: $(CELL_SERS)
\t$(AMQUELL) merge-ser {build}/ser.csv $^
""")
    work = folder / "INVx1_ASAP7_75t_R"
    inverter.write_text(f"""{work}/sweep_0.json: {inverter} decks/strike.sp
\t$(SUBMIT) $(AMQUELL) job -- sweep INVx1_ASAP7_75t_R tt 0
{work}/playback_0_0.json: {work}/sweep_0.json decks/strike.sp
\t$(SUBMIT) $(AMQUELL) job -- playback INVx1_ASAP7_75t_R tt 0 0
{work}/grid_1.json: {work}/playback_0_0.json
\t$(AMQUELL) job -- grid INVx1_ASAP7_75t_R tt 1
{work}/playback_0_1.json: {work}/playback_0_0.json {work}/grid_1.json decks/strike.sp
\t$(SUBMIT) $(AMQUELL) job -- playback INVx1_ASAP7_75t_R tt 0 1
ARC_FILES += {work}/arc_0.json
{work}/arc_0.json: {inverter} decks/arc.sp
\t$(SUBMIT) $(AMQUELL) job -- arc INVx1_ASAP7_75t_R tt 0
{work}/pins.json: {inverter} decks/cap.sp
\t$(SUBMIT) $(AMQUELL) job -- pins INVx1_ASAP7_75t_R tt
{folder}/INVx1_ASAP7_75t_R.lib &: {work}/playback_0_1.json {work}/arc_0.json {work}/pins.json
\t$(AMQUELL) job -- cell INVx1_ASAP7_75t_R tt
\tmv $@.partial $@
""")
    return build


def test_planned_jobs_of_a_fake_build(tmp_path):
    build = fake_build(tmp_path)
    # plan.mk: 2 states, merge-lib, merge-csv and merge-ser without the recorder (the ceiling is left out);
    # INVx1: sweep, 2 playback, grid, arc, pins, cell but not mv; NAND2xp33 has no make file yet
    assert jobs.planned(build) == (2 + 1 + 1 + 1 + 7, 1)
    (build / "cells" / "R" / "tt" / "NAND2xp33_ASAP7_75t_R.mk").write_text(
        "\t$(SUBMIT) $(AMQUELL) job -- pins NAND2xp33_ASAP7_75t_R tt\n")
    assert jobs.planned(build) == (13, 0)
    (build / "plan.mk").unlink()
    with pytest.raises(AmquellError, match="plan.mk is missing"):
        jobs.planned(build)


def test_planned_jobs_of_the_sample_plan(tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    assert cli.main(["--config", CONFIG, "--profile", "sample", "--build", str(build), "plan"]) == 0
    (build / "plan.mk").write_text(capsys.readouterr().out)
    # 7 kinds at 3 corners, a merged library per corner, and the two CSV merges of the charge at tt
    assert jobs.planned(build) == (7 * 3 + 3 + 2, 7 * 3)


# the recorder

def log_of(build):
    return [line.split() for line in (build / "jobs.log").read_text().splitlines()]


def test_recorder_passes_output_and_exit_code_through(tmp_path, capsys, no_make):
    build = tmp_path / "build"
    plain = ["--config", CONFIG, "--profile", "sample", "--build", str(build)]
    assert cli.main(plain + ["plan"]) == 0
    plan = capsys.readouterr()
    build.mkdir()
    (build / "plan.mk").write_text(plan.out)

    called = time.time()
    assert cli.main(plain + ["job", "--", "plan"]) == 0
    recorded = capsys.readouterr()
    assert recorded.out == plan.out
    assert recorded.err.startswith(plan.err + "amquell: 1 of at least 26 jobs done (21 cells not planned yet), "
                                   "0 failed, projected finish ")
    assert recorded.err.endswith(" from now, 1 at once in the log)\n")
    start, end = log_of(build)
    assert start[1:] == ["start", start[2], str(os.getpid()), "plan"]
    assert end[1:] == ["end", start[2], str(os.getpid()), "0", "plan"]
    # the job is timed from the start of its process, which is the test's own
    assert float(start[0]) < called <= float(end[0])


def test_recorder_records_a_failed_job_and_fails(tmp_path, capsys, no_make):
    build = tmp_path / "build"
    base = ["--config", CONFIG, "--build", str(build), "job", "--"]
    with pytest.raises(SystemExit) as stop:
        cli.main(base + ["sweep", "INVx1_ASAP7_75t_R", "tt", "0"])
    assert stop.value.code == 1
    err = capsys.readouterr().err.splitlines()
    assert "states.json is missing: run its make target first" in err[0]
    assert err[1].startswith("amquell: progress unknown:") and "plan.mk is missing" in err[1]

    with pytest.raises(SystemExit) as stop:
        cli.main(base + ["sweep", "INVx1_ASAP7_75t_R", "tt", "first"])
    assert stop.value.code == 2
    assert "invalid int value: 'first'" in capsys.readouterr().err
    assert [(line[1], line[4:]) for line in log_of(build)] == [
        ("start", ["sweep", "INVx1_ASAP7_75t_R", "tt", "0"]), ("end", ["1", "sweep", "INVx1_ASAP7_75t_R", "tt", "0"]),
        ("start", ["sweep", "INVx1_ASAP7_75t_R", "tt", "first"]),
        ("end", ["2", "sweep", "INVx1_ASAP7_75t_R", "tt", "first"])]
    assert "failed jobs          2" in jobs.report(build / "jobs.log")


def test_recorder_records_a_crash_and_raises_it(tmp_path, monkeypatch, capsys, no_make):
    def crash(cfg, args):
        raise RuntimeError("crashed")
    monkeypatch.setitem(cli.COMMANDS, "plan", crash)
    with pytest.raises(RuntimeError, match="crashed"):
        cli.main(["--config", CONFIG, "--build", str(tmp_path), "job", "--", "plan"])
    assert [line[1] for line in log_of(tmp_path)] == ["start", "end"] and log_of(tmp_path)[1][4] == "1"


def test_recorder_runs_no_job_without_its_log(tmp_path, monkeypatch, capsys):
    ran = []
    monkeypatch.setitem(cli.COMMANDS, "plan", lambda cfg, args: ran.append(args))
    (tmp_path / "build").write_text("a file where the build folder should be")
    assert cli.main(["--config", CONFIG, "--build", str(tmp_path / "build"), "job", "--", "plan"]) == 1
    assert ran == [] and "build" in capsys.readouterr().err


def test_words_with_white_space_are_refused(tmp_path):
    with pytest.raises(AmquellError, match="job word 'a b' is empty or holds white space"):
        jobs.run(tmp_path, ["merge-lib", "a b"], lambda: 0)
    assert not (tmp_path / "jobs.log").exists()


def test_long_words_are_shortened_just_past_the_limit():
    room = 100
    words = ["merge-lib"] + [f"c{n:03d}.lib" for n in range(9)]
    exact, past = words + ["c009.lib9"], words + ["c009.lib10"]
    assert len(" ".join(exact)) == 9 + 9 * 9 + 10 == room
    assert jobs.words_text(exact, room) == " ".join(exact)
    assert len(" ".join(past)) == room + 1
    # 90 bytes of names and a mark of 8 fit, the last name does not
    assert jobs.words_text(past, room) == " ".join(words + ["+1 more"])
    many = jobs.words_text(["merge-lib"] + [f"build/cells/R/tt/cell_{n}.lib" for n in range(1000)])
    assert len(f"1767225600.000 end {'h' * 64} 4194304 255 {many}\n".encode()) < 4096


def test_progress_of_a_build_skips_a_line_being_written(tmp_path):
    build = fake_build(tmp_path)
    text = SMALL.read_text()
    (build / "jobs.log").write_text(text + "1767226000.000 start localh")
    now = BEGIN + 420
    line = jobs.progress_of_build(build, now, {"MAKEFLAGS": " -j2", "MAKELEVEL": "1"})
    assert line.startswith("amquell: 5 of at least 12 jobs done (1 cell not planned yet), 1 failed, projected finish")
    assert line.endswith("(6 min from now, -j 2 from MAKEFLAGS)")
    (build / "jobs.log").write_text(text + "garbled\n")
    assert jobs.progress_of_build(build, now, {}) == (
        f"amquell: progress unknown: {build / 'jobs.log'} line 13: not a job line: 'garbled'")


def test_process_start_falls_back_to_now(monkeypatch):
    assert jobs.process_start(time.time) < time.time()

    def unreadable(clock):
        raise OSError("no boot clock")
    monkeypatch.setattr(jobs.time, "clock_gettime", unreadable)
    assert jobs.process_start(lambda: BEGIN) == BEGIN


def appended(path, mark):
    for number in range(200):
        jobs.append(path, f"{mark}{number:04d} " + mark * (jobs.LINE_BYTES - 7))


def test_lines_appended_at_once_stay_whole(tmp_path):
    path = tmp_path / "jobs.log"
    workers = [multiprocessing.get_context("fork").Process(target=appended, args=(path, mark)) for mark in "abcd"]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    assert [worker.exitcode for worker in workers] == [0] * 4
    lines = path.read_text().splitlines()
    assert len(lines) == 4 * 200
    assert all(len(line) == jobs.LINE_BYTES - 1 and line == line[0] + line[1:5] + " " + line[0] * (len(line) - 6)
               for line in lines)
    with pytest.raises(AmquellError, match=f"a job line of {jobs.LINE_BYTES + 1} bytes is longer than"):
        jobs.append(path, "e" * jobs.LINE_BYTES)
    assert len(path.read_text().splitlines()) == 4 * 200
