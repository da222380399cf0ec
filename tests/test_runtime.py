import os

import pytest

from chiq.runtime import RunTimeError, bench_minutes, run_minutes

START = 1_700_000_000


def run_folder(top, relative, minutes, start=START):
    folder = top / relative
    folder.mkdir(parents=True)
    command, log = folder / "run.log.cmd", folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + 60 * minutes, start + 60 * minutes))
    return folder


def test_a_run_lasts_from_its_command_to_its_last_file(tmp_path):
    folder = run_folder(tmp_path, "spec/chain/tt", 4.0)
    post = folder / "post.log"
    post.write_text("error_pct = 0.1\n")
    os.utime(post, (START + 270, START + 270))
    assert run_minutes(folder) == pytest.approx(4.5)


def test_benches_sum_their_runs_and_faults_stand_apart(tmp_path):
    run_folder(tmp_path, "spec/chain/tt", 4.0)
    run_folder(tmp_path, "spec/chain/ff_hot", 6.0)
    run_folder(tmp_path, "spec/gain/tt", 1.0)
    run_folder(tmp_path, "faults/clamp_width_slip/run/spec/gain/tt", 2.0)
    totals, counts = bench_minutes(tmp_path)
    assert totals == pytest.approx({"chain": 10.0, "gain": 1.0, "gain, fault clamp_width_slip": 2.0})
    assert counts == {"chain": 2, "gain": 1, "gain, fault clamp_width_slip": 1}


def test_a_run_that_ends_before_it_starts_fails(tmp_path):
    run_folder(tmp_path, "spec/chain/tt", -1.0)
    with pytest.raises(RunTimeError, match="ends before"):
        bench_minutes(tmp_path)


def test_no_runs_or_a_strange_folder_fails(tmp_path):
    with pytest.raises(RunTimeError, match="no bench runs"):
        bench_minutes(tmp_path)
    run_folder(tmp_path, "other/spec/chain/tt", 1.0)
    with pytest.raises(RunTimeError, match="not a run folder"):
        bench_minutes(tmp_path)
