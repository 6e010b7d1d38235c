from decimal import Decimal
from pathlib import Path

import pytest

import kit_rules
from clinch import tech

CASES = Path(__file__).parent / "cases"

@pytest.fixture(scope="module")
def deck():
    return kit_rules.deck_text()


@pytest.fixture(scope="module")
def magic():
    return kit_rules.magic_text()


@pytest.fixture(scope="module")
def deck_case():
    return (CASES / "deck.drc").read_text(encoding="utf-8")


@pytest.fixture(scope="module")
def magic_case():
    return (CASES / "magic.tech").read_text(encoding="utf-8")


# Rules against the kit

@pytest.mark.parametrize("name", list(tech.DECK_RULE))
def test_deck_rule(deck, name):
    assert kit_rules.deck_length(deck, name) == tech.DECK_RULE[name]


@pytest.mark.parametrize("name", list(tech.DECK_AREA))
def test_deck_area(deck, name):
    assert kit_rules.deck_area(deck, name) == Decimal(str(tech.DECK_AREA[name]))


@pytest.mark.parametrize("name", list(tech.MAGIC_RULE))
def test_magic_rule(magic, name):
    assert kit_rules.magic_value(magic, name, tech.MAGIC_MESSAGE[name]) == tech.MAGIC_RULE[name]


def test_every_magic_rule_has_a_message():
    assert set(tech.MAGIC_MESSAGE) == set(tech.MAGIC_RULE)


def test_rule_tables_do_not_overlap():
    assert not set(tech.DECK_RULE) & set(tech.MAGIC_RULE)


# Kit location

def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        tech.kit_root("nokit")


@pytest.mark.parametrize("read", [kit_rules.deck_text, kit_rules.magic_text])
def test_missing_kit_fails(monkeypatch, tmp_path, read):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        read()


@pytest.mark.parametrize("read", [kit_rules.deck_text, kit_rules.magic_text])
def test_missing_deck_file_fails(monkeypatch, tmp_path, read):
    (tmp_path / tech.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        read()


# Deck parser

def test_deck_rule_is_read_in_nanometres(deck_case):
    assert kit_rules.deck_length(deck_case, "m1.1") == tech.DECK_RULE["m1.1"]


def test_deck_rule_just_past_its_value_differs(deck_case):
    assert kit_rules.deck_length(deck_case, "m1.2") == 145
    assert kit_rules.deck_length(deck_case, "m1.2") != tech.DECK_RULE["m1.2"]


def test_deck_area_is_read_in_square_micrometres(deck_case):
    assert kit_rules.deck_area(deck_case, "m1.6") == Decimal(str(tech.DECK_AREA["m1.6"]))
    assert kit_rules.deck_area(deck_case, "m2.6") != Decimal(str(tech.DECK_AREA["m2.6"]))


def test_deck_area_is_not_a_length(deck_case):
    with pytest.raises(ValueError, match="not a length"):
        kit_rules.deck_length(deck_case, "m1.6")


def test_deck_repeated_rule(deck_case):
    assert kit_rules.deck_length(deck_case, "nsdm.1") == 380
    with pytest.raises(ValueError, match="several values"):
        kit_rules.deck_length(deck_case, "psdm.1")


def test_deck_garbled_line_raises(deck_case):
    with pytest.raises(ValueError, match="m2.1"):
        kit_rules.deck_length(deck_case, "m2.1")


def test_deck_missing_rule_raises(deck_case):
    with pytest.raises(KeyError, match="m3.1"):
        kit_rules.deck_length(deck_case, "m3.1")


# Magic parser

def test_magic_continued_statement(magic_case):
    assert kit_rules.magic_value(magic_case, "poly.4", tech.MAGIC_MESSAGE["poly.4"]) == tech.MAGIC_RULE["poly.4"]


def test_magic_rule_just_past_its_value_differs(magic_case):
    value = kit_rules.magic_value(magic_case, "poly.8", tech.MAGIC_MESSAGE["poly.8"])
    assert value == 135
    assert value != tech.MAGIC_RULE["poly.8"]


def test_magic_tag_separates_shared_message(magic_case):
    assert kit_rules.magic_value(magic_case, "licon.8", tech.MAGIC_MESSAGE["licon.8"]) == 50
    assert kit_rules.magic_value(magic_case, "licon.8a", tech.MAGIC_MESSAGE["licon.8a"]) == 80


def test_magic_garbled_statement_raises(magic_case):
    with pytest.raises(ValueError, match="licon.14"):
        kit_rules.magic_value(magic_case, "licon.14", tech.MAGIC_MESSAGE["licon.14"])


def test_magic_missing_rule_raises(magic_case):
    with pytest.raises(KeyError, match="poly.5"):
        kit_rules.magic_value(magic_case, "poly.5", tech.MAGIC_MESSAGE["poly.5"])
