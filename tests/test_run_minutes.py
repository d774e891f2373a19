"""Short tests of tools/run_minutes.py on run folders with set file times."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_minutes  # noqa: E402


def _run(folder, start, end, first="run.sp"):
    folder.mkdir(parents=True)
    for name, when in ((first, start), ("post.log", end)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (when, when))


def test_spans_by_bench_and_place(tmp_path):
    _run(tmp_path / "verda/spec/wake/tt", 1000, 1090)
    _run(tmp_path / "verda/spec/wake/tt_s1", 2000, 2150)
    _run(tmp_path / "verda/spec/model/tt", 500, 560, first="command.log.cmd")
    spans = run_minutes.run_spans(tmp_path)
    assert sorted(spans["verda/wake"]) == pytest.approx([90, 150])
    assert spans["verda/model"] == pytest.approx([60])


def test_a_folder_with_no_run_is_not_counted_and_nothing_fails(tmp_path, capsys):
    (tmp_path / "verda/spec/wake/tt").mkdir(parents=True)
    assert run_minutes.run_spans(tmp_path) == {}
    assert run_minutes.main(["run_minutes", str(tmp_path)]) == 1
    assert run_minutes.main(["run_minutes", str(tmp_path / "none")]) == 1
