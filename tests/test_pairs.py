import math

import numpy as np
import pytest

from clover_sigma import cli, pelgrom
from clover_sigma.pool import Pool

CORNER = "tt_025C_1v80"
SIZES = [pelgrom.Size("nfet_01v8", 0.42, 0.15), pelgrom.Size("pfet_01v8_hvt", 1.0, 0.15),
         pelgrom.Size("nfet_01v8", 6.0, 3.0), pelgrom.Size("pfet_01v8_hvt", 6.0, 3.0)]


@pytest.fixture(scope="module")
def pairs(tmp_path_factory):
    """1000 pairs at each size, from the decks and seeds that the law command runs."""
    config = cli.load_config()
    settings = config["pairs"]
    folder = tmp_path_factory.mktemp("pairs")
    jobs = {}
    for size in SIZES:
        models = pelgrom.model_lines(size, "tt_mm", folder / "models")
        jobs[size] = []
        for deck in range(settings["decks_per_size"]):
            name = f"pairs_{size.kind}_{size.width:g}_{size.length:g}_{deck}"
            text = pelgrom.deck_text(name, size, settings["pairs_per_deck"], pelgrom.seed(config["seeds"]["pairs"], size, deck),
                                     models, "tt_mm", 25, settings["vds"], settings["gate_start"])
            jobs[size].append(pelgrom.PairJob(name, size, text, settings["pairs_per_deck"], settings["overdrive"],
                                              settings["vds"], settings["gate_start"]))
    pool = Pool(folder / "run", 2, 8)
    try:
        found = pool.run([job for size_jobs in jobs.values() for job in size_jobs], pelgrom.run_pair_job)
    finally:
        pool.close()
    return {size: np.concatenate([found[job.name]["vth"] for job in size_jobs]) for size, size_jobs in jobs.items()}


def test_the_two_devices_of_a_pair_are_uncorrelated(pairs):
    for size, vth in pairs.items():
        assert len(vth) == 1000
        assert abs(pelgrom.correlation(vth)) < 3 / math.sqrt(1000), size.label


def test_covariance_term_is_zero_for_the_kit_draws():
    sensitivities, sigmas = [0.3, -1.2, 0.7], [0.05, 0.02, 0.03]
    assert pelgrom.covariance_term(sensitivities, sigmas, pelgrom.device_correlation(3)) == 0


def test_pair_sigma_against_the_kit_model_text(pairs):
    # hand values from models_fet.spice: sw_mm_vth0 over sqrt(W L), times nfet_01v8's size factor, times sqrt(2)
    def nfet_factor(width, length):
        return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)

    hand = {
        SIZES[0]: math.sqrt(2) * 3.356e-3 * nfet_factor(0.42, 0.15) / math.sqrt(0.42 * 0.15),
        SIZES[1]: math.sqrt(2) * 5.5e-3 / math.sqrt(1.0 * 0.15),
    }
    for size, value in hand.items():
        measured = pelgrom.pair_sigma(pairs[size], size.label)
        # 1000 pairs carry a sampling error of 2.2%, so 10% still catches a factor of 2 or sqrt(2)
        assert measured == pytest.approx(value, rel=0.1), (size.label, measured, value)


def test_area_constant_against_the_largest_size(pairs):
    laws = pelgrom.read_law(cli.ROOT / f"liberty/{CORNER}/mismatch-law.{CORNER}.toml")
    for size in SIZES[2:]:
        hand = pelgrom.pair_sigma(pairs[size], size.label) * math.sqrt(size.width * size.length)
        # the size terms are within 7% of one at 6/3, so A_VT lies within 10% of sigma times sqrt(W L)
        assert laws[size.kind].area == pytest.approx(hand, rel=0.1), (size.label, laws[size.kind].area, hand)
