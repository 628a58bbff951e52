import json

import pytest

from clover_sigma import report
from clover_sigma.errors import InputError


def test_a_missing_twin_is_reported_by_name():
    libraries = {"sky130_fd_sc_hd": {"sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__nand3_2"},
                 "nokit": {"nokit__clkinv_4"}}
    assert report.missing_twins(libraries, ["clkinv_4", "nand3_2"]) == [("nand3_2", "nokit")]


def test_no_missing_twin():
    libraries = {"sky130_fd_sc_hd": {"sky130_fd_sc_hd__clkinv_4"}, "nokit": {"nokit__clkinv_4"}}
    assert report.missing_twins(libraries, ["clkinv_4"]) == []


def test_kit_median_against_a_hand_value(tmp_path):
    table = tmp_path / "reference.csv"
    table.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                     "c1,A-Y,combinational,cell_rise,0 0,11,10\n"
                     "c1,A-Y,combinational,cell_rise,0 1,19,20\n"
                     "c1,A-Y,combinational,cell_fall,0 0,36,40\n")
    # errors of 10%, 5% and 10%: the median is 10%
    assert report.kit_median(table) == {"c1": pytest.approx(10.0)}


def test_kit_median_of_a_garbled_table_fails(tmp_path):
    table = tmp_path / "reference.csv"
    table.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\nc1,A-Y,combinational,cell_rise,0 0,x,10\n")
    with pytest.raises(InputError, match="reference.csv:2"):
        report.kit_median(table)


def test_kit_median_of_a_missing_table_fails(tmp_path):
    with pytest.raises(InputError, match="absent.csv"):
        report.kit_median(tmp_path / "absent.csv")


def arcs_report(*items):
    return {"checks": {"arcs": {"items": [{"name": name, "table_ps": table, "ngspice_ps": [value]}
                                          for name, table, value in items]}}}


def test_worst_arc_in_both_orders():
    small = ("c1/tt/delay/A-Y/fall", 101.0, 100.0)
    large = ("c1/tt/slew/A-Y/rise", 96.0, 100.0)
    for items in ((small, large), (large, small)):
        error, name, picoseconds = report.worst_arcs(arcs_report(*items))["c1"]
        assert error == pytest.approx(4.0) and name == large[0] and picoseconds == pytest.approx(4.0)


def test_report_without_arcs_fails():
    with pytest.raises(InputError, match="no arcs"):
        report.worst_arcs({"checks": {}})


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": ')
    with pytest.raises(InputError, match="report.json:1"):
        report._read_json(path)
    json.loads('{"checks": {}}')


def test_worst_arc_is_measured_to_the_nearer_end_of_the_range():
    found = report.worst_arcs({"checks": {"arcs": {"items": [
        {"name": "c1/tt/delay/C-Y/fall", "table_ps": 104.0, "ngspice_ps": [105.0, 110.0]},
        {"name": "c1/tt/slew/C-Y/fall", "table_ps": 75.0, "ngspice_ps": [70.0, 76.0]}]}}})
    error, name, picoseconds = found["c1"]
    assert name == "c1/tt/delay/C-Y/fall" and picoseconds == pytest.approx(1.0)
    assert error == pytest.approx(100 / 105)
