"""Rule values from the kit's DRC deck"""
from functools import lru_cache

from ignis_carry import kit


class RuleError(KeyError):
    pass


@lru_cache(maxsize=None)
def table(kit_name=kit.KIT):
    try:
        return kit.rule_table(kit_name)
    except kit.KitError as error:
        raise RuleError(str(error)) from None


def rule(name, kit_name=kit.KIT):
    """One rule value in um, by the deck's rule name (Gat_b for Gat.b)."""
    rules = table(kit_name)
    key = name.replace(".", "_")
    if key not in rules:
        raise RuleError(f"rule {name} is not in the deck's table")
    value = rules[key]
    if not isinstance(value, (int, float)):
        raise RuleError(f"rule {name} has no number ({value!r})")
    return float(value)
