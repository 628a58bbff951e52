import gzip

import pytest

from clover_sigma import kit, model
from clover_sigma.errors import InputError
from clover_sigma.header import read_header

CORNER = "tt_025C_1v80"
DERATE = {"sky130_fd_sc_hd": 1.0, "sky130_fd_sc_hdll": 0.75}
WHEN = {
    "sky130_fd_sc_hd": {"A": "", "B": "", "C": ""},
    "sky130_fd_sc_hdll": {"A": "(B&C)", "B": "(A&C)", "C": "(A&B)"},
}
PG_PINS = {
    "VGND": ("primary_ground", "VNB", ""),
    "VNB": ("pwell", "", "device_layer"),
    "VPB": ("nwell", "", "device_layer"),
    "VPWR": ("primary_power", "VPB", ""),
}


def cell_names(library):
    return [f"{library}__clkinv_4", f"{library}__nand3_2"]


@pytest.fixture(scope="module", params=sorted(DERATE))
def shipped(request):
    library = request.param
    path = kit.shipped_liberty(library, CORNER)
    return library, path, read_header(path, cell_names(library))


def file_lines(path):
    data = path.read_bytes()
    if path.suffix == ".gz":
        data = gzip.decompress(data)
    return data.decode("latin-1").split("\n")


# SHIPPED LIBRARIES
def test_thresholds_units_and_derate(shipped):
    library, path, header = shipped
    assert header.name == f"{library}__{CORNER}"
    assert header.source == str(path)
    assert sorted(header.cells) == cell_names(library)

    for edge in ("rise", "fall"):
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
        assert header.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"output_threshold_pct_{edge}"] == 50.0
    assert header.slew_derate == DERATE[library]

    assert header.time_unit == "1ns"
    assert header.voltage_unit == "1V"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.nominal == {"nom_process": 1.0, "nom_temperature": 25.0, "nom_voltage": 1.8}
    assert header.default_operating_conditions == CORNER
    assert header.operating_conditions[CORNER]["voltage"] == 1.8
    assert ("VPWR", 1.8) in header.voltage_map and ("VGND", 0.0) in header.voltage_map
    assert header.attributes["delay_model"] == "table_lookup"

    delay = next(template for template in header.templates if template.name == "del_1_7_7")
    assert delay.variables == ["input_net_transition", "total_output_net_capacitance"]
    assert [len(index) for index in delay.indices] == [7, 7]

    # Only hd ships a driver waveform
    ramps = [text for text in header.driver_waveforms if '"ramp"' in text]
    assert len(ramps) == (1 if library == "sky130_fd_sc_hd" else 0)


def test_clkinv_4(shipped):
    library, path, header = shipped
    cell = header.cells[f"{library}__clkinv_4"]
    lines = file_lines(path)
    assert cell.source == str(path)
    assert f'cell ("{cell.name}")' in lines[cell.line - 1]
    assert cell.footprint == f"{library}__clkinv"
    assert cell.area > 0
    assert cell.ff is None

    assert {pg.name: (pg.pg_type, pg.related_bias_pin, pg.physical_connection) for pg in cell.pg_pins} == PG_PINS
    assert [(pin.name, pin.direction) for pin in cell.pins] == [("A", "input"), ("Y", "output")]
    for pin in cell.pins:
        assert f'pin ("{pin.name}")' in lines[pin.line - 1]
        assert (pin.related_power_pin, pin.related_ground_pin) == ("VPWR", "VGND")
        assert pin.max_transition > 0

    output = cell.pin("Y")
    assert output.function == "(!A)"
    assert output.max_capacitance > 0
    assert not cell.pin("A").timing
    [group] = output.timing
    assert (group.related_pin, group.timing_sense, group.timing_type, group.when) == \
        ("A", "negative_unate", "combinational", "")
    assert sorted(group.grids) == sorted(model.TIMING_TABLES)
    for table, (index_1, index_2) in group.grids.items():
        assert group.templates[table] == "del_1_7_7"
        assert len(index_1) == 7 and len(index_2) == 7
        assert all(isinstance(value, float) for value in index_1 + index_2)
        assert index_1 == sorted(set(index_1)) and index_2 == sorted(set(index_2))
        assert index_2[-1] == pytest.approx(output.max_capacitance, rel=1e-4)


def test_nand3_2(shipped):
    library, _, header = shipped
    cell = header.cells[f"{library}__nand3_2"]
    assert cell.inputs == ["A", "B", "C"]
    assert cell.outputs == ["Y"]
    assert sorted(pg.name for pg in cell.pg_pins) == sorted(PG_PINS)

    output = cell.pin("Y")
    assert output.function == "(!A) | (!B) | (!C)"
    assert {group.related_pin: group.when for group in output.timing} == WHEN[library]
    assert len(output.timing) == 3
    for group in output.timing:
        assert (group.timing_sense, group.timing_type) == ("negative_unate", "combinational")
        assert [len(index) for grid in group.grids.values() for index in grid] == [7] * 8


