import subprocess

import pytest

from clover_sigma import project
from clover_sigma.errors import CharacterisationError


def test_an_extracted_netlist_is_taken_without_running_signoff(tmp_path, monkeypatch):
    path = tmp_path / "nokit__clkinv_4.spice"
    path.write_text(".subckt nokit__clkinv_4 A Y\n.ends\n")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: pytest.fail("signoff extract ran"))
    assert project.netlist("nokit", "clkinv_4", tmp_path) == path
    assert (tmp_path / ".extract.lock").exists()


def test_a_netlist_that_signoff_does_not_write_names_the_file(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 1, "", "no kit"))
    with pytest.raises(CharacterisationError, match=r"nokit__clkinv_4\.spice: signoff extract did not write it: no kit"):
        project.netlist("nokit", "clkinv_4", tmp_path / "extracted")
