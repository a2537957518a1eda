import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("loop", Path(__file__).parent.parent / "bench" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "SEED_STORE", tmp_path / "store")
    return tmp_path


def filler(folder, text, calls):
    def run():
        calls.append(text)
        (folder / "ten.raw").write_text(text)
        return 300.0
    return run


def test_second_bench_takes_the_first_run(store):
    calls = []
    first, second = store / "tt", store / "fast"
    for folder in (first, second):
        folder.mkdir()
    key = loop.seed_key([("cells.spice", b"same")])
    assert loop.shared_run(key, first, filler(first, "tt run", calls)) == (300.0, False)
    assert loop.shared_run(key, second, filler(second, "fast run", calls)) == (0.0, True)
    assert calls == ["tt run"]
    assert (second / "ten.raw").read_text() == "tt run"


def test_other_inputs_run_again(store):
    calls = []
    first, second = store / "tt", store / "slow"
    for folder in (first, second):
        folder.mkdir()
    loop.shared_run(loop.seed_key([("cells.spice", b"one")]), first, filler(first, "one", calls))
    loop.shared_run(loop.seed_key([("cells.spice", b"two")]), second, filler(second, "two", calls))
    assert calls == ["one", "two"]
    assert (second / "ten.raw").read_text() == "two"


def test_key_tells_names_and_contents_apart():
    keys = {loop.seed_key([("a", b"bc")]), loop.seed_key([("ab", b"c")]), loop.seed_key([("a", b"bd")]),
            loop.seed_key([("a", b"b"), ("c", b"")])}
    assert len(keys) == 4


def test_failed_run_keeps_nothing(store):
    folder = store / "tt"
    folder.mkdir()
    key = loop.seed_key([("cells.spice", b"x")])

    def broken():
        raise SystemExit("seed run failed")

    with pytest.raises(SystemExit):
        loop.shared_run(key, folder, broken)
    calls = []
    assert loop.shared_run(key, folder, filler(folder, "again", calls)) == (300.0, False)
    assert calls == ["again"]
