# ============================================================================
# test_progress.py : progress of a long run, read from its log
# ============================================================================
import io
import sys

import pytest

from nvsram import MeasureError
from nvsram.progress import Follower, follow, main, progress_text, tran_stop_ns


# stop time of the deck
@pytest.mark.parametrize("line, stop", [
    (".tran 0.1n 3710n 0 1n", 3710.0),
    (".tran 1p 2u", 2000.0),
    (".TRAN 1n 5e-6", 5000.0),
    (".tran 10p 250p", 0.25),
])
def test_stop_time(line, stop):
    assert tran_stop_ns("* deck\n" + line + "\n.end\n") == pytest.approx(stop)


@pytest.mark.parametrize("deck", [
    "* deck\n.op\n.end\n",
    "* deck\n.tran 1n 3710x\n.end\n",
    "* deck\n.tran 1n 0n\n.end\n",
])
def test_stop_time_unreadable(deck):
    with pytest.raises(MeasureError):
        tran_stop_ns(deck)


# shown line
def test_progress_line():
    assert progress_text("progress: 1855 ns", 3710, 90) == \
        "1855 of 3710 ns (50%), 1.5 min"
    assert progress_text("progress: 371 ns\n", 3710, 600) == \
        "371 of 3710 ns (10%), 10.0 min"


def test_other_lines_pass():
    assert progress_text("errors = 0", 3710, 1) is None
    assert progress_text("Initial Transient Solution", 3710, 1) is None


@pytest.mark.parametrize("line", ["progress: abc ns", "progress: 100 us",
                                  "progress:", "progress: -5 ns"])
def test_garbled_progress_line(line):
    with pytest.raises(MeasureError):
        progress_text(line, 3710, 1)


# following a log
def test_follower(tmp_path):
    log = tmp_path / "run.log"
    follower = Follower(log)
    assert follower.new_lines() == []
    log.write_text("first\nsec")
    assert follower.new_lines() == ["first"]
    with log.open("a") as handle:
        handle.write("ond\nthird\n")
    assert follower.new_lines() == ["second", "third"]

    # the run folder emptied and the log begun again
    log.write_text("new\n")
    assert follower.new_lines() == ["new"]


def writer(log, lines, status):
    """A command that writes lines into a log with pauses, then exits."""
    script = ("import sys, time\n"
              f"with open({str(log)!r}, 'w') as log:\n"
              f"    for line in {lines!r}:\n"
              "        log.write(line + '\\n'); log.flush(); time.sleep(0.05)\n"
              f"sys.exit({status})\n")
    return [sys.executable, "-c", script]


def test_follow_shows_progress_and_status(tmp_path):
    log = tmp_path / "run.log"
    out = io.StringIO()
    status = follow(writer(log, ["Note: start", "progress: 100 ns",
                                 "progress: 200 ns", "errors = 0"], 3),
                    log, 400, interval=0.02, out=out)
    assert status == 3
    shown = out.getvalue().splitlines()
    assert [line.split(",")[0] for line in shown] == \
        ["100 of 400 ns (25%)", "200 of 400 ns (50%)"]


def test_follow_fails_on_garbled_line(tmp_path):
    log = tmp_path / "run.log"
    status = follow(writer(log, ["progress: 1x ns"], 0), log, 400,
                    interval=0.02, out=io.StringIO())
    assert status == 1


def test_missing_deck_runs_nothing(tmp_path):
    marker = tmp_path / "ran"
    status = main(["--log", str(tmp_path / "run.log"),
                   "--deck", str(tmp_path / "none.sp"), "--",
                   sys.executable, "-c", f"open({str(marker)!r}, 'w')"])
    assert status == 1
    assert not marker.exists()
