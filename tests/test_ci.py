import json
import os

import pytest

from lervik_sizer import ci


def report(folder, checks):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": checks}))


def bench_run(folder, bench, run, start, end, post=False):
    """A run folder as signoff leaves it, with its command file written at the start and its log at the end."""
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    stamps = {"run.log.cmd": start, "run.sp": start, "run.log": end - 1 if post else end}
    if post:
        stamps.update({"post.log.cmd": end - 1, "post.log": end})
    for name, stamp in stamps.items():
        (path / name).write_text(name)
        os.utime(path / name, (stamp, stamp))


def rows(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()[2:-1]}


@pytest.mark.parametrize("order", [1, -1])
def test_two_benches_in_both_orders_sum_their_runs(tmp_path, order):
    report(tmp_path, {"pex": {"seconds": 10.0}, "spec": {"seconds": 40.0}})
    runs = [("ac", "tt_1", 1000.0, 1010.0, False), ("ac", "tt_2", 1010.0, 1015.0, False),
            ("predict", "tt_1", 1000.0, 1020.0, True)]
    for bench, run, start, end, post in runs[::order]:
        bench_run(tmp_path, bench, run, start, end, post)
    text = ci.table(tmp_path)
    assert text.splitlines()[0] == "wall time of the sign-off spec step: 40 s"
    assert list(rows(text)) == ["predict", "ac", "total"]
    assert rows(text) == {"predict": ["1", "20", "50%"], "ac": ["2", "15", "38%"], "total": ["3", "35", "88%"]}
    assert text.splitlines()[-1] == "at most 2 runs at once"


def test_a_missing_report_fails(tmp_path, capsys):
    bench_run(tmp_path, "ac", "tt_1", 1000.0, 1010.0)
    assert ci.main([str(tmp_path)]) == 1
    assert "there is no sign-off report" in capsys.readouterr().err


def test_a_report_without_a_spec_step_fails(tmp_path, capsys):
    report(tmp_path, {"pex": {"seconds": 10.0}})
    bench_run(tmp_path, "ac", "tt_1", 1000.0, 1010.0)
    assert ci.main([str(tmp_path)]) == 1
    assert "has no spec step" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "{", '{"checks": []}', '{"checks": {"spec": {}}}',
                                  '{"checks": {"spec": {"seconds": "long"}}}', '{"verdict": "OPEN"}'])
def test_a_garbled_report_fails(tmp_path, capsys, text):
    (tmp_path / "report.json").write_text(text)
    bench_run(tmp_path, "ac", "tt_1", 1000.0, 1010.0)
    assert ci.main([str(tmp_path)]) == 1
    assert "is not a sign-off report" in capsys.readouterr().err


def test_a_spec_step_without_runs_fails(tmp_path, capsys):
    report(tmp_path, {"spec": {"seconds": 40.0}})
    assert ci.main([str(tmp_path)]) == 1
    (tmp_path / "spec" / "ac").mkdir(parents=True)
    assert ci.main([str(tmp_path)]) == 1
    assert "bench folder" in capsys.readouterr().err


def test_a_run_without_a_command_file_fails(tmp_path, capsys):
    report(tmp_path, {"spec": {"seconds": 40.0}})
    bench_run(tmp_path, "ac", "tt_1", 1000.0, 1010.0)
    (tmp_path / "spec" / "ac" / "tt_1" / "run.log.cmd").unlink()
    assert ci.main([str(tmp_path)]) == 1
    assert "holds no command file" in capsys.readouterr().err


@pytest.mark.parametrize("spans, most", [
    ([(0, 10), (10, 15)], 1),
    ([(0, 10), (9, 15), (14, 20)], 2),
    ([(14, 20), (9, 15), (0, 10), (8, 16)], 3),
])
def test_runs_at_once(spans, most):
    assert ci.most_at_once(spans) == most
