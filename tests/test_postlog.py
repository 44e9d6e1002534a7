import pathlib

import pytest

from doc.plots import postlog

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_reads_named_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("hyst00_mv = 3.78961\nhyst01_mv = 7.54182\nnoted = 1\n")
    assert postlog.read(log, ["hyst01_mv", "hyst00_mv"]) == {"hyst00_mv": 3.78961, "hyst01_mv": 7.54182}


def test_missing_repeated_and_garbled_figures_fail(tmp_path):
    with pytest.raises(postlog.PostLogError, match="no such post log"):
        postlog.read(tmp_path / "post.log", ["a"])
    log = tmp_path / "post.log"
    log.write_text("a = 1\na = 2\n")
    with pytest.raises(postlog.PostLogError, match="twice"):
        postlog.read(log, ["a"])
    log.write_text("a = 1\n")
    with pytest.raises(postlog.PostLogError, match="no b"):
        postlog.read(log, ["a", "b"])
    with pytest.raises(postlog.PostLogError, match="not finite"):
        postlog.read(CASES / "postlog_garbled.txt", ["fall_2mv_ns", "fall_3mv_ns"])
    with pytest.raises(postlog.PostLogError, match="not a number"):
        postlog.read(CASES / "postlog_garbled.txt", ["rise_2mv_ns"])


def test_run_log_path():
    assert postlog.run_log("build/x", "comp_hyst", "tt") == pathlib.Path("build/x/spec/comp_hyst/tt/post.log")
