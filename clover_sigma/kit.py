import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError

KIT_NAMES = {"sky130_fd_sc_hd": "sky130hd", "sky130_fd_sc_hdll": "sky130hdll"}

_BIN_BOUNDS = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)")
_SIZE = re.compile(r"\b(w|l|nf|mult|m)\s*=\s*([-+0-9.eE]+)", re.I)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width: float   # um, one finger
    length: float  # um


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(root)


def combined_library():
    path = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise InputError(f"{path}: the kit's combined model library is missing")
    return path


def shipped_liberty(library, corner):
    root = pdk_root()
    candidates = [
        root / f"sky130A/libs.ref/{library}/lib/{library}__{corner}.lib",
        root / f"{library}/nldm/{library}__{corner}.lib.gz",
        root / f"sky130A/libs.ref/{library}/lib/{library}__{corner}.lib.gz",
    ]
    for path in candidates:
        if path.is_file():
            return path
    raise InputError(f"{library} at {corner}: no shipped Liberty in {', '.join(map(str, candidates))}")


def section(name, path=None):
    """The cards of a .lib section as .param and .include lines with whole paths."""
    path = Path(path or combined_library())
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error
    found = re.search(rf"^\.lib\s+{re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise InputError(f"{path}: there is no section {name}")
    lines = []
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if not words:
            continue
        if words[0].lower() == ".lib":
            lines += section(words[2], path.parent / words[1])
        elif words[0].lower() == ".include":
            lines.append(f".include {(path.parent / words[1]).resolve()}")
        elif line.startswith("."):
            lines.append(line.strip())
    return lines


def devices(netlist_text, source="netlist"):
    """Every FET instance of a flat netlist with its finger size."""
    found = []
    for number, line in enumerate(netlist_text.split("\n"), 1):
        words = line.split()
        if not words or not words[0][0] in "XxMm":
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__") and "fet" in word]
        if not models:
            continue
        sizes = {key.lower(): float(value) for key, value in _SIZE.findall(line)}
        if "w" not in sizes or "l" not in sizes:
            raise InputError(f"{source}:{number}: FET {words[0]} has no w or l")
        for key in ("m", "mult"):
            if sizes.get(key, 1.0) != 1.0:
                raise InputError(f"{source}:{number}: FET {words[0]} has {key}={sizes[key]:g}; a multiplied FET is not "
                                 f"supported, because its mismatch would be moved as one device")
        fingers = sizes.get("nf", 1.0)
        found.append(Device(words[0], models[0], sizes["w"] / fingers, sizes["l"]))
    return found


def _selects(bounds, width, length):
    slack = 1e-12
    return (bounds["lmin"] - slack <= length * 1e-6 <= bounds["lmax"] + slack
            and bounds["wmin"] - slack <= width * 1e-6 <= bounds["wmax"] + slack)


def prune(text, used):
    """The model file with only the size bins that the used devices select.

    used maps a subcircuit name to the (width, length) pairs of its instances. Bins
    of subcircuits that nothing uses are dropped as well.
    """
    out = []
    subckt = None
    lines = text.split("\n")
    index = 0
    while index < len(lines):
        line = lines[index]
        lower = line.lower()
        if lower.startswith(".subckt"):
            subckt = line.split()[1]
        elif lower.startswith(".ends"):
            subckt = None
        elif lower.startswith(".model") and subckt is not None:
            block = [line]
            index += 1
            while index < len(lines) and (lines[index][:1] in ("+", "*") or not lines[index].strip()):
                block.append(lines[index])
                index += 1
            bounds = dict((key, float(value)) for key, value in _BIN_BOUNDS.findall("\n".join(block)))
            if len(bounds) < 4 or any(_selects(bounds, width, length) for width, length in used.get(subckt, ())):
                out += block
            continue
        out.append(line)
        index += 1
    return "\n".join(out)


def pruned_section(name, netlists, folder):
    """The section's lines with the FET model file replaced by a copy holding only the bins in use."""
    used = {}
    for text, source in netlists:
        for device in devices(text, source):
            used.setdefault(device.model, set()).add((device.width, device.length))
    lines = section(name)
    # the key also follows the kit's files and this module, so a changed source or prune rule makes a new copy
    sources = [Path(line.split(None, 1)[1]) for line in lines if line.endswith("continuous/models_fet.spice")]
    stamp = [(str(path), path.stat().st_size, path.stat().st_mtime_ns) for path in sources]
    stamp.append(hashlib.sha1(Path(__file__).read_bytes()).hexdigest())
    key = hashlib.sha1(repr([sorted((k, sorted(v)) for k, v in used.items()), stamp]).encode()).hexdigest()[:12]
    folder = Path(folder).resolve() / f"models-{key}"
    out = []
    for line in lines:
        if line.startswith(".include") and line.endswith("continuous/models_fet.spice"):
            source = Path(line.split(None, 1)[1])
            target = folder / source.name
            if not target.exists():
                folder.mkdir(parents=True, exist_ok=True)
                temporary = target.with_suffix(f".tmp{os.getpid()}")
                temporary.write_text(prune(source.read_text(), used))
                temporary.replace(target)
            line = f".include {target}"
        out.append(line)
    return out
