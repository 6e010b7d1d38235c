"""Rule values read from the kit's own decks, for comparison with clinch.tech."""

import re
from decimal import Decimal

from clinch import tech

DECK_MESSAGE = re.compile(r':\s*([0-9]+(?:\.[0-9]+)?)\s*(um²|um)\s*$')
NUMBER = re.compile(r"^[0-9]+$")


def agreed(name, values):
    """The one value that every statement of a rule gives."""
    if not values:
        raise KeyError(f"no rule {name}")
    if len(set(values)) > 1:
        raise ValueError(f"rule {name} has several values: {sorted(set(values))}")
    return values[0]


def deck_value(text, name):
    """A rule of the KLayout deck as (value, unit), the unit being 'um' or 'um²'."""
    output = re.compile(r'\.output\("' + re.escape(name) + r'"\s*,\s*"([^"]*)"')
    values = []
    for line in text.splitlines():
        if line.lstrip().startswith("#") or f'.output("{name}"' not in line:
            continue
        found = output.search(line)
        value = DECK_MESSAGE.search(found.group(1)) if found else None
        if not value:
            raise ValueError(f"no value at the end of the message of {name}: {line.strip()}")
        values.append((Decimal(value.group(1)), value.group(2)))
    return agreed(name, values)


def deck_length(text, name):
    """A length rule of the KLayout deck, in nanometres."""
    value, unit = deck_value(text, name)
    if unit != "um":
        raise ValueError(f"rule {name} is in {unit}, not a length")
    return value * 1000


def deck_area(text, name):
    """An area rule of the KLayout deck, in square micrometres."""
    value, unit = deck_value(text, name)
    if unit != "um²":
        raise ValueError(f"rule {name} is in {unit}, not an area")
    return value


def statements(text):
    """Lines of a Magic technology file, with continued lines joined and comments left out."""
    joined, pending = [], ""
    for line in text.splitlines():
        line = line.rstrip()
        if line.lstrip().startswith("#"):
            continue
        if line.endswith("\\"):
            pending += line[:-1] + " "
            continue
        joined.append(pending + line)
        pending = ""
    if pending:
        joined.append(pending)
    return joined


def magic_value(text, name, message):
    """A rule of Magic's DRC section in nanometres, from the statement that carries message and tag."""
    values = []
    for statement in statements(text):
        quoted = re.search(r'"([^"]*)"', statement)
        if not quoted or message not in quoted.group(1) or f"({name})" not in quoted.group(1):
            continue
        numbers = [word for word in statement[:quoted.start()].split() if NUMBER.match(word)]
        if len(numbers) != 1:
            raise ValueError(f"no single value in the statement of {name}: {statement.strip()}")
        values.append(int(numbers[0]))
    return agreed(name, values)


def deck_text():
    return tech.klayout_deck().read_text(encoding="utf-8")


def magic_text():
    return tech.magic_tech().read_text(encoding="utf-8")
