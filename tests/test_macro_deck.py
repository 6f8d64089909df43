import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def instances(text, ground):
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            found[words[0].lower()] = [ground.get(word, word) for word in words[1:]]
    return found


def top_instances():
    text = (ROOT / "spice/isecop.spice").read_text()
    body = text[text.index(".subckt isecop "):text.index(".ends isecop")]
    body = body.split("\n", 2)[2]
    return instances(body, {"VSS": "0"})


def deck_instances():
    text = (ROOT / "tb/macro.sp").read_text()
    return instances(text, {})


def test_deck_holds_every_block_of_the_top_but_the_sequencer():
    top = top_instances()
    deck = deck_instances()
    assert "xseq" in top
    del top["xseq"]
    assert set(top) <= set(deck)
    for name, nodes in top.items():
        assert deck[name] == nodes, name


def test_bank_instance_is_one_line():
    lines = (ROOT / "tb/macro.sp").read_text().splitlines()
    bank = [line for line in lines if line.startswith("Xbank ")]
    assert len(bank) == 1
    assert bank[0].split()[-1] == "copier_bank"


def test_a_changed_node_is_seen():
    top = top_instances()
    deck = deck_instances()
    deck["xmir"] = [node.replace("PARK", "VSS") for node in deck["xmir"]]
    assert deck["xmir"] != top["xmir"]


def test_bank_bench_holds_the_bank_alone_on_one_line():
    text = (ROOT / "tb/bank.sp").read_text()
    assert set(instances(text, {})) & {"xref", "xdac", "xmir", "xpg"} == set()
    bank = [line for line in text.splitlines() if line.startswith("Xbank ")]
    assert len(bank) == 1
    assert bank[0].split()[1:] == top_instances()["xbank"]
