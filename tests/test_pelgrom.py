import math
import re

import numpy as np
import pytest

from clover_sigma import cli, pelgrom
from clover_sigma.errors import CharacterisationError, InputError
from clover_sigma.pelgrom import Law, Size

NFET = Law("nfet_01v8", 4.54e-3, 0.0645, 0.254, 0.056)
CONTINUOUS = {"nfet_01v8", "pfet_01v8_hvt", "pfet_01v8"}


@pytest.fixture(scope="module")
def kinds():
    return cli.pair_sizes(cli.load_config())


def true_sigmas(law, sizes):
    return [law.pair(size.width, size.length) for size in sizes]


# FIT
def test_fit_recovers_the_nfet_coefficients(kinds):
    fitting = kinds["nfet_01v8"][0]
    assert len(fitting) == 7

    found = pelgrom.fit("nfet_01v8", fitting, true_sigmas(NFET, fitting))

    assert found.kind == "nfet_01v8"
    for name in ("area", "length", "width", "corner"):
        assert getattr(found, name) == pytest.approx(getattr(NFET, name), rel=1e-3), name


def test_fit_with_noise_predicts_the_small_sizes(kinds):
    fitting = kinds["nfet_01v8"][0]
    generator = np.random.default_rng(27449)
    noisy = np.array(true_sigmas(NFET, fitting)) * (1 + 0.02 * generator.standard_normal(len(fitting)))

    found = pelgrom.fit("nfet_01v8", fitting, noisy)

    for width, length in ((0.42, 0.15), (0.65, 0.15)):
        assert found.pair(width, length) == pytest.approx(NFET.pair(width, length), rel=0.05)


def test_plain_fit_against_hand_value():
    sizes = [Size("special_nfet_01v8", 1.0, 1.0), Size("special_nfet_01v8", 0.5, 0.5)]
    sigmas = [4.6e-3, 9.0e-3]

    # g = 1 / sqrt(W L) is 1 and 2
    ratios = [1.0 / 4.6e-3, 2.0 / 9.0e-3]
    area = sum(ratios) / sum(ratio ** 2 for ratio in ratios)

    found = pelgrom.fit("special_nfet_01v8", sizes, sigmas, plain=True)

    assert found.area == pytest.approx(area, rel=1e-12)
    assert (found.length, found.width, found.corner) == (0.0, 0.0, 0.0)


def test_plain_fit_takes_one_size():
    size = Size("special_nfet_01v8", 0.36, 0.15)
    found = pelgrom.fit("special_nfet_01v8", [size], [5.0e-3], plain=True)
    assert found.pair(0.36, 0.15) == pytest.approx(5.0e-3, rel=1e-12)


def test_fit_takes_five_sizes(kinds):
    fitting = kinds["nfet_01v8"][0][:5]
    found = pelgrom.fit("nfet_01v8", fitting, true_sigmas(NFET, fitting))
    assert found.area > 0


def test_fit_of_four_sizes_fails(kinds):
    fitting = kinds["nfet_01v8"][0][:4]
    with pytest.raises(InputError, match="too few"):
        pelgrom.fit("nfet_01v8", fitting, true_sigmas(NFET, fitting))


@pytest.mark.parametrize("bad", [0.0, -1e-3, float("nan")])
def test_fit_of_a_bad_sigma_fails(kinds, bad):
    fitting = kinds["nfet_01v8"][0]
    sigmas = true_sigmas(NFET, fitting)
    sigmas[3] = bad
    with pytest.raises(InputError, match="nfet_01v8"):
        pelgrom.fit("nfet_01v8", fitting, sigmas)


@pytest.mark.parametrize("count", [6, 8])
def test_fit_of_unequal_lengths_fails(kinds, count):
    fitting = kinds["nfet_01v8"][0]
    sigmas = (true_sigmas(NFET, fitting) + [1e-3])[:count]
    with pytest.raises(InputError, match="cannot be fitted"):
        pelgrom.fit("nfet_01v8", fitting, sigmas)


