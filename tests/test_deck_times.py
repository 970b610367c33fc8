import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import deck_times  # noqa: E402


def make_run(folder, deck, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    for name, moment in (("run.log.cmd", 1000.0), ("run.log", 1000.0 + seconds)):
        (folder / name).write_text("")
        os.utime(folder / name, (moment, moment))


def test_every_tran_counts():
    deck = "title\n.control\ntran 20p 500n 0 50p\nreset\n  tran 20p 0.9u 0 50p\n.endc\n"
    assert deck_times.simulated_ns(deck) == pytest.approx(1400)


def test_rate_by_bench(tmp_path):
    make_run(tmp_path / "pa" / "tt_tone_0", "tran 10p 150n 95n 10p\n", 60)
    make_run(tmp_path / "pa" / "tt_tone_1", "tran 10p 150n 95n 10p\n", 90)
    make_run(tmp_path / "loop" / "tt", "ac dec 40 10 100g\n", 3)
    text = deck_times.table(deck_times.runs(tmp_path))
    assert "| pa | 2 | 150 | 75 | 0.50 |" in text
    assert "| loop | 1 | 0 | 3 | no transient |" in text


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run folders"):
        deck_times.runs(tmp_path / "absent")


def test_unfinished_run_fails(tmp_path):
    folder = tmp_path / "edge" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("tran 10p 175n\n")
    with pytest.raises(SystemExit, match="no run.log"):
        deck_times.runs(tmp_path)
