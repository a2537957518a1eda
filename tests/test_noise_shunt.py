import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import noise  # noqa: E402

FAILED = "Error: The operating point could not be simulated successfully.\nNOISE operating point failed -\n"
GOOD = "No. of Data Rows : 4\n"


def scripted_runner(folder, logs):
    runner = noise.Runner.__new__(noise.Runner)
    runner.folder = folder
    runner.cpu = 0.0
    runner.shunts = {}
    runner.decks = []

    def spice(tag):
        runner.decks.append((folder / f"{tag}.sp").read_text())
        (folder / "cycle_out.raw").write_text("partial")
        return 0, logs.pop(0)

    runner.spice = spice
    return runner


def test_a_failed_operating_point_is_run_again_with_the_next_shunt(tmp_path):
    runner = scripted_runner(tmp_path, [FAILED, GOOD])
    runner.run("cycle", ".param vctrl_v=0.6\n", tag="cycle2")
    assert ".option rshunt=1e12" in runner.decks[0]
    assert ".option rshunt=1e9" in runner.decks[1]
    assert runner.shunts == {"cycle2": 1e9}


def test_a_first_run_that_works_is_kept(tmp_path):
    runner = scripted_runner(tmp_path, [GOOD])
    runner.run("cycle", ".param vctrl_v=0.6\n", tag="cycle0")
    assert len(runner.decks) == 1 and runner.shunts == {}


def test_no_shunt_that_works_fails_and_leaves_no_output(tmp_path):
    runner = scripted_runner(tmp_path, [FAILED] * 5)
    original = runner.spice

    def spice_without_output(tag):
        status, text = original(tag)
        (tmp_path / "cycle_out.raw").unlink()
        return status, text

    (tmp_path / "cycle_out.raw").write_text("stale")
    runner.spice = spice_without_output
    with pytest.raises(noise.NoiseError):
        runner.run("cycle", ".param vctrl_v=0.6\n", tag="cycle0")
    assert [deck.count(".option rshunt=1e12") for deck in runner.decks] == [1, 0, 0, 0, 0]
    assert not (tmp_path / "cycle_out.raw").exists()
