import numpy as np
import pytest

from clover_sigma import measure, pelgrom, ring, ringdeck, ringsta
from clover_sigma.characterise import nominal_delvto
from clover_sigma.pool import Pool
from clover_sigma.project import load_config
from conftest import ROOT

LIBRARY = "sky130_fd_sc_hd"
CORNER = "tt_025C_1v80"
STAGES = 6
MOVED = 2                   # the stage whose devices move, with two stages before it and three after
INPUT_SLEW = 0.05           # ns
PERCENT = 5.0


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    """A transistor-level chain of six clkinv_4, each device of one stage moved up and down by its sigma in turn,
    beside the device-level terms of the route at OpenSTA's slews of the same chain."""
    config = load_config()
    corner, engine, build = config["corner"][CORNER], config["engine"], ROOT / "build"
    stages = [ringdeck.parse_stage("clkinv_4 A", "chain")] * STAGES
    opened = ring.build_ring_from(LIBRARY, "chain", stages, "chain", ROOT / "liberty" / CORNER / "unfiltered", CORNER,
                                  build, rows=[], closed=False)
    timing = ringsta.run(opened.stages, opened.source, tmp_path_factory.mktemp("chain_sta"),
                         input_slews=(INPUT_SLEW, INPUT_SLEW))
    laws = pelgrom.read_law(ring.law_path(build, CORNER))
    delvto = nominal_delvto([{"text": text, "path": opened.paths[name]} for name, text in opened.netlists.items()],
                            corner, build)
    plans = ring.sensitivity_jobs(opened, timing, laws, delvto, engine, corner,
                                  ring.cell_models(opened, corner["nominal_section"], build))

    # one rising and one falling input edge, each given 1 ns
    thresholds = measure.Thresholds.from_header(opened.header)
    rise, fall = (thresholds.ramp(INPUT_SLEW * 1e-9, edge) for edge in ("rise", "fall"))
    source = f"0 0 0.2n 0 {0.2e-9 + rise:.6g} {{vdd}} 1.2n {{vdd}} {1.2e-9 + fall:.6g} 0"
    text = ringdeck.render("chain6", "chain of six clkinv_4", opened.stages, opened.netlists,
                           ring.ring_models(opened, corner["nominal_section"], build), corner["nominal_section"], 1,
                           corner, engine["spice_options"], chain=source)
    paths = [path for stage, _, path in ringdeck.device_paths(opened.stages, opened.netlists) if stage == MOVED]
    _, moves, _, _ = plans[MOVED]
    alters = []
    for path, move in zip(paths, moves):
        alters += [(pelgrom.delvto_alter(path, move.nominal, move.sigma),),
                   (pelgrom.delvto_alter(path, move.nominal, -move.sigma),)]
    job = ringdeck.RingJob("chain6", "chain", text, STAGES, tuple(stage.segment.output_on_rise for stage in opened.stages),
                           tuple(paths), thresholds, corner["vdd"], 1e-12, 0.0, 2.2e-9, 1, 1, chain=True,
                           alters=tuple(alters))
    pool = Pool(build / "run" / "test_chain", 2, 8, build / "cache")
    try:
        route = pool.run([job for _, _, _, jobs in plans for job in jobs])
        found = pool.run([job], function=ringdeck.run_ring)["chain6"]
    finally:
        pool.close()
    terms = ring.take_terms(opened, timing, plans, route)
    moved = terms.stage == MOVED
    predicted = terms.delay[moved] + terms.slope[moved] * terms.transition[moved]    # [device, input edge]
    measured = (found["chain"][1::2] - found["chain"][2::2]) / 2
    return {"moves": moves, "predicted": predicted, "measured": measured, "own": terms.delay[moved],
            "nominal": found["chain"][0], "timing": timing}


def test_each_device_moves_the_chain_as_its_device_level_term_says(chain):
    # the edge that a device sets; on the other edge its term is a hundredth of a picosecond
    for number, move in enumerate(chain["moves"]):
        edge = int(np.argmax(np.abs(chain["predicted"][number])))
        predicted, measured = chain["predicted"][number, edge], chain["measured"][number, edge]
        assert measured == pytest.approx(predicted, rel=PERCENT / 100), (move.device, edge, measured, predicted)


def test_the_next_stage_adds_a_third_to_the_stage_own_term(chain):
    """The slower edge slows the next stage through its slope: the chain moves by well over the stage's own term."""
    for number, move in enumerate(chain["moves"]):
        edge = int(np.argmax(np.abs(chain["predicted"][number])))
        assert abs(chain["measured"][number, edge]) > 1.2 * abs(chain["own"][number, edge]), move.device


def test_chain_delay_against_opensta(chain):
    seconds = 1e-9
    for edge in (0, 1):
        assert chain["nominal"][edge] == pytest.approx(chain["timing"].arrivals[edge] * seconds, rel=0.02)