def test_fit_of_no_size_fails():
    with pytest.raises(InputError):
        pelgrom.fit("special_nfet_01v8", [], [], plain=True)


# AREA SCALING
def test_sqrt_law_passes_the_gate(kinds):
    fitting, held_out = kinds["nfet_01v8"]
    refit = pelgrom.fit("nfet_01v8", fitting, true_sigmas(NFET, fitting))
    errors = pelgrom.held_out_errors(refit, held_out, true_sigmas(NFET, held_out))
    assert all(pelgrom.passes(entry[3]) for entry in errors)


def test_area_scaled_sigmas_miss_the_gate(kinds):
    # Sigmas that fall as 1/(W L) at every nfet size, as the area-scaling fault gives, are fitted with the
    # exponent held at one half. The law that fit returns then misses at least one held-out size by more than 10%.
    fitting, held_out = kinds["nfet_01v8"]

    def scaled(sizes):
        return [4.54e-3 / (size.width * size.length) for size in sizes]

    refit = pelgrom.fit("nfet_01v8", fitting, scaled(fitting))
    errors = pelgrom.held_out_errors(refit, held_out, scaled(held_out))

    assert not all(pelgrom.passes(entry[3]) for entry in errors)
    assert abs(pelgrom.worst(errors)[3]) > 10.0


# LAW
def test_law_against_hand_value():
    # W L = 1, so only the three factors remain
    pair = 4.54e-3 * (1 + 0.0645 / 0.5) * (1 + 0.254 / 2.0) * (1 + 0.056 / 1.0)
    assert pair == pytest.approx(4.54e-3 * 1.129 * 1.127 * 1.056, rel=1e-12)

    assert NFET.pair(2.0, 0.5) == pytest.approx(pair, rel=1e-12)
    assert NFET.device(2.0, 0.5) == pytest.approx(pair / math.sqrt(2), rel=1e-12)


