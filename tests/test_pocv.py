import re
import subprocess

import numpy as np
import pytest

from clover_sigma import header, interpolate, kit, liberty, model
from conftest import ROOT

LIBRARY = "liberty/tt_025C_1v80/unfiltered/sky130_fd_sc_hd__tt_025C_1v80__lvf.lib"
CELL = "sky130_fd_sc_hd__clkinv_4"
SLEW, LOAD = 0.05, 0.005        # off the grid in both axes
TOLERANCE = 2e-7                # ns, report_checks -digits 7
NETLIST = f"""module top (a, y);
  input a;
  output y;
  {CELL} u1 (.A(a), .Y(y));
endmodule
"""

# SIGMA ON ITS OWN INDEX
FIRST_LINE = "/* Written by tests/test_pocv.py: clkinv_4 with sigma on its own index; do not edit */"
DROPPED_SLEWS, ADDED_SLEWS = (0.08780345, 0.2023925), (0.375, 1.3)
DROPPED_LOADS, ADDED_LOADS = (0.003754785, 0.043599), (0.009, 0.65)
SCALES = {"cell_rise": 1.0, "cell_fall": 1.7, "rise_transition": 1.3, "fall_transition": 2.1}
INSIDE = (0.15, 0.03)           # off the grid of both indices, in other intervals of each
LAST = (1.4, 0.7)               # last interval of the sigma index in both axes


def sigma_formula(slew, load, scale):
    """Rises in both axes, so every entry differs, and the cross and root terms keep it off any plane."""
    return scale * (1.0e-4 + 4.0e-3 * slew + 1.2e-2 * load + 2.0e-2 * slew * load + 1.0e-3 * np.sqrt(slew))


def own_index(index, dropped, added):
    kept = [value for value in index if not any(np.isclose(value, drop, rtol=1e-9, atol=0) for drop in dropped)]
    assert len(kept) == len(index) - len(dropped)
    return np.array(sorted(kept + list(added)))


def run_sta(tmp_path, library, quantile, slew, load):
    """Arrivals at y for both edges through one clkinv_4, in a POCV sta process of its own."""
    (tmp_path / "top.v").write_text(NETLIST)
    script = tmp_path / f"pocv_{quantile}_{slew}_{load}.tcl"
    script.write_text(f"""read_liberty {library}
read_verilog {tmp_path / 'top.v'}
link_design top
sta::set_pocv_mode normal
sta::set_pocv_quantile {quantile}
create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports a]
set_output_delay 0 -clock clk [get_ports y]
set_input_transition {slew} [get_ports a]
set_load {load} [get_ports y]
report_checks -rise_to [get_ports y] -digits 7
report_checks -fall_to [get_ports y] -digits 7
""")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-4000:]
    complaints = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert not complaints, "\n".join(complaints)
    # each report prints the arrival twice, the second time negated under the required time
    found = [re.search(r"^\s*(\S+)\s+data arrival time", report, re.M) for report in done.stdout.split("Startpoint:")[1:]]
    assert len(found) == 2 and all(found), done.stdout[-4000:]
    return {"rise": float(found[0][1]), "fall": float(found[1][1])}


@pytest.mark.parametrize("edge, table", [("fall", "cell_fall"), ("rise", "cell_rise")])
def test_pocv_sigma_equals_our_lookup(root, tmp_path, edge, table):
    tables = header.read_tables(root / LIBRARY, [CELL])[CELL]["A-Y"]
    ours = interpolate.bilinear(*tables[f"ocv_sigma_{table}"], SLEW, LOAD, table)
    nominal = interpolate.bilinear(*tables[table], SLEW, LOAD, table)
    plain = run_sta(tmp_path, root / LIBRARY, 0, SLEW, LOAD)[edge]
    one = run_sta(tmp_path, root / LIBRARY, 1, SLEW, LOAD)[edge]
    assert plain == pytest.approx(nominal, abs=TOLERANCE)
    assert one - plain == pytest.approx(ours, abs=TOLERANCE), (edge, one - plain, ours)


