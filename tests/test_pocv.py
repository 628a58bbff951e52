import re
import subprocess

import pytest

from clover_sigma import header, interpolate

LIBRARY = "liberty/tt_025C_1v80/unfiltered/sky130_fd_sc_hd__tt_025C_1v80__lvf.lib"
SLEW, LOAD = 0.05, 0.005        # off the grid in both axes
NETLIST = """module top (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__clkinv_4 u1 (.A(a), .Y(y));
endmodule
"""


def arrival(root, tmp_path, quantile, edge):
    """The arrival at y through one clkinv_4 in a POCV sta process of its own."""
    (tmp_path / "top.v").write_text(NETLIST)
    script = tmp_path / f"pocv_{quantile}_{edge}.tcl"
    script.write_text(f"""read_liberty {root / LIBRARY}
read_verilog {tmp_path / 'top.v'}
link_design top
sta::set_pocv_mode normal
sta::set_pocv_quantile {quantile}
create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports a]
set_output_delay 0 -clock clk [get_ports y]
set_input_transition {SLEW} [get_ports a]
set_load {LOAD} [get_ports y]
report_checks -{edge}_to [get_ports y] -digits 7
""")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = re.search(r"^\s*(\S+)\s+data arrival time", done.stdout, re.M)
    assert found, done.stdout[-2000:]
    return float(found[1])


@pytest.mark.parametrize("edge, table", [("fall", "cell_fall"), ("rise", "cell_rise")])
def test_pocv_sigma_equals_our_lookup(root, tmp_path, edge, table):
    tables = header.read_tables(root / LIBRARY, ["sky130_fd_sc_hd__clkinv_4"])["sky130_fd_sc_hd__clkinv_4"]["A-Y"]
    ours = interpolate.bilinear(*tables[f"ocv_sigma_{table}"], SLEW, LOAD, table)
    nominal = interpolate.bilinear(*tables[table], SLEW, LOAD, table)
    plain, one = arrival(root, tmp_path, 0, edge), arrival(root, tmp_path, 1, edge)
    assert plain == pytest.approx(nominal, abs=2e-7)
    assert one - plain == pytest.approx(ours, abs=2e-7), (edge, one - plain, ours)
