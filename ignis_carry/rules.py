"""Rule values from the kit's DRC deck"""
import json
import os
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class RuleError(KeyError):
    pass


def deck_table_path(kit=KIT):
    if kit != KIT:
        raise RuleError(f"unknown kit {kit!r}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return Path(root) / kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


@lru_cache(maxsize=None)
def table(kit=KIT):
    path = deck_table_path(kit)
    if not path.is_file():
        raise RuleError(f"no rule table at {path}")
    data = json.loads(path.read_text())
    return data["drc_rules"]


def rule(name, kit=KIT):
    """One rule value in um, by the deck's rule name (Gat_b for Gat.b)."""
    rules = table(kit)
    key = name.replace(".", "_")
    if key not in rules:
        raise RuleError(f"rule {name} is not in the deck's table")
    value = rules[key]
    if not isinstance(value, (int, float)):
        raise RuleError(f"rule {name} has no number ({value!r})")
    return float(value)
