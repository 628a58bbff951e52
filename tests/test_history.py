import math
import re
import string
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from clover_sigma import header, interpolate, kit, measure, nominal, pending, project
from clover_sigma.pool import Pool, run_job

TEMPLATE = Path(__file__).resolve().parent / "cases/mux2_history.sp"
WRITTEN = project.ROOT / "liberty/tt_025C_1v80/unfiltered/sky130_fd_sc_hdll__tt_025C_1v80__lvf.lib"
LIBRARY, CELL = "sky130_fd_sc_hdll", "mux2_1"
NAME = project.full_name(LIBRARY, CELL)
SLEW_NS, LOAD_PF = 0.0230506, 0.0006861
SEGMENT = "S->X [A0=1 A1=0]"
HISTORY_EDGE_NS = 0.4       # start of the falling S edge, after a rising one at the lead
MEASURES = ("delay", "inner")


class BatchError(RuntimeError):
    pass


# DECK HELPERS
def render(values, template=TEMPLATE):
    try:
        return string.Template(template.read_text()).substitute(values)
    except KeyError as error:
        raise BatchError(f"{template}: no value for ${error.args[0]}") from None


def read_measure(output, name, deck):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise BatchError(f"{deck}: ngspice printed {len(found)} values of the measurement {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BatchError(f"{deck}: the measurement {name} reads {found[0]!r}, not a number")
    return value


def run_deck(text, path):
    """{measurement: value} of one deck run by ngspice in batch mode, and its printed output under "output"."""
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True, timeout=300)
    if done.returncode:
        raise BatchError(f"{path}: ngspice stopped with exit code {done.returncode} before the measurement "
                         f"{MEASURES[0]}: {done.stderr[-600:]}")
    found = {name: read_measure(done.stdout, name, path) for name in MEASURES}
    found["output"] = done.stdout
    return found


def table_entry(index_1, index_2, values, slew, load, where):
    """(value, how it was found) of a table at one point: the entry when the point is on the index."""
    rows = [number for number, value in enumerate(index_1) if math.isclose(value, slew, rel_tol=1e-9)]
    columns = [number for number, value in enumerate(index_2) if math.isclose(value, load, rel_tol=1e-9)]
    if rows and columns:
        return values[rows[0]][columns[0]], "the entry"
    return interpolate.bilinear(index_1, index_2, values, slew, load, where), "interpolated bilinearly, off the index,"


# CELL AND POINT
@dataclass
class Case:
    netlist: Path
    text: str
    models: list
    library: object
    settings: dict
    corner: dict
    point: tuple
    folder: Path

    @property
    def thresholds(self):
        return measure.Thresholds.from_header(self.library)

    def values(self, history, netlist=True):
        """Template values for S falling from rest, or after a rising S edge when history is set."""
        slew, load = self.point
        vdd, lead = self.corner["vdd"], self.settings["lead_ns"] * 1e-9
        rise, fall = self.thresholds.ramp(slew, "rise"), self.thresholds.ramp(slew, "fall")
        thalf = max(rise, fall) + self.settings["settle_ns"] * 1e-9 + self.settings["settle_ns_per_pf"] * 1e-9 / 1e-12 * load
        edge = HISTORY_EDGE_NS * 1e-9 if history else lead
        points = [(0, vdd), (edge, vdd), (edge + fall, 0)]
        if history:
            points = [(0, 0), (lead, 0), (lead + rise, vdd)] + points[1:]
        return {"models": "\n".join(self.models), "netlist": self.text.strip() if netlist else "",
                "temp": self.corner["temp"], "vdd": vdd, "load": f"{load:.9g}",
                "wave": " ".join(f"{time:.9g} {volts:g}" for time, volts in points),
                "step": f"{thalf / self.settings['steps_per_half']:.6g}", "stop": f"{edge + thalf:.6g}",
                "edge": f"{edge:.9g}", "launch": self.thresholds.input_fall * vdd,
                "arrive": self.thresholds.output_rise * vdd}


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("history")
    config = project.load_config()
    corner = config["corner"]["tt_025C_1v80"]
    path = project.netlist(LIBRARY, CELL, project.ROOT / "build/extracted")
    text = path.read_text()
    library = header.read_header(kit.shipped_liberty(LIBRARY, "tt_025C_1v80"), [NAME])
    models = kit.pruned_section(corner["nominal_section"], [(text, str(path))], folder / "models")
    return Case(path, text, models, library, config["engine"], corner, nominal.point_of(library, SLEW_NS, LOAD_PF), folder)


@pytest.fixture(scope="module")
def from_rest(case):
    return run_deck(render(case.values(history=False)), case.folder / "rest.sp")


