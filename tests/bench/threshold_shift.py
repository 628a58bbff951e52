"""Delay of sky130_fd_sc_hd__clkinv_4 with and without a threshold shift on its four NMOS, on both edges."""
import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from clover_sigma import cli, header, kit, nominal  # noqa: E402
from clover_sigma.pool import Pool  # noqa: E402

POINTS = [(0.01, 0.0005), (0.122474, 0.0197837), (1.5, 0.0005), (1.5, 0.0197837)]
NMOS = ("x1", "x2", "x5", "x7")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--shift", type=float, default=0.01, help="delvto step in volts")
    arguments = parser.parse_args()
    config = cli.load_config()
    read = header.read_header(kit.shipped_liberty("sky130_fd_sc_hd", "tt_025C_1v80"), ["sky130_fd_sc_hd__clkinv_4"])
    cell = read.cells["sky130_fd_sc_hd__clkinv_4"]
    path = cli.netlist("sky130_fd_sc_hd", "clkinv_4", ROOT / "build/extracted")
    text = path.read_text()
    models = kit.pruned_section("tt", [(text, str(path))], ROOT / "build/models")
    points = [nominal.point_of(read, slew, load) for slew, load in POINTS]
    plain = nominal.job("plain", cell, read, text, str(path), models, "tt", 1, 1, points, config["engine"],
                        config["corner"]["tt_025C_1v80"])
    moved = dataclasses.replace(plain, name="moved", alters=tuple(
        f"alter @m.x0.{name}.msky130_fd_pr__nfet_01v8[delvto]={arguments.shift}" for name in NMOS))
    pool = Pool(ROOT / "build/run/threshold-shift", 2, 4)
    try:
        found = pool.run([plain, moved])
    finally:
        pool.close()

    print(f"| input transition (ns) | load (pF) | d cell_fall (ps) | d cell_rise (ps) | rise over fall |")
    print("|---|---|---|---|---|")
    for number, (slew, load) in enumerate(POINTS):
        fall, rise = (1e12 * (found["moved"]["delay"][0, 0, edge, number] - found["plain"]["delay"][0, 0, edge, number])
                      for edge in (0, 1))
        print(f"| {slew:g} | {load:g} | {fall:+.3f} | {rise:+.3f} | {rise / fall:+.3f} |")


if __name__ == "__main__":
    main()