def test_device_sigma_by_model_name():
    laws = {"nfet_01v8": NFET}
    found = pelgrom.device_sigma(laws, "sky130_fd_pr__nfet_01v8", 0.42, 0.15)
    assert found == pytest.approx(NFET.pair(0.42, 0.15) / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("model", ["sky130_fd_pr__pfet_01v8", "nokit__nfet_01v8"])
def test_device_sigma_of_unknown_model_fails(model):
    with pytest.raises(InputError, match=model):
        pelgrom.device_sigma({"nfet_01v8": NFET}, model, 0.42, 0.15)


# GATE
@pytest.mark.parametrize("error, verdict", [(9.9, True), (-9.9, True), (10.0, True), (-10.0, True),
                                            (10.1, False), (-10.1, False), (math.inf, False)])
def test_passes_at_the_bound(error, verdict):
    assert pelgrom.passes(error) is verdict


def test_held_out_error_is_law_over_measured():
    size = Size("nfet_01v8", 0.42, 0.15)
    predicted = NFET.pair(0.42, 0.15)

    found = pelgrom.held_out_errors(NFET, [size, size], [predicted / 1.2, predicted / 0.9])

    assert [entry[0] for entry in found] == [size, size]
    assert [entry[2] for entry in found] == [predicted, predicted]
    assert found[0][3] == pytest.approx(20.0, rel=1e-9)
    assert found[1][3] == pytest.approx(-10.0, rel=1e-9)


def test_zero_measured_sigma_is_an_infinite_miss():
    size = Size("nfet_01v8", 0.42, 0.15)
    (_, sigma, _, error), = pelgrom.held_out_errors(NFET, [size], [0.0])
    assert sigma == 0.0
    assert error == math.inf
    assert not pelgrom.passes(error)


@pytest.mark.parametrize("bad", [-1e-3, float("nan")])
def test_bad_measured_sigma_fails(bad):
    size = Size("nfet_01v8", 0.42, 0.15)
    with pytest.raises(InputError, match="nfet_01v8 0.42/0.15"):
        pelgrom.held_out_errors(NFET, [size], [bad])


def test_worst_in_both_orders():
    small = (Size("nfet_01v8", 0.42, 0.15), 1e-2, 1.05e-2, 5.0)
    large = (Size("nfet_01v8", 0.65, 0.15), 1e-2, 0.88e-2, -12.0)
    assert pelgrom.worst([small, large]) is large
    assert pelgrom.worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(InputError):
        pelgrom.worst([])


# READOUT
VTH = np.array([[0.401, 0.400], [0.398, 0.400], [0.403, 0.400], [0.400, 0.400]])
CURRENT = np.array([[1.02e-5, 1.00e-5], [0.99e-5, 1.01e-5], [1.04e-5, 1.00e-5], [1.00e-5, 1.00e-5]])
GM = np.array([[1.0e-4, 1.2e-4], [1.1e-4, 1.1e-4], [0.9e-4, 1.1e-4], [1.0e-4, 1.0e-4]])


def test_pair_sigma_against_hand_value():
    difference = VTH[:, 0] - VTH[:, 1]
    hand = math.sqrt(np.sum((difference - difference.mean()) ** 2) / 3)
    assert pelgrom.pair_sigma(VTH, "pairs") == pytest.approx(hand, rel=1e-9)
    assert pelgrom.pair_sigma(VTH, "pairs") == pytest.approx(np.std(difference, ddof=1), rel=1e-12)


def test_current_readout_against_hand_value():
    shift = (CURRENT[:, 0] - CURRENT[:, 1]) / ((GM[:, 0] + GM[:, 1]) / 2)
    hand = math.sqrt(np.sum((shift - shift.mean()) ** 2) / 3)
    assert pelgrom.current_readout(CURRENT, GM, "pairs") == pytest.approx(hand, rel=1e-9)


def test_correlation_against_hand_value():
    data = np.column_stack([VTH[:, 0], VTH[:, 1] + np.array([0.001, -0.002, 0.002, 0.0])])
    first, second = data[:, 0] - data[:, 0].mean(), data[:, 1] - data[:, 1].mean()
    hand = np.sum(first * second) / math.sqrt(np.sum(first ** 2) * np.sum(second ** 2))
    assert hand != pytest.approx(0.0)
    assert pelgrom.correlation(data) == pytest.approx(hand, rel=1e-9)
    assert pelgrom.correlation(data[:, ::-1]) == pytest.approx(hand, rel=1e-9)


def test_pair_sigma_takes_three_pairs():
    assert pelgrom.pair_sigma(VTH[:3], "pairs") > 0


@pytest.mark.parametrize("vth", [VTH[:2], VTH[:1], VTH.ravel(), np.column_stack([VTH, VTH[:, :1]]),
                                 np.where(VTH == 0.398, np.nan, VTH)])
def test_pair_sigma_of_bad_data_fails(vth):
    with pytest.raises(InputError, match="deck 3"):
        pelgrom.pair_sigma(vth, "deck 3")


def test_current_readout_takes_three_pairs():
    assert pelgrom.current_readout(CURRENT[:3], GM[:3], "pairs") > 0


@pytest.mark.parametrize("count", [2, 1])
def test_current_readout_of_too_few_pairs_fails(count):
    with pytest.raises(InputError):
        pelgrom.current_readout(CURRENT[:count], GM[:count], "pairs")


@pytest.mark.parametrize("current, gm", [
    (CURRENT, GM[:3]),
    (CURRENT.ravel(), GM.ravel()),
    (np.column_stack([CURRENT, CURRENT[:, :1]]), np.column_stack([GM, GM[:, :1]])),
    (np.where(CURRENT == 0.99e-5, np.nan, CURRENT), GM),
    (CURRENT, np.where(GM == 0.9e-4, np.nan, GM)),
    (CURRENT, np.where(GM == 0.9e-4, 0.0, GM)),
])
def test_current_readout_of_bad_data_fails(current, gm):
    with pytest.raises(InputError, match="deck 3"):
        pelgrom.current_readout(current, gm, "deck 3")


# SENSITIVITY MOVES
def test_covariance_term_against_hand_value():
    rho = [[1.0, 0.3, -0.2], [0.3, 1.0, 0.5], [-0.2, 0.5, 1.0]]

    # s sigma is 2e-3, -2e-3 and 2e-3, and each off-diagonal pair counts twice
    hand = 2 * (2e-3 * -2e-3 * 0.3 + 2e-3 * 2e-3 * -0.2 + -2e-3 * 2e-3 * 0.5)
    assert hand == pytest.approx(-8e-6, rel=1e-12)

    found = pelgrom.covariance_term([2.0, -1.0, 0.5], [1e-3, 2e-3, 4e-3], rho)
    assert found == pytest.approx(hand, rel=1e-12)


def test_covariance_term_of_independent_devices_is_zero():
    assert pelgrom.covariance_term([2.0, -1.0, 0.5], [1e-3, 2e-3, 4e-3], pelgrom.device_correlation(3)) == 0.0


@pytest.mark.parametrize("shape", [(2, 2), (3, 2), (4, 4)])
def test_covariance_term_of_wrong_matrix_fails(shape):
    with pytest.raises(CharacterisationError, match="3 devices"):
        pelgrom.covariance_term([2.0, -1.0, 0.5], [1e-3, 2e-3, 4e-3], np.eye(*shape))


def test_delvto_alter_adds_the_move_to_the_nominal():
    found = pelgrom.delvto_alter("m.x0.msky130_fd_pr__pfet_01v8_hvt", -0.014, 0.002)
    assert found == "alter @m.x0.msky130_fd_pr__pfet_01v8_hvt[delvto] = -0.012"


@pytest.mark.parametrize("nominal, move", [(-0.014, float("nan")), (float("nan"), 0.002)])
def test_delvto_alter_of_nan_fails(nominal, move):
    with pytest.raises(CharacterisationError, match="pfet_01v8_hvt"):
        pelgrom.delvto_alter("m.x0.msky130_fd_pr__pfet_01v8_hvt", nominal, move)


# WRITTEN LAW
def test_law_file_round_trip(tmp_path):
    laws = [NFET, Law("pfet_01v8_hvt", 5.1234567e-3, 0.031, -0.012, 0.0875), Law("special_nfet_01v8", 4.9e-3)]
    path = tmp_path / "law" / "mismatch-law.tt.toml"

    pelgrom.write_law(path, laws, "Generated by a test")
    found = pelgrom.read_law(path)

    assert path.read_text().startswith("# Generated by a test\n")
    assert list(found) == [law.kind for law in laws]
    for law in laws:
        assert found[law.kind] == law


def law_text(area="4.54e-3", coefficients=("length = 0.0645", "width = 0.254", "corner = 0.056")):
    return "\n".join(["[nfet_01v8]", f"area = {area}", *coefficients]) + "\n"


def test_law_file_of_tiny_area_reads(tmp_path):
    path = tmp_path / "law.toml"
    path.write_text(law_text(area="1e-12"))
    assert pelgrom.read_law(path)["nfet_01v8"].area == 1e-12


@pytest.mark.parametrize("text", [
    None,
    "[nfet_01v8\narea = 4.54e-3\n",
    law_text(coefficients=("length = 0.0645", "width = 0.254")),
    law_text(coefficients=("length = 0.0645", "width = \"wide\"", "corner = 0.056")),
    law_text(area="0.0"),
    law_text(area="-4.54e-3"),
    law_text(area="nan"),
    "# no law\n",
], ids=["missing", "not toml", "no corner", "text width", "zero area", "negative area", "nan area", "empty"])
def test_bad_law_file_fails(tmp_path, text):
    path = tmp_path / "law.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(InputError, match=re.escape(str(path))):
        pelgrom.read_law(path)


# PAIR DATA
def test_read_pairs_reads_every_quantity(tmp_path):
    size = Size("nfet_01v8", 0.42, 0.15)
    np.savez(cli.pair_file(tmp_path, size), vth=VTH, id=CURRENT, gm=GM)
    found = cli.read_pairs(tmp_path, size)
    assert sorted(found) == ["gm", "id", "vth"]
    assert np.array_equal(found["gm"], GM)


def test_read_pairs_of_missing_file_fails(tmp_path):
    size = Size("nfet_01v8", 0.42, 0.15)
    with pytest.raises(InputError, match=re.escape(str(cli.pair_file(tmp_path, size)))):
        cli.read_pairs(tmp_path, size)


def test_read_pairs_without_gm_fails(tmp_path):
    size = Size("nfet_01v8", 0.42, 0.15)
    np.savez(cli.pair_file(tmp_path, size), vth=VTH, id=CURRENT)
    with pytest.raises(InputError, match=re.escape(str(cli.pair_file(tmp_path, size)))):
        cli.read_pairs(tmp_path, size)


def test_read_pairs_of_garbled_file_fails(tmp_path):
    size = Size("nfet_01v8", 0.42, 0.15)
    cli.pair_file(tmp_path, size).write_text("vth id gm\n")
    with pytest.raises(InputError, match=re.escape(str(cli.pair_file(tmp_path, size)))):
        cli.read_pairs(tmp_path, size)


# CONFIGURED SIZES
def test_pair_sizes_follow_config(kinds):
    config = cli.load_config()
    assert set(kinds) == set(config["pairs"]["kind"])
    for kind, (fitting, held_out) in kinds.items():
        entry = config["pairs"]["kind"][kind]
        assert [[size.width, size.length] for size in fitting] == entry["fitting"]
        assert [[size.width, size.length] for size in held_out] == entry["held_out"]
        assert all(size.kind == kind for size in fitting + held_out)


def test_continuous_kinds_have_five_fitting_sizes(kinds):
    assert set(kinds) - set(pelgrom.PLAIN) == CONTINUOUS
    for kind in CONTINUOUS:
        assert len(kinds[kind][0]) >= 5, kind


def test_no_size_is_fitted_and_held_out(kinds):
    for kind, (fitting, held_out) in kinds.items():
        assert not set(fitting) & set(held_out), kind
        assert len(set(fitting + held_out)) == len(fitting + held_out), kind


def test_seeds_differ_across_sizes_and_decks(kinds):
    config = cli.load_config()
    base = config["seeds"]["pairs"]
    decks = range(config["pairs"]["decks_per_size"])
    every = [size for fitting, held_out in kinds.values() for size in fitting + held_out]

    seeds = [pelgrom.seed(base, size, deck) for size in every for deck in decks]

    assert len(set(seeds)) == len(seeds)
    assert seeds == [pelgrom.seed(base, size, deck) for size in every for deck in decks]
    assert all(1 <= seed <= 2_000_000_000 for seed in seeds)
    assert pelgrom.seed(base + 1, every[0], 0) != pelgrom.seed(base, every[0], 0)


@pytest.mark.parametrize("vth", [np.ones((2, 2)), np.ones((5, 1)), np.array([[1.0, np.nan]] * 4)])
def test_correlation_of_garbled_thresholds_fails(vth):
    with pytest.raises(InputError, match="correlation"):
        pelgrom.correlation(vth)


def test_pair_arrays_of_unequal_length_fail(tmp_path):
    size = pelgrom.Size("nfet_01v8", 0.42, 0.15)
    np.savez(cli.pair_file(tmp_path, size), vth=np.ones((10, 2)), id=np.ones((10, 2)), gm=np.ones((9, 2)))
    with pytest.raises(InputError, match="differ in shape"):
        cli.read_pairs(tmp_path, size)