def test_absent_cell_is_named(shipped):
    library, path, _ = shipped
    with pytest.raises(InputError) as error:
        read_header(path, [f"{library}__clkinv_4", "nokit__inv_1"])
    assert str(path) in str(error.value)
    assert "nokit__inv_1" in str(error.value)


# SMALL INPUTS
SMALL = """\
library ("nokit__tt") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_lower_threshold_pct_fall : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_derate_from_library : 0.5;
    nom_process : 1.0;
    nom_temperature : 27.0;
    nom_voltage : 1.5;
    voltage_map("VDD", 1.5);
    voltage_map("VSS", 0.0);
    lu_table_template ("delay_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("nokit__inv_1") {
        area : 2.5;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x3") {
                    index_1("0.1, 0.4");
                    values("not, read, here", \\
                           "nor, this, row");
                }
                cell_fall ("delay_2x3") {
                    index_1("0.2, 0.5");
                    index_2("0.01, 0.02, 0.03");
                    values("skipped, as, structure", \\
                           "is, all, we, read");
                }
            }
        }
    }
}
"""


def write(tmp_path, text, name="nokit__tt.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def line_of(text, fragment):
    return next(number for number, line in enumerate(text.split("\n"), 1) if fragment in line)


def test_small_library_grids(tmp_path):
    path = write(tmp_path, SMALL)
    header = read_header(path)
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 90.0
    assert header.slew_derate == 0.5
    assert header.voltage_map == [("VDD", 1.5), ("VSS", 0.0)]
    cell = header.cells["nokit__inv_1"]
    assert cell.line == line_of(SMALL, 'cell ("nokit__inv_1")')
    [group] = cell.pin("Y").timing
    assert group.timing_type == "" and group.when == ""
    assert group.grids["cell_rise"] == ([0.1, 0.4], [1.0, 2.0, 3.0])
    assert group.grids["cell_fall"] == ([0.2, 0.5], [0.01, 0.02, 0.03])


def test_gzipped_library(tmp_path):
    path = tmp_path / "nokit__tt.lib.gz"
    path.write_bytes(gzip.compress(SMALL.encode()))
    assert list(read_header(path, ["nokit__inv_1"]).cells) == ["nokit__inv_1"]


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "nokit__tt.lib"
    with pytest.raises(InputError, match=str(path)):
        read_header(path)


GARBLED = {
    "attribute without colon": ('direction : "input";', 'direction "input";', 'direction "input"'),
    "unterminated string": ('direction : "input";', 'direction : "input;', 'direction : "input;'),
    "non-numeric index": ('index_1("0.2, 0.5");', 'index_1("0.2, fast");', 'index_1("0.2, fast")'),
    "pin without closing brace": (
        '"input";\n        }\n        pin ("Y")', '"input";\n        pin ("Y")', 'pin ("Y")'),
    "extra closing brace": ('area : 2.5;\n', 'area : 2.5;\n        }\n', 'area : 2.5'),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_names_line(tmp_path, case):
    good, bad, fragment = GARBLED[case]
    assert SMALL.count(good) == 1
    text = SMALL.replace(good, bad)
    path = write(tmp_path, text)
    line = line_of(text, fragment)
    if case == "extra closing brace":
        line += 1

    # A cell that is not wanted is parsed all the same
    for cells in (["nokit__inv_1"], []):
        with pytest.raises(InputError) as error:
            read_header(path, cells)
        assert f"{path}:{line}:" in str(error.value)


def test_missing_closing_brace_names_open_group(tmp_path):
    good, bad, _ = GARBLED["pin without closing brace"]
    text = SMALL.replace(good, bad)
    path = write(tmp_path, text)
    with pytest.raises(InputError) as error:
        read_header(path)
    opened = line_of(text, 'pin ("A")')
    assert f"pin group of line {opened}" in str(error.value)


def test_unclosed_library(tmp_path):
    text = SMALL.rstrip().rstrip("}")
    path = write(tmp_path, text)
    with pytest.raises(InputError, match=f"{path}:1: library group has no closing brace"):
        read_header(path)


def test_unknown_template(tmp_path):
    text = SMALL.replace('cell_fall ("delay_2x3")', 'cell_fall ("nokit_3x3")')
    path = write(tmp_path, text)
    with pytest.raises(InputError, match=f"{path}:{line_of(text, 'nokit_3x3')}:"):
        read_header(path)
