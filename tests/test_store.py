import pytest

from measure import store


def filler(folder, text, calls):
    def run():
        calls.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ten.raw").write_text(text)
        return {"cpu_s": 300.0, "codes": (7, 13)}
    return run


def test_second_bench_takes_the_first_run(tmp_path):
    calls = []
    first, second = tmp_path / "tt", tmp_path / "fast"
    second.mkdir()
    (second / "stale.raw").write_text("old")
    key = store.digest([("cells.spice", b"same")])
    value, copied = store.once(tmp_path / "store", key, first, filler(first, "tt run", calls))
    assert not copied
    # read back from json, so a tuple is a list for the first bench too
    assert value == {"cpu_s": 300.0, "codes": [7, 13]}
    again, copied = store.once(tmp_path / "store", key, second, filler(second, "fast run", calls))
    assert copied and again == value
    assert calls == ["tt run"]
    assert (second / "ten.raw").read_text() == "tt run"
    assert not (second / "stale.raw").exists()


def test_other_inputs_run_again(tmp_path):
    calls = []
    first, second = tmp_path / "tt", tmp_path / "slow"
    store.once(tmp_path / "store", store.digest([("cells.spice", b"one")]), first, filler(first, "one", calls))
    store.once(tmp_path / "store", store.digest([("cells.spice", b"two")]), second, filler(second, "two", calls))
    assert calls == ["one", "two"]
    assert (second / "ten.raw").read_text() == "two"


def test_digest_tells_names_and_contents_apart():
    keys = {store.digest([("a", b"bc")]), store.digest([("ab", b"c")]), store.digest([("a", b"bd")]),
            store.digest([("a", b"b"), ("c", b"")])}
    assert len(keys) == 4
    assert store.digest([("a", b"bc")]) == store.digest([("a", b"bc")])


def test_failed_run_keeps_nothing(tmp_path):
    folder = tmp_path / "tt"
    key = store.digest([("cells.spice", b"x")])

    def broken():
        raise SystemExit("seed run failed")

    with pytest.raises(SystemExit):
        store.once(tmp_path / "store", key, folder, broken)
    calls = []
    _, copied = store.once(tmp_path / "store", key, folder, filler(folder, "again", calls))
    assert not copied and calls == ["again"]
