"""Whether a figure agrees with its independent re-measure, judged on what
the independent deck itself wrote.

A re-measure stage (frast.flow's remeasure for a held-state cell, its
rate_remeasure for a stage's data rate, its sims_remeasure for every cell's
model-following bench, the PVT detector's)
keeps, per figure, a Row: the bench's value, the independent
value it stored, and where that value comes from: the deck's log and the
measure's name in it.  disagreement() reads the log again with the deck's
own reader and compares what it finds with the bench's value under the
spec's resim tolerances.  So a re-measure that stored the bench's own value,
or ran no deck, cannot pass: the log is the evidence, not the stored value.
"""
from dataclasses import dataclass
from pathlib import Path

from . import spec
from .assemblies.pvt import remeasure as detector_deck
from .signoff import dc_deck, follow_deck, rate_deck
from .signoff import remeasure as held_deck

# each deck's reader of its own log: {measure name: value}
READERS = {"held": held_deck.read, "detector": detector_deck.read, "follow": follow_deck.read,
           "rate": rate_deck.read, "dc": dc_deck.read}


@dataclass(frozen=True)
class Row:
    key: str            # the figure
    bench: object       # the bench's value (a list of codes; None: no crossing)
    independent: object  # the value the re-measure stage stored
    unit: str           # 'v', 's', 'j', 'a' (spec.within), 'switch' (a switching point), 'code',
                        # 'verdict' (a level's pass 1 or fail 0)
    log: Path | None    # the independent deck's log
    measure: str        # the measure's name in it
    deck: str           # whose deck wrote the log: a key of READERS


def within(bench, independent, unit):
    """The spec's resim tolerance: codes and verdicts exactly, a
    comparator's switching point within resim_abs_switch, every other unit
    as frast.spec.within says; None (no crossing) agrees only with None."""
    if unit in ("code", "verdict") or bench is None or independent is None:
        return bench == independent
    if unit == "switch":
        return abs(independent - bench) <= spec.value("tolerance.resim_abs_switch")
    return spec.within(independent, bench, unit, "resim")


def _text(v):
    if v is None:
        return "none"
    return " ".join(map(str, v)) if isinstance(v, list) else f"{v:.4g}"


class NotInDeck(ValueError):
    """A row whose value its deck's log does not hold."""


def read_back(row):
    """The value row's deck wrote for its measure, read from the log again;
    NotInDeck where there is none (no log, the measure absent) or where it
    is not the value the row stored."""
    if row.log is None or not Path(row.log).is_file():
        raise NotInDeck(f"no independent deck output ({row.log})")
    found = READERS[row.deck](row.log)
    if row.measure not in found:
        raise NotInDeck(f"{row.log} holds no {row.measure}")
    if found[row.measure] != row.independent:
        raise NotInDeck(f"stored independent {_text(row.independent)}, "
                        f"but {row.log} says {_text(found[row.measure])}")
    return found[row.measure]


def disagreement(row):
    """None if row's deck wrote the value the row stored (read_back) and it
    is within the resim tolerance of the bench's value; otherwise why not."""
    try:
        deck = read_back(row)
    except NotInDeck as e:
        return str(e)
    if not within(row.bench, deck, row.unit):
        return f"bench {_text(row.bench)}, independent {_text(deck)}"
    return None


def failures(rows):
    """One line for each row whose deck does not agree with its bench."""
    return [f"re-measure disagrees: {r.key}: {why}" for r in rows if (why := disagreement(r))]
