import hashlib
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from . import kit
from .errors import CharacterisationError, InputError

DECKS = Path(__file__).resolve().parent.parent / "decks"
PMOS = ("pfet_01v8", "pfet_01v8_hvt")
PLAIN = ("special_nfet_01v8",)      # two bins only, so the law is the area term alone
HELD_OUT_PERCENT = 10.0


@dataclass(frozen=True)
class Size:
    kind: str                # nfet_01v8, pfet_01v8_hvt, pfet_01v8, special_nfet_01v8
    width: float             # um, one finger
    length: float            # um

    @property
    def model(self):
        return f"sky130_fd_pr__{self.kind}"

    @property
    def device(self):
        """The BSIM4 instance inside the kit's subcircuit."""
        return f"msky130_fd_pr__{self.kind}"

    @property
    def label(self):
        return f"{self.kind} {self.width:g}/{self.length:g}"

    @property
    def pmos(self):
        return self.kind in PMOS


# DECKS
@dataclass
class PairJob:
    """One deck of pairs of one size, run at one operating point."""
    name: str
    size: Size
    text: str
    pairs: int
    overdrive: float         # |Vgs| above the pairs' mean |vth|, V
    vds: float
    gate_start: float        # |Vgs| of the first operating point, where vth is read to set the bias
    alters: tuple = field(default_factory=tuple)

    @property
    def key(self):
        from .pool import portable

        source = hashlib.sha1(Path(__file__).read_bytes()).hexdigest()
        text = json.dumps([source, portable(self.text), self.overdrive, self.vds, self.gate_start, list(self.alters)])
        return hashlib.sha1(text.encode()).hexdigest()[:20]


def deck_text(name, size, pairs, seed, models, section, temp, vds, gate):
    """The pair deck; a PMOS pair has its gate and drain below its source and bulk, which sit at ground."""
    sign = -1 if size.pmos else 1
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("pair.sp").render(
        name=name, pairs=pairs, model=size.model, device=size.device, width=f"{size.width:g}",
        length=f"{size.length:g}", section=section, models=models, seed=seed, temp=temp,
        vgs=f"{sign * gate:.6g}", vds=f"{sign * vds:.6g}")


def model_lines(size, section, folder):
    """The kit section with only the bins that this size selects."""
    line = f"X0 d g s b {size.model} w={size.width:g} l={size.length:g}"
    return kit.pruned_section(section, [(line, size.label)], folder)


def seed(base, size, deck):
    text = f"{base}:{size.kind}:{size.width:g}:{size.length:g}:{deck}".encode()
    return int.from_bytes(hashlib.sha256(text).digest()[:4], "big") % 2_000_000_000 + 1


def run_pair_job(job):
    """vth, id and gm of both devices of every pair, each [pair, device], after the gate is set from the mean vth."""
    from .pool import _ENGINE
    from .ngspice import resident_megabytes

    engine = _ENGINE
    where = f"deck {job.name}, {job.size.label}"
    (engine.folder / f"{job.name}.sp").write_text(job.text)
    engine.load(job.text, where)
    sign = -1 if job.size.pmos else 1
    try:
        for alter in job.alters:
            engine.command(alter)
        engine.run("op", where)
        first = _read(engine, job, "vth", where)
        gate = float(np.mean(np.abs(first))) + job.overdrive
        engine.command(f"alter vgate dc = {sign * gate:.6g}")
        engine.run("op", where)
        found = {quantity: _read(engine, job, quantity, where) for quantity in ("vth", "id", "gm")}
    finally:
        engine.free()
    found["gate"] = np.array(gate)
    found["megabytes"] = np.array(resident_megabytes())
    return found


def _read(engine, job, quantity, where):
    values = np.zeros((job.pairs, 2))
    for pair in range(job.pairs):
        for side, letter in enumerate("ab"):
            name = f"@m.x{letter}{pair}.{job.size.device}[{quantity}]"
            vector = engine.vector(name, f"{where}, pair {pair}")
            if len(vector) != 1 or not np.isfinite(vector[0]):
                raise CharacterisationError(f"{where}, pair {pair}: {name} is not one finite value")
            values[pair, side] = vector[0]
    return values