@pytest.fixture(scope="module")
def own_index_library(tmp_path_factory):
    """The committed clkinv_4 written again by our writer, its sigma tables on an index of their own."""
    source = ROOT / LIBRARY
    shipped = header.read_header(kit.shipped_liberty("sky130_fd_sc_hd", "tt_025C_1v80"), [CELL])
    tables = header.read_tables(source, [CELL])[CELL]
    capacitance = header.read_capacitance(source, [CELL])[CELL]
    result = liberty.result_from_tables(shipped.cells[CELL], tables, capacitance, str(source))
    (arc,) = result.arcs

    arc.sigma_index_1 = own_index(arc.index_1, DROPPED_SLEWS, ADDED_SLEWS)
    arc.sigma_index_2 = own_index(arc.index_2, DROPPED_LOADS, ADDED_LOADS)
    slews, loads = np.meshgrid(arc.sigma_index_1, arc.sigma_index_2, indexing="ij")
    arc.sigma = {name: sigma_formula(slews, loads, scale) for name, scale in SCALES.items()}

    path = tmp_path_factory.mktemp("own_index") / "clkinv_4_own_index.lib"
    liberty.write_library(shipped, [result], path, FIRST_LINE)
    return path


def test_sigma_index_differs_in_both_axes(own_index_library):
    tables = header.read_tables(own_index_library, [CELL])[CELL]["A-Y"]
    for name in model.TIMING_TABLES:
        delay_1, delay_2, _ = tables[name]
        sigma_1, sigma_2, sigma = tables[model.SIGMA_PREFIX + name]
        assert sigma_1 != delay_1 and sigma_2 != delay_2, name
        assert len(sigma_1) == len(delay_1) and len(sigma_2) == len(delay_2), name
        entries = [value for row in sigma for value in row]
        assert len(set(entries)) == len(entries), name
    read = header.read_header(own_index_library, [CELL])
    (group,) = read.cells[CELL].pin("Y").timing
    assert group.templates["ocv_sigma_cell_rise"] == "lvf_sigma_11x13"


@pytest.mark.parametrize("point", [INSIDE, LAST], ids=["inside", "last"])
def test_pocv_reads_sigma_on_its_own_index(own_index_library, tmp_path, point):
    slew, load = point
    tables = header.read_tables(own_index_library, [CELL])[CELL]["A-Y"]

    # where the point lies on each index
    for index, value in ((tables["cell_rise"][0], slew), (tables["cell_rise"][1], load),
                         (tables["ocv_sigma_cell_rise"][0], slew), (tables["ocv_sigma_cell_rise"][1], load)):
        assert not np.any(np.isclose(index, value, rtol=1e-6, atol=0)), (index, value)
    if point == LAST:
        sigma_1, sigma_2, _ = tables["ocv_sigma_cell_rise"]
        assert interpolate.interval(sigma_1, slew, "slew") == len(sigma_1) - 2 and sigma_1[-2] < slew < sigma_1[-1]
        assert interpolate.interval(sigma_2, load, "load") == len(sigma_2) - 2 and sigma_2[-2] < load < sigma_2[-1]

    plain = run_sta(tmp_path, own_index_library, 0, slew, load)
    one = run_sta(tmp_path, own_index_library, 1, slew, load)
    for edge in ("rise", "fall"):
        table = f"cell_{edge}"
        delay_1, delay_2, nominal_values = tables[table]
        sigma_1, sigma_2, sigma_values = tables[model.SIGMA_PREFIX + table]
        nominal = interpolate.bilinear(delay_1, delay_2, nominal_values, slew, load, table)
        ours = interpolate.bilinear(sigma_1, sigma_2, sigma_values, slew, load, table)
        # a tool that read the sigma values on the delay index would land here
        wrong = interpolate.bilinear(delay_1, delay_2, sigma_values, slew, load, table)
        assert abs(wrong - ours) > 100 * TOLERANCE, (edge, wrong, ours)

        assert plain[edge] == pytest.approx(nominal, abs=TOLERANCE), (edge, plain[edge], nominal)
        assert one[edge] - plain[edge] == pytest.approx(ours, abs=TOLERANCE), (edge, one[edge] - plain[edge], ours)
