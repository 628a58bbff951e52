import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from clover_sigma.model import Cell, Header, PgPin, Pin, TimingGroup, TIMING_TABLES  # noqa: E402


def thresholds(lower=20, upper=80, middle=50):
    found = {}
    for edge in ("rise", "fall"):
        found[f"input_threshold_pct_{edge}"] = middle
        found[f"output_threshold_pct_{edge}"] = middle
        found[f"slew_lower_threshold_pct_{edge}"] = lower
        found[f"slew_upper_threshold_pct_{edge}"] = upper
    return found


def made_header(derate=1.0, cells=None):
    return Header("testlib", "tests/cases", "1ns", "1V", "1mA", "1kohm", "1nW", (1.0, "pf"), thresholds(), derate,
                  {}, {"typical": {"voltage": 1.8}}, "typical", [], [], [], {}, cells or {})


def made_cell(name, inputs, function, groups, index_1, index_2):
    """A cell with supplies as the kit's, the given inputs, and output Y."""
    timing = [TimingGroup(related, sense, "combinational", when, {table: (index_1, index_2) for table in TIMING_TABLES})
              for related, sense, when in groups]
    pg_pins = [PgPin("VGND", "primary_ground", "VGND"), PgPin("VNB", "pwell", "VNB"),
               PgPin("VPB", "nwell", "VPB"), PgPin("VPWR", "primary_power", "VPWR")]
    pins = [Pin(pin, "input") for pin in inputs] + [Pin("Y", "output", function, timing=timing)]
    return Cell(name, 1.0, pg_pins=pg_pins, pins=pins, source="tests/cases")


@pytest.fixture
def root():
    return ROOT


# HD DFRTP_1 WITH MADE-UP NOMINAL TABLES
@pytest.fixture(scope="module")
def shipped():
    """The shipped header of hd dfrtp_1, its side states, and nominal tables on the first two kit points of each
    axis with side state k at (k + 1) x 100 ps; a test module that has a fixture of this name uses its own."""
    import numpy as np

    from clover_sigma import flop, kit, nominal
    from clover_sigma import header as header_reader

    name = "sky130_fd_sc_hd__dfrtp_1"
    header = header_reader.read_header(kit.shipped_liberty("sky130_fd_sc_hd", "tt_025C_1v80"), [name])
    cell = header.cells[name]
    cell_states = flop.states(cell)
    slews, loads = (axis[:2] for axis in flop.arc_axes(cell))
    points = [nominal.point_of(header, slew, load) for slew in slews for load in loads]
    delays = np.arange(1, 7) * 100e-12
    measured = {point: (delays, delays / 2) for point in points}
    result = flop.tables(cell, header, cell_states, slews, loads, measured)
    return {"header": header, "cell": cell, "states": cell_states, "result": result, "points": points}