# READOUT
def pair_sigma(vth, where):
    """Sample standard deviation (n - 1) of the pairs' threshold difference. vth: [pair, device], V."""
    vth = np.asarray(vth, float)
    if vth.ndim != 2 or vth.shape[1] != 2:
        raise InputError(f"{where}: threshold data must hold two devices a pair, it has shape {vth.shape}")
    if len(vth) < 3:
        raise InputError(f"{where}: {len(vth)} pairs are too few for a sigma")
    if not np.all(np.isfinite(vth)):
        raise InputError(f"{where}: a threshold is not a finite number")
    return float(np.std(vth[:, 0] - vth[:, 1], ddof=1))


def current_readout(current, gm, where):
    """Sigma of the pairs' drain-current difference over the mean gm: the Vgs shift that a current readout gives."""
    current, gm = np.asarray(current, float), np.asarray(gm, float)
    if current.shape != gm.shape or current.ndim != 2 or current.shape[1] != 2:
        raise InputError(f"{where}: drain current and gm must be [pair, device] of one shape")
    if len(current) < 3:
        raise InputError(f"{where}: {len(current)} pairs are too few for a sigma")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(gm)) and np.all(np.abs(gm) > 0)):
        raise InputError(f"{where}: a drain current or gm is not a finite, non-zero number")
    return float(np.std((current[:, 0] - current[:, 1]) / gm.mean(axis=1), ddof=1))


def correlation(vth, where="pairs"):
    """Correlation of the two devices' thresholds over the pairs."""
    vth = np.asarray(vth, float)
    if vth.ndim != 2 or vth.shape[1] != 2 or len(vth) < 3 or not np.all(np.isfinite(vth)):
        raise InputError(f"{where}: a correlation needs finite thresholds of two devices over three or more pairs")
    # pairs without mismatch have no spread, and their correlation is undefined rather than an error
    with np.errstate(invalid="ignore", divide="ignore"):
        return float(np.corrcoef(vth[:, 0], vth[:, 1])[0, 1])


# LAW
@dataclass(frozen=True)
class Law:
    """Pair sigma A_VT / sqrt(W L) (1 + c_L / L) (1 + c_W / W) (1 + c_A / (W L)), V and um."""
    kind: str
    area: float              # A_VT, V um
    length: float = 0.0      # c_L, um
    width: float = 0.0       # c_W, um
    corner: float = 0.0      # c_A, um2

    def pair(self, width, length):
        return (self.area / math.sqrt(width * length) * (1 + self.length / length) * (1 + self.width / width)
                * (1 + self.corner / (width * length)))

    def device(self, width, length):
        """One device's own threshold sigma, the pair's over sqrt(2)."""
        return self.pair(width, length) / math.sqrt(2)


def _shape(width, length, terms):
    length_term, width_term, corner_term = terms
    return (1 + length_term / length) * (1 + width_term / width) * (1 + corner_term / (width * length)) \
        / np.sqrt(width * length)


