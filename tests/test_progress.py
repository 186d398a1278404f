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
