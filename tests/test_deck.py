# ============================================================================
# test_deck.py : plain decks composed for a command bench
# ============================================================================
import pytest

import deck


def test_header_and_cells_follow_the_title():
    text = deck.compose("lone bank\n.include $ROOT/circuits/dco.spice\n.end\n",
                        "/run/header.spice", "/run/cells.spice", root="/project")
    assert text.splitlines()[:4] == [
        "lone bank",
        ".include /run/header.spice",
        ".include /run/cells.spice",
        ".include /project/circuits/dco.spice",
    ]


@pytest.mark.parametrize("text", ["", "* banner first\n.end\n", ".include x\n.end\n"])
def test_deck_without_a_title_fails(text):
    with pytest.raises(deck.MeasurementError, match="title"):
        deck.compose(text, "header", "cells")


def test_run_outside_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(deck.MeasurementError, match="SIGNOFF_HEADER"):
        deck.run("title\n.end\n", "probe", tmp_path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(deck.MeasurementError, match="no such deck"):
        deck.run_file("benches/no_such_bench.sp", tmp_path)


def test_oscillator_deck_writes_the_columns_asked_for():
    text = deck.oscillator("swing run", 1.71, "xdut vdd 0 dco_coded", 30, "swing", {"vp": "v(tankp)", "vn": "v(tankn)"})
    lines = text.splitlines()
    assert lines[0] == "swing run"
    assert "vdd   vdd 0 1.71" in lines and "xdut vdd 0 dco_coded" in lines
    assert ".tran 4p 30n 0 4p" in lines
    assert lines.index("let vp = v(tankp)") < lines.index("wrdata swing.dat vp vn")
