import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .edges import crossings
from .phase import pfd_errors
from .raw import signal


def lock_plot(data, path, vctrl="v(vctrl)", cz="v(cz)", ref="v(ref)", div="v(div)", level=0.6):
    t = signal(data, "time")
    control = signal(data, vctrl)
    zero = signal(data, cz)
    times, errors = pfd_errors(crossings(t, signal(data, ref), level),
                               crossings(t, signal(data, div), level))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 6), dpi=80)
    axes[0].plot(t * 1e6, control, linewidth=0.8)
    axes[0].set_ylabel(f"{vctrl} (V)")
    axes[1].plot(t * 1e6, zero, linewidth=0.8)
    axes[1].set_ylabel(f"{cz} (V)")
    axes[2].plot(times * 1e6, errors * 1e12, ".", markersize=2)
    axes[2].set_ylabel("PFD error (ps)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, format="png")
    plt.close(figure)
