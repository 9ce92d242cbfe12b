"""The rule table against the kit's KLayout DRC sources."""

import re
import shutil
from pathlib import Path

import pytest

from ocelx import kitrules, rules
from ocelx.kitrules import KitError, Statement

KIT = "ihp-sg13g2"
CASES = Path(__file__).parent / "cases" / "kitrules"


@pytest.fixture(scope="module")
def kit():
    return kitrules.kit_rules(KIT)


def synthetic_kit(root):
    folder = root / KIT / kitrules.DECKS
    shutil.copytree(CASES / "rule_decks", folder)
    return folder


def entry(value):
    return {"value": value, "what": "test rule"}


# Installed kit

def test_table_agrees_with_kit(kit):
    problems = kitrules.compare(rules.load().entries, kit)
    assert not problems, "\n".join(problems)


def test_value_5nm_off_fails(kit, tmp_path):
    value = rules.load()["M1.b"]
    text = rules.TABLE.read_text(encoding="utf-8")
    line = re.compile(r'^("M1\.b" = \{value = )[0-9.]+', re.M)
    changed, count = line.subn(rf"\g<1>{value + 0.005:.3f}", text)
    assert count == 1
    table = tmp_path / "rules.toml"
    table.write_text(changed, encoding="utf-8")

    problems = kitrules.compare(rules.load(table).entries, kit)
    assert len(problems) == 1
    assert problems[0].startswith(f"M1.b: table {value + 0.005:.3f}, kit {value:g}")
    assert kitrules.main(["--table", str(table)]) == 1


def test_kit_values(kit):
    assert [statement.value for statement in kit["M2.b"]] == [0.21]
    assert [statement.value for statement in kit["NW.f1"]] == [0.62]
    assert [statement.value for statement in kit["V2.b"]] == [0.22]
    assert "V5.b" not in kit


def test_unknown_rule_not_found(kit):
    problems = kitrules.compare({"M1.zz": entry(0.1)}, kit)
    assert len(problems) == 1
    assert problems[0].startswith("M1.zz: table 0.1, not found")


def test_kit_not_installed(capsys):
    with pytest.raises(KitError, match="kit nokit is not installed"):
        kitrules.kit_rules("nokit")
    assert kitrules.main(["--kit", "nokit"]) == 2
    assert "nokit is not installed" in capsys.readouterr().err


def test_command_passes_on_table(capsys):
    assert kitrules.main([]) == 0
    assert "agree with the kit" in capsys.readouterr().out


# Synthetic kit

def test_loops_expanded(tmp_path):
    synthetic_kit(tmp_path)
    mapping = kitrules.kit_rules(KIT, tmp_path)

    metals = sorted(name for name in mapping if name.endswith(".b") and name.startswith("M"))
    vias = sorted(name for name in mapping if name.startswith("V"))
    assert metals == ["M1.b", "M3.b", "M4.b"]
    assert vias == ["V1.b", "V2.b", "V3.b"]
    assert mapping["M4.b"][0].value == 0.21
    assert mapping["V3.b"][0].value == 0.22
    assert mapping["V3.b"][0].origin == "drc_rules['Vn_b']"


def test_values_read(tmp_path):
    synthetic_kit(tmp_path)
    mapping = kitrules.kit_rules(KIT, tmp_path)
    table = {
        "M1.b": entry(0.18),
        "M1.e": entry(0.22),
        "NW.c1": entry(0.62),
        "Gat.c": entry(0.18),
        "M1.c1": entry(0.05),
    }
    assert kitrules.compare(table, mapping) == []


def test_unreadable_value_not_found(tmp_path):
    synthetic_kit(tmp_path)
    mapping = kitrules.kit_rules(KIT, tmp_path)
    problems = kitrules.compare({"M1.g": entry(0.2), "Cnt.h": entry(0.0)}, mapping)
    assert len(problems) == 2
    assert "M1.g" in problems[0] and "m1_g_value has no drc_rules assignment" in problems[0]
    assert "Cnt.h" in problems[1] and "no '='" in problems[1]


def test_every_source_must_agree():
    main = Statement("main", "deck line 1", 0.18, "drc_rules['M1_b']")
    maximal = Statement("maximal", "maximal line 1", 0.2, "the literal")
    for statements in ([main, maximal], [maximal, main]):
        for value in (0.18, 0.2):
            problems = kitrules.compare({"M1.b": entry(value)}, {"M1.b": statements})
            assert len(problems) == 1
            assert "0.18 from drc_rules" in problems[0] and "0.2 from the literal" in problems[0]


def test_tolerance_limit():
    mapping = {"M1.b": [Statement("main", "deck line 1", 0.18, "drc_rules['M1_b']")]}
    assert kitrules.compare({"M1.b": entry(0.18 + 0.5e-9)}, mapping) == []
    assert len(kitrules.compare({"M1.b": entry(0.18 + 2e-9)}, mapping)) == 1


def test_missing_deck_folder(tmp_path):
    shutil.rmtree(synthetic_kit(tmp_path))
    with pytest.raises(KitError, match="no rule_decks folder"):
        kitrules.kit_rules(KIT, tmp_path)


@pytest.mark.parametrize("name", [kitrules.VALUES_FILE, kitrules.MAXIMAL_DECK])
def test_missing_file(tmp_path, name):
    (synthetic_kit(tmp_path) / name).unlink()
    with pytest.raises(KitError, match=f"no {name}"):
        kitrules.kit_rules(KIT, tmp_path)


@pytest.mark.parametrize("text, message", [
    ('{"drc_rules": {', "cannot be parsed"),
    ('{"rules": {"M1_b": 0.18}}', "no drc_rules table"),
])
def test_bad_values_file(tmp_path, text, message):
    (synthetic_kit(tmp_path) / kitrules.VALUES_FILE).write_text(text, encoding="utf-8")
    with pytest.raises(KitError, match=message):
        kitrules.kit_rules(KIT, tmp_path)


def test_garbled_maximal_deck(tmp_path):
    folder = synthetic_kit(tmp_path)
    shutil.copy(CASES / "garbled.drc", folder / kitrules.MAXIMAL_DECK)
    with pytest.raises(KitError, match="no output.. call found in the maximal deck"):
        kitrules.kit_rules(KIT, tmp_path)


def test_garbled_main_decks(tmp_path):
    folder = synthetic_kit(tmp_path)
    for deck in (folder / "beol").glob("*.drc"):
        shutil.copy(CASES / "garbled.drc", deck)
    with pytest.raises(KitError, match="no output.. call found in the main decks"):
        kitrules.kit_rules(KIT, tmp_path)


def test_unreadable_output_call(tmp_path):
    deck = synthetic_kit(tmp_path) / "beol" / "metal1.drc"
    text = deck.read_text(encoding="utf-8")
    deck.write_text(text + "m1_x_l.output(rule_name, message)\n", encoding="utf-8")
    line = len(text.splitlines()) + 1
    with pytest.raises(KitError, match=f"cannot read the output.. call on line {line}"):
        kitrules.kit_rules(KIT, tmp_path)
