import numpy as np
import pytest

from clover_sigma import cli, kit, pelgrom
from clover_sigma.pool import Pool

CORNER = "tt_025C_1v80"


def cell_sizes(root):
    """Every (kind, W, L) that the release's extracted netlists use, read from the netlists."""
    config = cli.load_config()
    found = set()
    for library, entry in config["library"].items():
        for cell in entry["cells"]:
            path = cli.netlist(library, cell, root / "build/extracted")
            for device in kit.devices(path.read_text(), str(path)):
                found.add(pelgrom.Size(device.model.removeprefix("sky130_fd_pr__"), device.width, device.length))
    return sorted(found, key=lambda size: (size.kind, size.width, size.length))


@pytest.fixture(scope="module")
def moved(tmp_path_factory):
    """Nominal-deck readout at every cell size, for moves of 2 mV and of 3 sigma of the committed law."""
    sizes = cell_sizes(cli.ROOT)
    laws = pelgrom.read_law(cli.ROOT / f"liberty/{CORNER}/mismatch-law.{CORNER}.toml")
    folder = tmp_path_factory.mktemp("readout")
    lines = "\n".join(f"X{number} d g s b {size.model} w={size.width:g} l={size.length:g}" for number, size in enumerate(sizes))
    models = kit.pruned_section("tt", [(lines, "cell sizes")], folder / "models")
    text = pelgrom.readout_text(sizes, models, 25, 0.05, 0.9)
    found = {}
    for name, moves in (("2 mV", [0.002] * len(sizes)),
                        ("3 sigma", [3 * laws[size.kind].device(size.width, size.length) for size in sizes])):
        found[name] = (np.array(moves), Pool(folder / "run", 1, 1).call(pelgrom.threshold_moves, text, sizes, moves, 0.2))
    return sizes, found


def test_held_out_sizes_are_the_cells_own(root):
    config = cli.load_config()
    held_out = {size for kind, (_, sizes) in cli.pair_sizes(config).items() if kind != "special_nfet_01v8" for size in sizes}
    held_out |= {size for size in cli.pair_sizes(config)["special_nfet_01v8"][0]}
    cells = set(cell_sizes(root))
    # pfet_01v8 is used by no cell, so its held-out size is chosen; every other held-out size is a cell's
    assert {size for size in held_out if size.kind != "pfet_01v8"} == cells


@pytest.mark.parametrize("move", ["2 mV", "3 sigma"])
def test_vth_readout_returns_the_delvto_move(moved, move):
    sizes, found = moved
    moves, data = found[move]
    for label, sign in (("plus", 1), ("minus", -1)):
        shift = data[f"{label}_vth"] - data["nominal_vth"]
        for size, step, value in zip(sizes, moves, shift):
            # vth of a PMOS is reported as |Vth|, which a positive delvto lowers
            expected = -sign * step if size.pmos else sign * step
            assert value == pytest.approx(expected, rel=0.01), (size.label, move, label)


def test_moves_sit_on_the_nominal_delvto(moved):
    sizes, found = moved
    delvto = dict(zip(sizes, found["2 mV"][1]["delvto"]))
    assert delvto[pelgrom.Size("pfet_01v8_hvt", 1.0, 0.15)] == pytest.approx(-0.014, abs=5e-4)
    assert delvto[pelgrom.Size("nfet_01v8", 0.42, 0.15)] == 0


def test_current_readout_misses_the_move_of_the_high_vt_pmos(moved):
    # the readout the law does not use: a Vgs shift from the drain current at |Vds| = 50 mV
    sizes, found = moved
    moves, data = found["2 mV"]
    factor = np.abs((data["plus_id"] - data["nominal_id"]) / data["nominal_gm"] / moves)
    for size, value in zip(sizes, factor):
        if size.kind == "pfet_01v8_hvt" and size.length == 0.15:
            assert abs(value - 1) > 0.01, (size.label, value)
            assert 0.75 < value < 0.9, (size.label, value)
