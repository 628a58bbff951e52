import os
from types import SimpleNamespace

import pytest

from clover_sigma.errors import CharacterisationError
from clover_sigma.pool import Pool


def die_or_finish(job):
    """Runs in a worker: the deck named 'dies' ends the worker's process, as a crash of ngspice would."""
    if job.name == "dies":
        os._exit(3)
    return {"value": 1.0}


# A listed miss: Pool.run names the deck of a worker that died but does not count it in the progress, so the
# decks-done figure stops short. The fix belongs in clover_sigma/pool.py; it waits because pool.py's text is part
# of the result cache's key, and a main run was filling that cache when this case was written.
@pytest.mark.xfail(strict=True, reason="listed miss: a deck whose worker died is not counted in the progress")
def test_a_worker_that_dies_is_counted_in_the_progress_and_named(tmp_path, capsys):
    jobs = [SimpleNamespace(name=name, cell="nokit__inv_1", points=[(1e-10, 1e-15)]) for name in ("dies", "finishes")]
    pool = Pool(tmp_path / "run", 2, 4)
    try:
        with pytest.raises(CharacterisationError, match=r"deck dies, cell nokit__inv_1: the worker died \(exit code 3\)"):
            pool.run(jobs, function=die_or_finish)
    finally:
        pool.close()
    assert "2/2 decks" in capsys.readouterr().out
