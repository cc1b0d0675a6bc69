import pytest

from reed_sentry import ngspice


def test_a_clean_deck_runs_and_keeps_its_log(tmp_path):
    deck = tmp_path / "ok.sp"
    deck.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    log = ngspice.run(deck, "ok.log")
    assert "v(b) = 5.000000e-01" in log
    assert (tmp_path / "ok.log").read_text() == log


def test_a_deck_with_an_error_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("broken\nv1 a 0 1\nr1 a b nomodel_here\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(SystemExit):
        ngspice.run(deck, "bad.log")
