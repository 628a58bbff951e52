from clover_sigma import cli


def test_others_held_without_cells_is_refused(capsys):
    status = cli.main(["lib", "--stage", "main", "--others", "held", "--workers", "1"])
    assert status == 1
    assert "--others held goes with --cells" in capsys.readouterr().err


def test_others_takes_only_its_two_words(capsys):
    try:
        cli.main(["lib", "--stage", "main", "--cells", "clkinv_4", "--others", "committed"])
    except SystemExit as error:
        assert error.code == 2
    else:
        raise AssertionError("an unknown --others was accepted")
    assert "invalid choice" in capsys.readouterr().err
