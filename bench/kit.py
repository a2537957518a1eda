"""Kit paths, cell netlists and run folders shared by the loop, model and noise benches."""
import os
import pathlib
import re
import resource
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
# cells simulated from their layout's extraction, as signoff/pll.toml gives them
DRAWN = ("bandbank", "ring")

# corners of signoff/pll.limits.toml, for runs made outside the sign-off tool
CORNERS = {
    "tt": {"mos": "tt", "passive": "typ", "temp": 27, "vdd": 1.2, "vcc": 2.5},
    "slow": {"mos": "ss", "passive": "wcs", "temp": 125, "vdd": 1.14, "vcc": 2.375},
    "fast": {"mos": "ff", "passive": "bcs", "temp": -40, "vdd": 1.26, "vcc": 2.625},
}

SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)$(.*?)^\.ends.*?$", re.I | re.M | re.S)
OP_FAILED = re.compile(r"operating point could not be simulated|operating point failed|Transient op failed"
                       r"|DC solution failed", re.I)


class KitError(RuntimeError):
    pass


# kit paths

def kit_root():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT


def models_folder():
    folder = kit_root() / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise KitError(f"the kit's models are not at {folder}")
    return folder


def stdcell_library():
    path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise KitError(f"the kit's standard cells are not at {path}")
    return path.read_text()


def corner_header(corner):
    """A header for a corner, built from the kit's corner libraries as the sign-off tool builds it."""
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner}; known: {', '.join(CORNERS)}")
    values = CORNERS[corner]
    models = models_folder()
    return (f"* {corner}\n"
            f".lib {models}/cornerMOSlv.lib mos_{values['mos']}\n"
            f".lib {models}/cornerMOShv.lib mos_{values['mos']}\n"
            f".lib {models}/cornerRES.lib res_{values['passive']}\n"
            f".lib {models}/cornerCAP.lib cap_{values['passive']}\n"
            f".lib {models}/cornerHBT.lib hbt_{values['passive']}\n"
            f".lib {models}/cornerDIO.lib dio_{values['mos']}\n"
            f".option seed=1\n.temp {values['temp']}\n.param vdd={values['vdd']}\n.param vcc={values['vcc']}\n")


def at_temperature(header, temp):
    if temp is None:
        return header
    lines = [line for line in header.splitlines() if not re.match(r"\s*\.temp\b", line, re.I)]
    return "\n".join(lines + [f".temp {temp:g}"]) + "\n"


def header_value(header, name):
    """A number that the header sets with .param or .temp."""
    pattern = r"^\s*\.temp\s+([-+0-9.eE]+)" if name == "temp" else rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)"
    match = re.search(pattern, header, re.I | re.M)
    if not match:
        raise KitError(f"the header sets no {name}")
    return float(match.group(1))


# cell netlists

def signoff_inputs():
    """Run folder, header, cells and corner that the sign-off tool hands a command bench, or None by hand."""
    if not os.environ.get("SIGNOFF_DIR"):
        return None
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return pathlib.Path(os.environ["SIGNOFF_DIR"]), header, cells, os.environ.get("SIGNOFF_CORNER", "")


def project_cells(names):
    """The leaf cells that exist, one after another: drawn ones as extracted (make extracted), the rest from
    analog/."""
    texts = []
    for name in names:
        if name in DRAWN:
            path = ROOT / "build" / "merged" / f"{name}.spice"
            if not path.exists():
                raise KitError(f"{name} is drawn but not extracted: run make extracted")
        else:
            path = ROOT / "analog" / f"{name}.sp"
            if not path.exists():
                continue
        texts.append(path.read_text())
    return "\n".join(texts)


def subcircuits(text):
    """Name (lower case) to (ports, whole text) of every subcircuit, continuation lines joined."""
    found = {}
    for match in SUBCKT.finditer(text):
        head = match.group(2)
        continued = re.match(r"((?:\n\+[^\n]*)*)", match.group(3))
        head += " " + continued.group(1).replace("\n+", " ")
        ports = [word.lower() for word in head.split() if "=" not in word]
        found[match.group(1).lower()] = (ports, match.group(0))
    return found


def subcircuit_ports(text, name):
    found = subcircuits(text)
    if name.lower() not in found:
        raise KitError(f"the cell netlist has no subcircuit {name}")
    return found[name.lower()][0]


def check_ports(text, wanted, choices):
    """Every wanted subcircuit is there, and each one in choices has one of its port lists."""
    found = subcircuits(text)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise KitError(f"not built yet: the netlist has no {', '.join(missing)}")
    for name, lists in choices.items():
        if found[name][0] not in lists:
            raise KitError(f"not built yet: {name} has ports {' '.join(found[name][0])}, "
                           f"the decks need {' or '.join(' '.join(ports) for ports in lists)}")


def without_repeats(text):
    """The sign-off netlist carries a kit cell once for every block that uses it; keep one of equal copies."""
    seen = {}
    kept = []
    last = 0
    for match in SUBCKT.finditer(text):
        name = match.group(1).lower()
        body = match.group(0)
        kept.append(text[last:match.start()])
        last = match.end()
        if name in seen:
            if seen[name] != body:
                raise KitError(f"two different subcircuits named {match.group(1)} in the netlist")
            continue
        seen[name] = body
        kept.append(body)
    kept.append(text[last:])
    return "".join(kept)


def instanced(text):
    """Names (lower case) of the subcircuits that the x lines of a netlist instantiate."""
    names = set()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = [word for word in re.split(r"[;$]", line)[0].split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            names.add(words[-1].lower())
    return names


def with_kit_cells(text, sources=()):
    """The netlist with one copy of each subcircuit and the kit's standard cells that it or the sources
    (decks, upper levels) instantiate and it does not define."""
    text = without_repeats(text)
    wanted = {name for source in [text, *sources] for name in instanced(source) if name.startswith("sg13g2_")}
    lacking = wanted - set(subcircuits(text))
    if not lacking:
        return text
    library = subcircuits(stdcell_library())
    absent = sorted(lacking - set(library))
    if absent:
        raise KitError(f"kit cells not found in the kit library: {absent}")
    return text + "\n" + "\n".join(library[name][1] for name in sorted(lacking)) + "\n"


# run folders

def deck_folder(folder, header, cells):
    """A run folder with header.spice, cells.spice and the kit's .spiceinit."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def environment(library_path=None):
    """ngspice's environment: the kit named, one thread, and a folder of d_cosim libraries if given."""
    values = {**os.environ, "PDK": KIT, "OMP_NUM_THREADS": "1"}
    if library_path:
        values["LD_LIBRARY_PATH"] = os.pathsep.join(filter(None, [str(library_path),
                                                                  os.environ.get("LD_LIBRARY_PATH")]))
    return values


def ngspice(folder, deck, log_path, library_path=None):
    """One batch run of deck in folder; returns its exit status, its log and its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment(library_path)).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return status, pathlib.Path(log_path).read_text(errors="replace"), cpu
