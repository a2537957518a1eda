import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("bench_model_attempts", Path(__file__).parent.parent / "bench" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)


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