def fit(kind, sizes, sigmas, plain=False, iterations=200):
    """The law of least relative error over the given sizes (Size) and pair sigmas (V)."""
    width = np.array([size.width for size in sizes], float)
    length = np.array([size.length for size in sizes], float)
    sigmas = np.asarray(sigmas, float)
    if len(sizes) != len(sigmas) or not len(sizes):
        raise InputError(f"{kind}: {len(sizes)} sizes and {len(sigmas)} sigmas cannot be fitted")
    if not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise InputError(f"{kind}: a pair sigma is zero, negative or not finite, so no law can be fitted to it")

    def area_for(terms):
        # the best A_VT for fixed terms in closed form: minimise sum (A g / s - 1)^2
        ratio = _shape(width, length, terms) / sigmas
        return float(np.sum(ratio) / np.sum(ratio ** 2))

    if plain:
        return Law(kind, area_for((0.0, 0.0, 0.0)))
    if len(sizes) < 5:
        raise InputError(f"{kind}: {len(sizes)} fitting sizes are too few for four terms")

    # Gauss-Newton on the relative residual, with the area term solved at each step
    terms = np.zeros(3)
    for _ in range(iterations):
        area = area_for(terms)
        residual = area * _shape(width, length, terms) / sigmas - 1
        jacobian = np.empty((len(sizes), 3))
        for column in range(3):
            step = np.zeros(3)
            step[column] = 1e-6
            jacobian[:, column] = (area * _shape(width, length, terms + step) / sigmas - 1 - residual) / 1e-6
        change, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        scale = 1.0
        before = np.sum(residual ** 2)
        while scale > 1e-6:
            trial = terms + scale * change
            if np.all(1 + trial[0] / length > 0) and np.all(1 + trial[1] / width > 0) \
                    and np.all(1 + trial[2] / (width * length) > 0):
                after = np.sum((area_for(trial) * _shape(width, length, trial) / sigmas - 1) ** 2)
                if after <= before:
                    break
            scale /= 2
        else:
            break
        terms = trial
        if np.max(np.abs(scale * change)) < 1e-10:
            break
    return Law(kind, area_for(terms), *map(float, terms))


def held_out_errors(law, sizes, sigmas):
    """[(size, measured V, predicted V, error percent)] with the error as law over measured, minus one.

    A measured sigma of zero, as a deck without mismatch gives, is an infinite error and so a miss.
    """
    found = []
    for size, sigma in zip(sizes, sigmas):
        if not np.isfinite(sigma) or sigma < 0:
            raise InputError(f"{size.label}: a held-out pair sigma of {sigma} V cannot be judged")
        predicted = law.pair(size.width, size.length)
        error = 100 * (predicted / sigma - 1) if sigma > 0 else math.inf
        found.append((size, float(sigma), predicted, error))
    return found


def passes(error, percent=HELD_OUT_PERCENT):
    return abs(error) <= percent


def worst(errors):
    """The held-out entry of greatest absolute error."""
    if not errors:
        raise InputError("no held-out size to judge")
    return max(errors, key=lambda entry: abs(entry[3]))


# SENSITIVITY MOVES
def delvto_alter(path, nominal, move):
    """The alter command that puts a device's threshold move on top of its own nominal delvto.

    path is the BSIM4 instance (m.x0.msky130_fd_pr__nfet_01v8). A positive move raises vth in the signed sense,
    so it lowers |Vth| of a PMOS.
    """
    if not (math.isfinite(nominal) and math.isfinite(move)):
        raise CharacterisationError(f"{path}: delvto {nominal} and move {move} must be finite")
    return f"alter @{path}[delvto] = {nominal + move:.9g}"


def covariance_term(sensitivities, sigmas, correlation_matrix):
    """Sum over pairs i != j of s_i s_j rho_ij sigma_i sigma_j, the method of moments' second term."""
    terms = np.asarray(sensitivities, float) * np.asarray(sigmas, float)
    rho = np.asarray(correlation_matrix, float)
    if rho.shape != (len(terms), len(terms)):
        raise CharacterisationError(f"a correlation matrix of shape {rho.shape} does not fit {len(terms)} devices")
    off = rho - np.diag(np.diag(rho))
    return float(terms @ off @ terms)


def device_correlation(count):
    """The correlation of the devices' threshold draws: none, because each instance draws its own AGAUSS."""
    return np.eye(count)


