import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("bench_model_store", Path(__file__).parent.parent / "bench" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "CHAR_STORE", tmp_path / "store")
    calls = []

    def characterise(folder, header, cells, corner, vdd=None):
        calls.append((str(folder), corner))
        (Path(folder) / "char").mkdir(parents=True, exist_ok=True)
        (Path(folder) / "char" / "vco.log").write_text(f"{corner} {header}")
        return {"corner": corner, "vmid_v": 0.6, "codes": (7, 13), "cpu_s": {"vco": 61.0}}

    monkeypatch.setattr(model, "characterise", characterise)
    return tmp_path, calls


def test_second_bench_takes_a_copy(runs):
    root, calls = runs
    first, copied = model.characterise_once(root / "model", "header slow", "cells", "slow")
    second, copied_again = model.characterise_once(root / "loop" / "fits", "header slow", "cells", "slow")
    assert (copied, copied_again) == (False, True)
    assert len(calls) == 1
    assert first == second
    # both read back from json, so a tuple is a list for either bench
    assert first["codes"] == [7, 13]
    assert (root / "loop" / "fits" / "char" / "vco.log").read_text() == "slow header slow"


RING = ".subckt ring a b\nr1 a b {value}\n.ends\n"
VI = ".subckt vi a b\nr1 a b 1k\n.ends\n"
TOP = ".subckt pll a b\nxring a b ring\n.ends\n"


@pytest.mark.parametrize("change", [("header fast", RING.format(value="1k"), "slow"),
                                    ("header slow", RING.format(value="2k"), "slow"),
                                    ("header slow", RING.format(value="1k"), "fast")])
def test_other_inputs_characterise_again(runs, change):
    root, calls = runs
    model.characterise_once(root / "a", "header slow", RING.format(value="1k"), "slow")
    model.characterise_once(root / "b", *change)
    assert len(calls) == 2


def test_comments_and_unused_levels_share(runs):
    root, calls = runs
    model.characterise_once(root / "model", "header", "* cells of bench model\n" + RING.format(value="1k") + VI,
                            "tt")
    _, copied = model.characterise_once(root / "loop", "header",
                                        "* cells of bench loop\n" + VI + RING.format(value="1k") + TOP, "tt")
    assert copied and len(calls) == 1


def test_failed_characterisation_keeps_nothing(runs, monkeypatch):
    root, calls = runs
    working = model.characterise

    def broken(*args, **kwargs):
        raise model.CharacterisationError("no operating point")

    monkeypatch.setattr(model, "characterise", broken)
    with pytest.raises(model.CharacterisationError):
        model.characterise_once(root / "a", "header", "cells", "tt")
    monkeypatch.setattr(model, "characterise", working)
    _, copied = model.characterise_once(root / "b", "header", "cells", "tt")
    assert not copied and len(calls) == 1


def test_attempts_take_every_shunt_then_the_start_state():
    settings = [model.attempt_settings(k) for k in range(2 * len(model.SHUNTS))]
    assert [shunt for shunt, _ in settings] == model.SHUNTS * 2
    assert [state for _, state in settings] == [False] * len(model.SHUNTS) + [True] * len(model.SHUNTS)


def test_start_state_lines_double_the_attempts(tmp_path):
    plain = tmp_path / "plain.sp"
    plain.write_text("title\n.option rshunt=1e9\n.end\n")
    marked = tmp_path / "marked.sp"
    marked.write_text("title\n*state .ic v(a)=1\n.end\n")
    assert model.attempt_count(plain) == len(model.SHUNTS)
    assert model.attempt_count(marked) == 2 * len(model.SHUNTS)
    assert model.attempt_count(model.DECK_FOLDER / "divider.sp") == 2 * len(model.SHUNTS)


def test_start_state_made_live_only_when_on(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n*state .ic v(a)=1\n* state of the latch\n.end\n")
    model.set_start_state(tmp_path, False)
    assert deck.read_text() == "title\n*state .ic v(a)=1\n* state of the latch\n.end\n"
    model.set_start_state(tmp_path, True)
    assert deck.read_text() == "title\n.ic v(a)=1\n* state of the latch\n.end\n"
