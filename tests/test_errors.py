import pytest

from clover_sigma import cli, kit, nominal
from clover_sigma.errors import CharacterisationError, InputError
from clover_sigma.pool import Pool
from conftest import made_cell, made_header

SETTINGS = {"lead_ns": 0.05, "settle_ns": 0.4, "settle_ns_per_pf": 10.0, "steps_per_half": 250, "settle_retries": 1}


def rc_job(root, name, netlist_name, load_pf=0.01, resistance=None):
    header = made_header()
    cell = made_cell("rc_stage", ["A"], "A", [("A", "positive_unate", "")], [0.1], [load_pf])
    netlist = (root / "tests/cases" / netlist_name).read_text()
    if resistance:
        netlist = netlist.replace("10k", resistance)
    return nominal.job(name, cell, header, netlist, netlist_name, [], "none", 1, 1, nominal.points(cell, header),
                       SETTINGS, {"vdd": 1.8, "temp": 25})


def test_garbled_netlist_names_the_deck_and_cell(tmp_path, root):
    pool = Pool(tmp_path / "run", 1, 4, tmp_path / "cache")
    try:
        with pytest.raises(CharacterisationError, match=r"deck garbled, cell rc_stage.*did not load"):
            pool.run([rc_job(root, "garbled", "rc_stage_garbled.spice")])
    finally:
        pool.close()


def test_output_that_never_arrives_names_copy_arc_and_point(tmp_path, root):
    pool = Pool(tmp_path / "run", 1, 4, tmp_path / "cache")
    try:
        with pytest.raises(CharacterisationError, match=r"deck stuck, cell rc_stage, copy 0, arc A->Y, point 0 \(input transition 100 ps, load 10 fF\)"):
            pool.run([rc_job(root, "stuck", "rc_stage.spice", resistance="1T")])
    finally:
        pool.close()


def test_a_failed_deck_loses_nothing_already_computed(tmp_path, root):
    good = rc_job(root, "good", "rc_stage.spice")
    bad = rc_job(root, "bad", "rc_stage_garbled.spice")
    pool = Pool(tmp_path / "run", 2, 4, tmp_path / "cache")
    try:
        with pytest.raises(CharacterisationError, match="deck bad"):
            pool.run([good, bad])
        assert (tmp_path / "cache" / f"{good.key}.npz").exists()
        assert "good" in pool.run([good])
    finally:
        pool.close()


def test_missing_model_library_is_named(tmp_path):
    with pytest.raises(InputError, match="nokit.lib.spice"):
        kit.section("tt", tmp_path / "nokit.lib.spice")


def test_missing_section_is_named(tmp_path):
    library = tmp_path / "nokit.lib.spice"
    library.write_text(".lib tt\n.param x=1\n.endl tt\n")
    with pytest.raises(InputError, match="no section tt_mm"):
        kit.section("tt_mm", library)


def test_missing_shipped_liberty_is_named():
    with pytest.raises(InputError, match="nokit at tt_025C_1v80"):
        kit.shipped_liberty("nokit", "tt_025C_1v80")


def test_missing_netlist_is_named(tmp_path):
    with pytest.raises(CharacterisationError, match="nokit__clkinv_4.spice"):
        cli.netlist("nokit", "clkinv_4", tmp_path)


def test_fet_without_size_is_named():
    with pytest.raises(InputError, match="cell.spice:2: FET X1 has no w or l"):
        kit.devices("* cell\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15\n", "cell.spice")