# WRITTEN LAW
def write_law(path, laws, first_line):
    lines = [f"# {first_line}"]
    for law in laws:
        lines += ["", f"[{law.kind}]", f"area = {law.area:.9g}          # A_VT of a pair, V um",
                  f"length = {law.length:.9g}", f"width = {law.width:.9g}", f"corner = {law.corner:.9g}"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_law(path):
    """{kind: Law} from a written law file."""
    import tomllib

    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not TOML ({error})") from error
    laws = {}
    for kind, entry in table.items():
        try:
            values = [float(entry[name]) for name in ("area", "length", "width", "corner")]
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path}: [{kind}] needs numbers area, length, width and corner") from None
        if not all(math.isfinite(value) for value in values) or values[0] <= 0:
            raise InputError(f"{path}: [{kind}] holds a value that is not finite, or an area that is not positive")
        laws[kind] = Law(kind, *values)
    if not laws:
        raise InputError(f"{path}: no law")
    return laws


def device_sigma(laws, model, width, length):
    """A device's own threshold sigma in V, for a kit model name such as sky130_fd_pr__nfet_01v8."""
    kind = model.removeprefix("sky130_fd_pr__")
    if kind not in laws:
        raise InputError(f"{model}: the mismatch law has no kind {kind}")
    return laws[kind].device(width, length)


# READOUT CHECK
def readout_text(sizes, models, temp, vds, gate):
    """A nominal deck with one device of each size, each on its own gate source, all at |Vds| = vds."""
    lines = ["* clover-sigma readout deck: one device of each size, nominal section", *models, f".temp {temp}",
             f"vdrainn drainn 0 {vds:.6g}", f"vdrainp drainp 0 {-vds:.6g}"]
    for number, size in enumerate(sizes):
        sign, side = (-1, "p") if size.pmos else (1, "n")
        lines += [f"vgate{number} gate{number} 0 {sign * gate:.6g}",
                  f"xd{number} drain{side} gate{number} 0 0 {size.model} w={size.width:g} l={size.length:g}"]
    return "\n".join(lines + [".end"]) + "\n"


def threshold_moves(text, sizes, moves, overdrive):
    """vth, id and gm of every device at its nominal delvto and with each move (V, one a size) and its negative put
    on top of it, every gate set to |vth| + overdrive first. Runs in a pool worker."""
    from .pool import _ENGINE

    engine = _ENGINE
    engine.load(text, "readout deck")
    paths = [f"m.xd{number}.{size.device}" for number, size in enumerate(sizes)]

    def read(quantity, label):
        values = []
        for number, path in enumerate(paths):
            engine.command(f"let value{number} = @{path}[{quantity}]")
            values.append(float(engine.vector(f"value{number}", f"readout deck, {label}, {path}")[0]))
        return np.array(values)

    found = {}
    try:
        engine.run("op", "readout deck")
        found["delvto"] = read("delvto", "nominal delvto")
        for number, (size, vth) in enumerate(zip(sizes, read("vth", "first operating point"))):
            engine.command(f"alter vgate{number} dc = {(-1 if size.pmos else 1) * (abs(vth) + overdrive):.6g}")
        for label, factor in (("nominal", 0.0), ("plus", 1.0), ("minus", -1.0)):
            for path, base, move in zip(paths, found["delvto"], moves):
                engine.command(delvto_alter(path, base, factor * move))
            engine.run("op", f"readout deck, {label}")
            for quantity in ("vth", "id", "gm"):
                found[f"{label}_{quantity}"] = read(quantity, label)
    finally:
        engine.free()
    return found


def nominal_delvto(text, sizes):
    """Each size's own delvto in the section of a readout deck, V. Runs in a pool worker."""
    from .pool import _ENGINE

    engine = _ENGINE
    engine.load(text, "delvto deck")
    found = []
    try:
        engine.run("op", "delvto deck")
        for number, size in enumerate(sizes):
            path = f"m.xd{number}.{size.device}"
            engine.command(f"let value{number} = @{path}[delvto]")
            found.append(float(engine.vector(f"value{number}", f"delvto deck, {path}")[0]))
    finally:
        engine.free()
    return np.array(found)
