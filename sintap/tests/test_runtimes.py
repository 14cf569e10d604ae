"""Tests of sintap.runtimes on run folders made here with set file times (git keeps no mtimes)."""

import os

import pytest

from sintap import runtimes


def make_run(root, bench, run, start, end, kind="run"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    cmd, log = folder / f"{kind}.log.cmd", folder / f"{kind}.log"
    cmd.write_text("ngspice -b run.sp\n")
    log.write_text("x = 1\n")
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))
    return folder


def test_known_times_sum_and_order(tmp_path):
    make_run(tmp_path, "top", "tt", 1000, 1480)
    make_run(tmp_path, "top", "ss_cold", 1000, 1600)
    make_run(tmp_path, "leeson", "tt", 1000, 1001, kind="command")
    post = make_run(tmp_path, "tune", "tt", 1000, 1100)
    for name, t in (("post.log.cmd", 1100), ("post.log", 1102)):
        (post / name).write_text("post\n")
        os.utime(post / name, (t, t))
    times = runtimes.bench_times(tmp_path)
    assert times == {"leeson": [1.0], "top": [600.0, 480.0], "tune": [102.0]}
    lines = runtimes.table(times, 2)
    assert lines[1].split()[:4] == ["top", "2", "1080", "600"]   # the larger bench first
    assert [line.split()[0] for line in lines[2:4]] == ["tune", "leeson"]
    assert "least wall time of these runs on 2 cores: 600 s" in lines[-1]   # the longest run, not 1183/2
    assert "on 1 cores: 1183 s" in runtimes.table(times, 1)[-1]


def test_missing_log_empty_folder_and_reversed_times_fail(tmp_path):
    with pytest.raises(runtimes.RuntimeRecordError):
        runtimes.bench_times(tmp_path)
    folder = make_run(tmp_path, "top", "tt", 1000, 1100)
    (folder / "run.log").unlink()
    with pytest.raises(runtimes.RuntimeRecordError):
        runtimes.bench_times(tmp_path)
    make_run(tmp_path, "thr", "tt", 2000, 1000)
    with pytest.raises(runtimes.RuntimeRecordError):
        runtimes.run_seconds(tmp_path / "spec" / "thr" / "tt")
    assert runtimes.main([str(tmp_path / "nothing")]) == 2
    both = make_run(tmp_path, "pn", "tt", 1000, 1100)
    make_run(tmp_path, "pn", "x", 1000, 1100, kind="command")
    (tmp_path / "spec" / "pn" / "x" / "command.log").rename(both / "command.log")
    (tmp_path / "spec" / "pn" / "x" / "command.log.cmd").rename(both / "command.log.cmd")
    with pytest.raises(runtimes.RuntimeRecordError):
        runtimes.run_seconds(both)
