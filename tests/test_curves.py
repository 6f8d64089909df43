from pathlib import Path

import pytest

from isecop import curves
from isecop.curves import CurveError

ROOT = Path(__file__).parent.parent


def test_deck_gets_wrdata_before_endc(tmp_path):
    deck = curves.write_deck("temp", ROOT / "tb" / "temp.sp", ["master"], tmp_path)
    lines = deck.read_text().splitlines()
    end = lines.index(".endc")
    assert lines[end - 1] == "wrdata temp.data master"
    assert lines[0] == (ROOT / "tb" / "temp.sp").read_text().splitlines()[0]


def test_deck_without_control_fails(tmp_path):
    source = tmp_path / "plain.sp"
    source.write_text("title\n.end\n")
    with pytest.raises(CurveError, match="endc"):
        curves.write_deck("plain", source, ["master"], tmp_path / "decks")


def test_data_columns(tmp_path):
    data = tmp_path / "line.data"
    data.write_text(" v-sweep master\n2.7 0.99\n3.6 1.01\n")
    assert curves.read_data(data, 1) == [[2.7, 3.6], [0.99, 1.01]]


def test_bad_data_fails(tmp_path):
    with pytest.raises(CurveError, match="missing"):
        curves.read_data(tmp_path / "none.data", 1)
    data = tmp_path / "bad.data"
    data.write_text(" v-sweep master\n2.7 0.99\n3.6\n")
    with pytest.raises(CurveError, match="columns"):
        curves.read_data(data, 1)
    data.write_text(" v-sweep master\n2.7 0.99\n3.6 nan\n")
    with pytest.raises(CurveError, match="finite"):
        curves.read_data(data, 1)
