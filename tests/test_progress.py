import io

import pytest

from seiq import progress


def test_stage_lines_carry_no_figure():
    out = io.StringIO()
    with progress.stage("loop bench", "fit run", out):
        pass
    lines = out.getvalue().splitlines()
    assert lines[0].startswith("loop bench: fit run started, ") and lines[0].endswith(" CPU min so far")
    assert lines[1].startswith("loop bench: fit run done in ")
    assert not any("=" in line for line in lines)


def test_stage_that_fails_says_so_and_raises():
    out = io.StringIO()
    with pytest.raises(RuntimeError, match="no edges"):
        with progress.stage("model bench", "timing run", out):
            raise RuntimeError("no edges")
    assert out.getvalue().splitlines()[-1].startswith("model bench: timing run stopped after ")


def test_cpu_minutes_counts_this_process():
    before = progress.cpu_minutes()
    sum(i * i for i in range(200000))
    assert progress.cpu_minutes() > before


def test_concurrent_stages_return_by_name_and_say_so():
    out = io.StringIO()
    done = progress.concurrent("model bench", {"timing run": lambda: 1, "band run": lambda: 2}, out)
    assert done == {"timing run": 1, "band run": 2}
    lines = out.getvalue().splitlines()
    assert lines[0].startswith("model bench: timing run, band run started side by side, ")
    assert {line.split(",")[0] for line in lines[1:]} == {"model bench: timing run done", "model bench: band run done"}
    assert not any("=" in line for line in lines)


def test_concurrent_stage_that_fails_stops_the_bench_after_the_others_end():
    out = io.StringIO()
    ended = []

    def slow():
        sum(i * i for i in range(200000))
        ended.append("slow")
        return 1

    def broken():
        raise RuntimeError("no edges")

    with pytest.raises(RuntimeError, match="no edges"):
        progress.concurrent("loop bench", {"slow run": slow, "broken run": broken}, out)
    assert ended == ["slow"]
    assert "loop bench: broken run stopped" in out.getvalue()
