import pytest

from clover_sigma import kit
from clover_sigma.errors import InputError

MODELS = """\
.subckt fet_a d g s b
.param l=1 w=1
Mfet d g s b fet_a_model l={l} w={w}
.model fet_a_model.0 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07
+ wmax = 1.0e-06 vth0 = 0.1
.model fet_a_model.1 nmos
+ lmin = 1.8e-07 lmax = 5.0e-07 wmin = 4.2e-07 wmax = 1.0e-06
+ vth0 = 0.2 rdswmin = 0
.ends fet_a
.subckt fet_b d g s b
.model fet_b_model.0 pmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07 wmax = 1.0e-06
.ends fet_b
.model plain nmos level=54
"""


def kept(used):
    text = kit.prune(MODELS, used)
    return [line.split()[1] for line in text.split("\n") if line.startswith(".model")]


def test_bounds_are_inclusive():
    assert kept({"fet_a": {(0.42, 0.15)}}) == ["fet_a_model.0", "plain"]
    assert kept({"fet_a": {(1.0, 0.18)}}) == ["fet_a_model.0", "fet_a_model.1", "plain"]


@pytest.mark.parametrize("size", [(0.4199, 0.15), (1.0001, 0.15), (0.5, 0.1499), (0.5, 0.5001)])
def test_a_size_just_outside_selects_nothing(size):
    assert kept({"fet_a": {size}}) == ["plain"]


def test_unused_devices_lose_their_bins():
    assert "fet_b_model.0" not in kept({"fet_a": {(0.5, 0.15)}})
    assert "fet_b_model.0" in kept({"fet_a": {(0.5, 0.15)}, "fet_b": {(0.5, 0.15)}})


def test_devices_split_fingers():
    found = kit.devices("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2\n", "cell.spice")
    assert [(device.model, device.width, device.length) for device in found] == [("sky130_fd_pr__nfet_01v8", 0.42, 0.15)]


def test_section_inlines_nested_sections(tmp_path):
    library = tmp_path / "models.lib.spice"
    (tmp_path / "inner").mkdir()
    library.write_text(".lib tt_mm\n.param MC_MM_SWITCH=1\n.lib models.lib.spice base\n.endl tt_mm\n"
                       ".lib base\n.include inner/fet.spice\n.endl base\n")
    assert kit.section("tt_mm", library) == [".param MC_MM_SWITCH=1", f".include {tmp_path / 'inner/fet.spice'}"]


@pytest.mark.parametrize("key", ["m", "mult", "M"])
def test_a_multiplied_fet_fails_naming_file_line_and_device(key):
    text = f"* cell\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {key}=2\n"
    with pytest.raises(InputError, match=r"cell.spice:3: FET X1 has .*=2; a multiplied FET is not supported"):
        kit.devices(text, "cell.spice")


def test_a_fet_of_m_one_is_one_device():
    found = kit.devices("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1\n", "cell.spice")
    assert [(device.name, device.width, device.length) for device in found] == [("X0", 0.42, 0.15)]
