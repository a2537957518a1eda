import numpy as np
import pytest

from helpers import square
from measure.plot import lock_plot


def loop_data():
    t = np.arange(0, 1e-6, 5e-12)
    delay = 3e-9 + 1e-9 * np.exp(-t / 0.2e-6)
    return {
        "time": t,
        "v(vctrl)": 0.6 + 0.05 * np.exp(-t / 0.2e-6),
        "v(cz)": 0.6 + 0.02 * np.exp(-t / 0.3e-6),
        "v(ref)": square(t, 10e-9, 3e-9),
        "v(div)": square(t - (delay - 3e-9), 10e-9, 3e-9),
    }


def test_small_png(tmp_path):
    path = tmp_path / "lock.png"
    lock_plot(loop_data(), path, level=0.6)
    blob = path.read_bytes()
    assert blob[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < len(blob) < 100_000


def test_missing_signal_fails(tmp_path):
    data = loop_data()
    del data["v(cz)"]
    with pytest.raises(KeyError, match="v\\(cz\\)"):
        lock_plot(data, tmp_path / "lock.png")
    assert not (tmp_path / "lock.png").exists()
