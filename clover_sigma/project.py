import fcntl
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


def named(cells, library, config=None):
    """The short names of one library's cells that a list of names names: a short name (clkinv_4) names the cell
    in every library, a full name (sky130_fd_sc_hdll__clkinv_4) in its own library alone. With config, a full name
    of a library that config does not hold fails."""
    found = []
    for cell in cells:
        if "__" in cell:
            owner, short = cell.split("__", 1)
            if config is not None and owner not in config["library"]:
                raise InputError(f"--cells {cell}: {owner} is not a library of config/project.toml "
                                 f"({', '.join(config['library'])})")
            if owner == library and short not in found:
                found.append(short)
        elif cell not in found:
            found.append(cell)
    return found


def unnamed(cells, libraries, every):
    """The full names of the cells of every that a list of names leaves out, library by library."""
    return [full_name(library, cell) for library in libraries for cell in every if cell not in named(cells, library)]


def netlist(library, cell, folder):
    """The extracted netlist that signoff simulates, made by signoff extract when it is missing."""
    name = full_name(library, cell)
    path = Path(folder) / f"{name}.spice"
    # signoff extract writes the file in place, so a second process must not read it half written
    Path(folder).mkdir(parents=True, exist_ok=True)
    with open(Path(folder) / ".extract.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not path.exists():
            configuration = ROOT / f"signoff/{library}.toml"
            done = subprocess.run(["signoff", "extract", str(configuration), name], cwd=ROOT, capture_output=True,
                                  text=True)
            if done.returncode or not path.exists():
                raise CharacterisationError(f"{path}: signoff extract did not write it: "
                                            f"{done.stdout[-400:]}{done.stderr[-400:]}")
    return path


def chunked(points, size):
    """The points in runs of at most size, in their order; one run per deck."""
    if not isinstance(size, int) or size < 1:
        raise InputError(f"config/project.toml: points per deck must be a whole number of one or more, not {size!r}")
    return [points[start:start + size] for start in range(0, len(points), size)]


def output_name(library, corner):
    return f"{library}__{corner}__lvf.lib"
