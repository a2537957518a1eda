"""Join the MOS fingers of an extracted cell into one multi-finger device each.

Magic writes every finger of a drawn MOS as a device of its own, which makes the band bank's extraction
about five times the schematic's MOS count and the vco bench about three times slower. Fingers with the
same model, gate, bulk, length and finger width, between the same two nets, become one device with ng
fingers, the summed width, and the summed junction areas and perimeters of each net. Every wire
capacitor and every other device is kept as extracted.

    python3 layout/merge_fingers.py CELL ...   build/extracted/CELL.spice to build/merged/CELL.spice
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$", re.I)
VALUE = re.compile(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NEEDED = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def device(parts, line):
    """Nets, model and parameters of one extracted MOS line."""
    try:
        pairs = [item.split("=", 1) for item in parts[6:]]
        values = dict(pairs)
    except ValueError:
        raise MergeError(f"a parameter without a value in: {line}") from None
    if len(values) != len(pairs):
        raise MergeError(f"a parameter given twice in: {line}")
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise MergeError(f"no {', '.join(missing)} in: {line}")
    if values.get("ng", "1") != "1" or values.get("m", "1") != "1":
        raise MergeError(f"already a multi-finger device: {line}")
    drain, gate, source, bulk, model = parts[1:6]
    return drain, gate, source, bulk, model, values


def pins_and_model(parts):
    """Pins and model of a device line, the model being the last word before the parameters."""
    words = [word for word in parts[1:] if "=" not in word]
    return [pin.lower() for pin in words[:-1]], words[-1].lower()


def signature(pins, model):
    """What identifies a device on its nets: a MOS's drain and source, and a resistor's or capacitor's
    two ends, may be either way round."""
    if MOS.match(model):
        return model, frozenset(pins[0:3:2]), pins[1], pins[3]
    if model.startswith(("rppd", "rhigh", "rsil", "cap_")):
        return model, frozenset(pins[:2]), tuple(pins[2:])
    return model, tuple(pins)


def schematic_names(text):
    """Schematic instance names by signature, first one first where parallel devices share one."""
    names = {}
    for line in text.splitlines():
        parts = line.split("$")[0].split()
        if len(parts) > 3 and parts[0][0] in "xX":
            names.setdefault(signature(*pins_and_model(parts)), parts[0].lower())
    return names


def rename(text, schematic):
    """Schematic names on the devices of a merged netlist, shorted dummies dropped."""
    names = schematic_names(schematic)
    lines, taken = [], set()
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0].lower().startswith("rfloat") and "noisy=0" not in parts:
            # magic's path to ground for a floating piece of metal carries no current and no noise
            line += " noisy=0"
        if len(parts) > 3 and parts[0][0] in "xX":
            pins, model = pins_and_model(parts)
            if len(set(pins)) == 1:
                continue
            name = names.get(signature(pins, model), parts[0].lower())
            if name in taken:
                raise MergeError(f"two extracted devices on the nets of {name}: {line}")
            taken.add(name)
            line = " ".join([name] + parts[1:])
        lines.append(line)
    return "\n".join(lines) + "\n"


def merge(text):
    """The netlist with its MOS fingers joined, in the order each device first appears."""
    order, groups = [], {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) > 5 and parts[0][0] in "xX" and MOS.match(parts[5]):
            drain, gate, source, bulk, model, values = device(parts, line)
            key = (model.lower(), frozenset((drain, source)), gate, bulk, values["l"], values["w"],
                   values.get("pre_layout"))
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((drain, source, values))
        else:
            order.append(line)
    if not groups:
        raise MergeError("no MOS device in the netlist")

    lines, count = [], 0
    for item in order:
        if isinstance(item, str):
            lines.append(item)
            continue
        fingers = groups[item]
        drain, source, first = fingers[0]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger_drain, finger_source, values in fingers:
            area[finger_drain] += number(values["ad"])
            perimeter[finger_drain] += number(values["pd"])
            area[finger_source] += number(values["as"])
            perimeter[finger_source] += number(values["ps"])
        count += 1
        model, _, gate, bulk, length, width, pre_layout = item
        line = (f"XM{count} {drain} {gate} {source} {bulk} {model} w={number(width) * len(fingers):.6g} l={length} "
                f"ng={len(fingers)} ad={area[drain]:.6g} as={area[source]:.6g} pd={perimeter[drain]:.6g} "
                f"ps={perimeter[source]:.6g}")
        lines.append(line + (f" pre_layout={pre_layout}" if pre_layout is not None else ""))
    return "\n".join(lines) + "\n"


def main(cells):
    if not cells:
        raise SystemExit("usage: merge_fingers.py CELL ...")
    for cell in cells:
        source = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not source.exists():
            raise SystemExit(f"no extraction of {cell}: run signoff extract signoff/osc.toml {cell}")
        target = ROOT / "build" / "merged" / f"{cell}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        try:
            target.write_text(rename(merge(source.read_text()), (ROOT / "analog" / f"{cell}.sp").read_text()))
        except MergeError as error:
            raise SystemExit(f"{source}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
