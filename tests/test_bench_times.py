"""Bench run time tests"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from bench_times import bench_times  # noqa: E402


def make_run(root, bench, corner, start, stop, post=None, log="run.log"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, when in [(f"{log}.cmd", start), (log, stop), ("post.log", post)]:
        if when is not None:
            (folder / name).write_text("")
            os.utime(folder / name, (when, when))
    return folder


def test_runs_add_up_by_bench(tmp_path):
    print("two trim runs of 100 and 50 s, a top run of 30 s with its post script 2 s later")
    make_run(tmp_path, "trim", "tt_sample_1", 1000, 1100)
    make_run(tmp_path, "trim", "tt_sample_2", 2000, 2050)
    make_run(tmp_path, "top", "tt", 500, 528, post=530)
    found = bench_times(tmp_path)
    assert found["trim"] == (2, pytest.approx(150.0))
    assert found["top"] == (1, pytest.approx(30.0))


def test_command_benches_count_beside_decks(tmp_path):
    print("a command bench of 120 s at two corners beside a deck run of 40 s")
    make_run(tmp_path, "supply", "tt", 100, 220, log="command.log")
    make_run(tmp_path, "supply", "ff_hot", 300, 420, log="command.log")
    make_run(tmp_path, "top", "tt", 500, 540)
    found = bench_times(tmp_path)
    assert found["supply"] == (2, pytest.approx(240.0))
    assert found["top"] == (1, pytest.approx(40.0))


def test_unfinished_or_reversed_runs_fail(tmp_path):
    print("a run without its log, then a log older than its command")
    make_run(tmp_path / "a", "wake", "tt", 1000, None)
    with pytest.raises(ValueError, match="never ended"):
        bench_times(tmp_path / "a")
    make_run(tmp_path / "b", "wake", "tt", 1000, 900)
    with pytest.raises(ValueError, match="older"):
        bench_times(tmp_path / "b")
    make_run(tmp_path / "c", "supply", "tt", 1000, None, log="command.log")
    with pytest.raises(ValueError, match="no command.log"):
        bench_times(tmp_path / "c")


def test_a_tree_without_runs_fails(tmp_path):
    print("an empty tree")
    with pytest.raises(ValueError, match="no bench runs"):
        bench_times(tmp_path)
