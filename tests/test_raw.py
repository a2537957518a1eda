from pathlib import Path

import numpy as np
import pytest

from helpers import write_raw
from measure.raw import RawError, read_raw, signal

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", ["divider_binary.raw", "divider_ascii.raw"])
def test_divider_from_ngspice(name):
    data = read_raw(CASES / name)
    assert list(data) == ["time", "v(in)", "v(mid)", "i(vin)"]
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(20e-9)
    assert data["v(in)"].max() == pytest.approx(1.0)
    np.testing.assert_allclose(data["v(mid)"], 0.75 * data["v(in)"], atol=1e-12)

    # the source delivers, so ngspice reports its current negative
    np.testing.assert_allclose(data["i(vin)"], -data["v(in)"] / 4e3, atol=1e-15)


def test_binary_and_ascii_agree():
    binary = read_raw(CASES / "divider_binary.raw")
    ascii = read_raw(CASES / "divider_ascii.raw")
    for name in binary:
        np.testing.assert_allclose(binary[name], ascii[name], rtol=1e-14, atol=1e-20)


def test_last_transient_plot_is_taken(tmp_path):
    path = tmp_path / "two.raw"
    write_raw(path, {"v(a)": [1.0], "v(b)": [2.0]}, plotname="Operating Point")
    write_raw(path, {"time": [0, 1e-9, 2e-9], "v(a)": [0, 1, 2]}, ascii=True)
    write_raw(path, {"time": [0, 1e-9, 2e-9], "v(a)": [5, 6, 7]})
    data = read_raw(path)
    assert list(data) == ["time", "v(a)"]
    np.testing.assert_array_equal(data["v(a)"], [5, 6, 7])


def test_branch_names_and_case(tmp_path):
    path = write_raw(tmp_path / "branch.raw", {"time": [0, 1], "V(Out)": [1, 2], "vdd#branch": [3, 4]})
    data = read_raw(path)
    np.testing.assert_array_equal(data["i(vdd)"], [3, 4])
    np.testing.assert_array_equal(signal(data, "V(OUT)"), [1, 2])
    with pytest.raises(KeyError, match="v\\(nowhere\\).*holds i\\(vdd\\), time"):
        signal(data, "v(nowhere)")
    many = {f"v(n{k:02d})": np.zeros(2) for k in range(20)}
    with pytest.raises(KeyError, match="v\\(n11\\) and 8 more"):
        signal(many, "v(x)")


def garble(text):
    blob = (CASES / "divider_binary.raw").read_bytes()
    header, _, body = blob.partition(b"Binary:\n")
    return text(header.decode()).encode() + b"Binary:\n" + body


@pytest.mark.parametrize("blob, message", [
    (b"", "empty"),
    (b"nothing like a raw file\n", "Title"),
    (garble(lambda h: h.replace("No. Points: 81", "No. Points: many")), "No. Points"),
    (garble(lambda h: h.replace("No. Points: 81\n", "")), "No. Points"),
    (garble(lambda h: h.replace("Flags: real", "Flags: complex")), "complex"),
    (garble(lambda h: h.replace("Transient Analysis", "AC Analysis")), "no transient"),
    (garble(lambda h: h.replace("\t2\tv(mid)", "\t7\tv(mid)")), "variable line"),
    (garble(lambda h: h.replace("v(mid)", "v(in)")), "repeated"),
    (garble(lambda h: h.replace("Date:", "Date")), "unparsed"),
    (garble(lambda h: h.replace("Plotname:", "Plot name:")), "unparsed"),
    ((CASES / "divider_binary.raw").read_bytes()[:-100], "truncated"),
    ((CASES / "divider_ascii.raw").read_bytes()[:-200], "truncated"),
    ((CASES / "divider_ascii.raw").read_bytes().replace(b"2.000000000000000e-12", b"2.0O0e-12"), "non-number"),
])
def test_garbled_files_fail(tmp_path, blob, message):
    path = tmp_path / "bad.raw"
    path.write_bytes(blob)
    with pytest.raises(RawError, match=message):
        read_raw(path)


def test_time_running_back_fails(tmp_path):
    path = write_raw(tmp_path / "back.raw", {"time": [0, 2, 1], "v(a)": [0, 1, 2]})
    with pytest.raises(RawError, match="time"):
        read_raw(path)


def test_nan_fails(tmp_path):
    path = write_raw(tmp_path / "nan.raw", {"time": [0, 1, 2], "v(a)": [0, np.nan, 2]})
    with pytest.raises(RawError, match="NaN"):
        read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")