# ENGINE AGAINST NGSPICE
def test_engine_matches_ngspice_from_rest(case, from_rest):
    job = nominal.job("history", case.library.cells[NAME], case.library, case.text, str(case.netlist), case.models,
                      case.corner["nominal_section"], 1, 1, [case.point], case.settings, case.corner)
    found = Pool(case.folder / "run", 1, 1).call(run_job, job)
    number = [segment.label for segment in job.segments].index(SEGMENT)
    edge = nominal.edge_of(job.segments[number], "rise")
    assert edge == 1, f"{SEGMENT}: X should rise on a falling S"
    ours, second = found["delay"][0, number, edge, 0], from_rest["delay"]
    assert abs(ours / second - 1) < 0.01, f"engine {ours * 1e12:.2f} ps, ngspice from rest {second * 1e12:.2f} ps"


# HISTORY
def test_earlier_edge_leaves_smdna0_low_and_the_edge_fast(case, from_rest):
    after = run_deck(render(case.values(history=True)), case.folder / "history.sp")
    assert after["delay"] < 0.95 * from_rest["delay"], \
        f"after a rising S {after['delay'] * 1e12:.2f} ps, from rest {from_rest['delay'] * 1e12:.2f} ps"
    assert from_rest["inner"] - after["inner"] >= 0.3, \
        f"smdna0 before the edge: {from_rest['inner']:.3f} V from rest, {after['inner']:.3f} V after a rising S"


# WRITTEN LIBRARY
def test_written_library_holds_the_delay_from_rest(from_rest):
    written = header.read_header(WRITTEN, [NAME])
    seconds, _ = nominal.units(written)
    label = pending.arc_label("X", "S", "(A0&!A1)")
    index_1, index_2, values = header.read_tables(WRITTEN, [NAME])[NAME][label]["cell_rise"]
    entry, how = table_entry(index_1, index_2, values, SLEW_NS, LOAD_PF, f"{WRITTEN} {label} cell_rise")
    entry *= seconds
    assert abs(entry / from_rest["delay"] - 1) < 0.01, \
        (f"{label} cell_rise at ({SLEW_NS}, {LOAD_PF}), {how}, is {entry * 1e12:.2f} ps, "
         f"ngspice from rest gives {from_rest['delay'] * 1e12:.2f} ps")


# MISSING AND GARBLED INPUT
def test_deck_without_its_netlist_fails(case):
    path = case.folder / "no_netlist.sp"
    with pytest.raises(BatchError, match=rf"{re.escape(str(path))}.*measurement delay"):
        run_deck(render(case.values(history=False, netlist=False)), path)


def test_template_without_a_value_fails(case):
    values = case.values(history=False)
    del values["netlist"]
    with pytest.raises(BatchError, match=rf"{re.escape(str(TEMPLATE))}: no value for \$netlist"):
        render(values)


@pytest.mark.parametrize("name", MEASURES)
def test_output_without_the_measure_line_fails(from_rest, name):
    output = "\n".join(line for line in from_rest["output"].split("\n") if not line.strip().startswith(name))
    with pytest.raises(BatchError, match=rf"rest\.sp: ngspice printed 0 values of the measurement {name}"):
        read_measure(output, name, "rest.sp")


def test_failed_measure_fails(from_rest):
    # ngspice prints the whole .meas card with "failed!" when a crossing never comes, and carries on
    output = re.sub(r"^\s*delay\s*=.*$", " .meas tran delay trig v(s) val=0.9 td=5e-11 fall=1 targ v(x) val=2.5 "
                    "td=5e-11 rise=1 failed!", from_rest["output"], flags=re.M)
    with pytest.raises(BatchError, match=r"rest\.sp: ngspice printed 0 values of the measurement delay"):
        read_measure(output, "delay", "rest.sp")


@pytest.mark.parametrize("garbled", ["failed", "nan", "1.97e-10x"])
def test_garbled_measure_value_fails(from_rest, garbled):
    output = re.sub(r"^(\s*delay\s*=\s*)\S+", rf"\g<1>{garbled}", from_rest["output"], flags=re.M)
    with pytest.raises(BatchError, match=r"rest\.sp: the measurement delay reads"):
        read_measure(output, "delay", "rest.sp")


# TABLE LOOKUP
def test_table_entry_on_and_off_the_index():
    index_1, index_2 = [0.01, 0.02], [0.001, 0.002]
    values = [[1.0, 2.0], [3.0, 5.0]]
    assert table_entry(index_1, index_2, values, 0.02, 0.001, "table") == (3.0, "the entry")
    value, how = table_entry(index_1, index_2, values, 0.015, 0.0015, "table")
    assert value == pytest.approx(2.75) and how.startswith("interpolated")
