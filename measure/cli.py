import argparse
import sys

from .edges import crossings, frequency
from .hbt import FAMILIES, hbt_pairs, save_lines, vce_max
from .phase import lock_verdict
from .power import average_power
from .raw import read_raw, signal
from .spur import ref_spur_dbc


def _figure(name, value):
    print(f"{name} = {value:.6g}")


def _window(t, v, start):
    if start is None:
        return t, v
    keep = t >= start
    if keep.sum() < 2:
        raise ValueError(f"the record ends before --from {start:g} s")
    return t[keep], v[keep]


def _clock(data, positive, negative, level, start):
    t = signal(data, "time")
    v = signal(data, positive)
    if negative is not None:
        v = v - signal(data, negative)
        level = 0.0 if level is None else level
    elif level is None:
        raise ValueError("a single-ended signal needs --level")
    return _window(t, v, start) + (level,)


def _netlists(paths):
    texts = []
    for path in paths:
        with open(path) as handle:
            texts.append((path, handle.read()))
    return texts


def _lock(args):
    data = read_raw(args.raw)
    t = signal(data, "time")
    verdict = lock_verdict(crossings(t, signal(data, args.ref), args.level),
                           crossings(t, signal(data, args.div), args.level),
                           period=args.period, hold_cycles=args.hold, tolerance=args.tolerance,
                           t_start=t[0], t_stop=t[-1])
    print(f"locked = {verdict['locked']}")
    _figure("static_phase_error_ps", abs(verdict["static_phase_error"]) * 1e12)
    _figure("settle_ns", verdict["settle_time"] * 1e9)
    print(f"slips = {verdict['slips']}")


def _spur(args):
    t, v, level = _clock(read_raw(args.raw), args.out, args.outn, args.level, args.start)
    _figure("ref_spur_dbc", ref_spur_dbc(crossings(t, v, level), f_ref=args.f_ref))


def _freq(args):
    t, v, level = _clock(read_raw(args.raw), args.signal, args.signaln, args.level, args.start)
    _figure(args.name, frequency(t, v, level) / args.scale)


def _vce(args):
    texts = _netlists(args.netlist)
    found = {family: hbt_pairs(texts, family) for family in FAMILIES}
    if not any(found.values()):
        raise ValueError("no npn13G2 or npn13G2v instance in the netlists")
    data = read_raw(args.raw)
    lines = []
    for family, figure in (("npn13g2", "hbt_vce_max_v"), ("npn13g2v", "hbtv_vce_max_v")):
        if found[family]:
            value, device = vce_max(data, found[family])
            lines.append((figure, value, device, len(found[family])))
    for figure, value, device, count in lines:
        _figure(figure, value)
    for figure, value, device, count in lines:
        print(f"largest of {count} on {device} ({figure})")


def _save(args):
    texts = _netlists(args.netlist)
    pairs = [p for family in FAMILIES for p in hbt_pairs(texts, family)]
    if not pairs:
        raise ValueError("no npn13G2 or npn13G2v instance in the netlists")
    print(save_lines(pairs))


def _supply(text):
    name, equals, volts = text.rpartition("=")
    if not equals or not name:
        raise argparse.ArgumentTypeError(f"expected VECTOR=VOLTS, got {text!r}")
    try:
        return name, float(volts)
    except ValueError:
        raise argparse.ArgumentTypeError(f"bad supply voltage in {text!r}") from None


def _power(args):
    data = read_raw(args.raw)
    t = signal(data, "time")
    supplies = [(volts, signal(data, name)) for name, volts in args.supply]
    _figure("power_mw", average_power(t, supplies, args.start, args.stop) * 1e3)


def _plot(args):
    from .plot import lock_plot
    lock_plot(read_raw(args.raw), args.png, vctrl=args.vctrl, cz=args.cz, ref=args.ref,
              div=args.div, level=args.level)


def parser():
    top = argparse.ArgumentParser(prog="python3 -m measure")
    commands = top.add_subparsers(dest="command", required=True)

    lock = commands.add_parser("lock", help="lock verdict from reference and divided-clock edges")
    lock.add_argument("raw")
    lock.add_argument("--ref", required=True)
    lock.add_argument("--div", required=True)
    lock.add_argument("--level", type=float, required=True)
    lock.add_argument("--period", type=float, default=10e-9)
    lock.add_argument("--hold", type=int, default=20)
    lock.add_argument("--tolerance", type=float, default=50e-12)
    lock.set_defaults(run=_lock)

    spur = commands.add_parser("spur", help="reference sideband of a clock in dBc")
    spur.add_argument("raw")
    spur.add_argument("--out", required=True)
    spur.add_argument("--outn")
    spur.add_argument("--level", type=float)
    spur.add_argument("--f-ref", type=float, default=100e6)
    spur.add_argument("--from", dest="start", type=float)
    spur.set_defaults(run=_spur)

    freq = commands.add_parser("freq", help="mean frequency over whole periods")
    freq.add_argument("raw")
    freq.add_argument("--signal", required=True)
    freq.add_argument("--signaln")
    freq.add_argument("--level", type=float)
    freq.add_argument("--from", dest="start", type=float)
    freq.add_argument("--name", default="frequency_ghz")
    freq.add_argument("--scale", type=float, default=1e9)
    freq.set_defaults(run=_freq)

    vce = commands.add_parser("vce", help="largest HBT collector-emitter voltage")
    vce.add_argument("raw")
    vce.add_argument("--netlist", nargs="+", required=True)
    vce.set_defaults(run=_vce)

    save = commands.add_parser("save", help="save statements for every HBT collector and emitter")
    save.add_argument("--netlist", nargs="+", required=True)
    save.set_defaults(run=_save)

    power = commands.add_parser("power", help="average power of the supplies")
    power.add_argument("raw")
    power.add_argument("--supply", type=_supply, action="append", required=True,
                       help="VECTOR=VOLTS, for example 'i(vvcc)=2.5'")
    power.add_argument("--from", dest="start", type=float, required=True)
    power.add_argument("--to", dest="stop", type=float, required=True)
    power.set_defaults(run=_power)

    plot = commands.add_parser("plot", help="lock plot: Vctrl, Cz node and PFD error")
    plot.add_argument("raw")
    plot.add_argument("png")
    plot.add_argument("--vctrl", default="v(vctrl)")
    plot.add_argument("--cz", default="v(cz)")
    plot.add_argument("--ref", default="v(ref)")
    plot.add_argument("--div", default="v(div)")
    plot.add_argument("--level", type=float, required=True)
    plot.set_defaults(run=_plot)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (OSError, ValueError, KeyError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"measure: error: {message}", file=sys.stderr)
        return 1
    return 0
