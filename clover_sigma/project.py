import subprocess
import tomllib
from pathlib import Path

from .errors import CharacterisationError, InputError

ROOT = Path(__file__).resolve().parent.parent


def load_config(path=None):
    with open(path or ROOT / "config/project.toml", "rb") as handle:
        return tomllib.load(handle)


def built_cells(config, library):
    """The built cells of one library, less those that wait for a run in [built.waiting]."""
    return [cell for cell in config["built"]["cells"] if cell not in config["built"].get("waiting", {}).get(library, [])]


def sigma_flops(config, library):
    """The flops of one library whose clocked and clear arcs carry sigma, as [flop] sigma_libraries names them."""
    if library not in config.get("flop", {}).get("sigma_libraries", []):
        return []
    return list(config["built"].get("flops", []))


def full_name(library, cell):
    return f"{library}__{cell}"


def netlist(library, cell, folder):
    """The extracted netlist that signoff simulates, made by signoff extract when it is missing."""
    name = full_name(library, cell)
    path = Path(folder) / f"{name}.spice"
    if not path.exists():
        configuration = ROOT / f"signoff/{library}.toml"
        done = subprocess.run(["signoff", "extract", str(configuration), name], cwd=ROOT, capture_output=True, text=True)
        if done.returncode or not path.exists():
            raise CharacterisationError(f"{path}: signoff extract did not write it: {done.stdout[-400:]}{done.stderr[-400:]}")
    return path


def chunked(points, size):
    """The points in runs of at most size, in their order; one run per deck."""
    if not isinstance(size, int) or size < 1:
        raise InputError(f"config/project.toml: points per deck must be a whole number of one or more, not {size!r}")
    return [points[start:start + size] for start in range(0, len(points), size)]


def output_name(library, corner):
    return f"{library}__{corner}__lvf.lib"
