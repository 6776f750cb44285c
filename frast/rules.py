"""Design-rule values in um, read from the file the kit's DRC deck itself
uses (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json).

``rule("M1.b")`` returns 0.18.  Names are the DRC manual's; the deck keeps one
set of values for Metal2..Metal5 under "Mn", so "M2.a" reads "Mn_a", and one
for Via2..Via4 under "Vn", so "V2.a" reads "Vn_a".
"""
import functools
import json
import re

from . import kit

DECK_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


@functools.lru_cache(maxsize=None)
def table():
    return json.loads(kit.path(DECK_JSON).read_text())["drc_rules"]


def rule(name):
    key = re.sub(r"^V[2-4]\.", "Vn.", re.sub(r"^M[2-5]\.", "Mn.", name)).replace(".", "_")
    try:
        return float(table()[key])
    except KeyError:
        raise KeyError(f"rule {name} ({key}) is not in the kit's {DECK_JSON}") from None
