import re
from pathlib import Path

import pytest

from isecop import model, ripple_phases

ROOT = Path(__file__).resolve().parents[1]


def deck_lines():
    return (ROOT / "tb/ripple.sp").read_text().splitlines()


def deck_timing():
    marker = next(line for line in deck_lines() if line.startswith(ripple_phases.BEGIN))
    gap = float(re.search(r"--bus-gap-ns (\S+)", marker)[1])
    overlap = float(re.search(r"--overlap-ns (\S+)", marker)[1])
    return gap * 1e-9, overlap * 1e-9


def levels(edges):
    # the level after each change, with the time it starts to move
    level = edges[0][1]
    changes = []
    for when, new in edges[1:]:
        if new != level:
            changes.append((when * 1e6, new))
            level = new
    return edges[0][1], changes


def deck_levels(text):
    if not text.startswith("PWL("):
        return int(text), []
    numbers = re.findall(r"(\S+?)u? (\d)", text[4:-1])
    points = [(float(when.rstrip("u")), int(level)) for when, level in numbers]
    first = points[0][1]
    changes = [(points[index][0], points[index + 1][1])
               for index in range(1, len(points) - 1, 2)]
    return first, changes


def test_phase_lines_follow_the_model_schedule():
    sources = {}
    for line in deck_lines():
        words = line.split(maxsplit=3)
        if len(words) == 4 and words[1].endswith("_L") and words[0] == "V" + words[1][:-2]:
            sources[words[1][:-2]] = words[3]
    expected = model.phase_edges(ripple_phases.schedule(), *deck_timing())
    assert len(sources) == len(expected) == 49
    for line, edges in expected.items():
        first, changes = deck_levels(sources[model.line_port(line)])
        want_first, want_changes = levels(edges)
        assert first == want_first, line
        assert [level for _, level in changes] == [level for _, level in want_changes], line
        # times in us, held to 1 ps, since rounding both sides to a fixed digit could
        # split a time that ends in 5 at that digit
        assert [when for when, _ in changes] == pytest.approx([when for when, _ in want_changes],
                                                              abs=1e-6), line


def test_every_phase_line_swings_to_vdda_through_its_wire():
    text = "\n".join(deck_lines())
    for line in model.phase_edges(ripple_phases.schedule(), *deck_timing()):
        port = model.line_port(line)
        assert f"B{port} {port}_S 0 V=v(VDDA)*v({port}_L)" in text
        assert f"X{port} {port}_S {port} phase_wire" in text


def test_bank_instance_is_one_line():
    bank = [line for line in deck_lines() if line.startswith("Xbank ")]
    assert len(bank) == 1
    assert bank[0].split()[-1] == "copier_bank"


def test_phase_lines_are_as_the_generator_writes_them(tmp_path):
    deck = tmp_path / "ripple.sp"
    deck.write_text((ROOT / "tb/ripple.sp").read_text())
    gap, overlap = deck_timing()
    ripple_phases.rewrite(deck, gap, overlap)
    assert deck.read_text() == (ROOT / "tb/ripple.sp").read_text()
