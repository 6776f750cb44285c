"""A short report per cell: reports/<cell>.md, written from a Stages run.

Its figures are the cell's figures (figures.json, committed beside the
drawing); each stands beside its re-measurement by the independent deck.
"""
from pathlib import Path

import klayout.db as db

from . import agreement, cells, draw, figures, floorplan, kitpad, spec, unmet
from .damage import damage_verdict
from .signoff import held, sim

REPORTS = Path(__file__).resolve().parent.parent / "reports"
# the spec's tolerance unit -> (scale to the display unit, display unit)
# (the held-state figures' display units: a re-measured current is shown in mA)
SCALE = {figures.UNITS[shown][0]: (1 / figures.UNITS[shown][1], shown) for shown in ("V", "ps", "pJ", "mA", "um2")}


def _ok(flag):
    return "clean" if flag else "FAIL"


def _area(gds, cell):
    ly = db.Layout()
    ly.read(str(gds))
    b = ly.cell(cell).dbbox_per_layer(draw.li(ly, "prBoundary"))
    return b.width(), b.height()


def _remeasured(st):
    """{figure key: its frast.agreement row}"""
    return {row.key: row for row in st.results["remeasure"]}


def _pair(row):
    """bench / independent, marked where the deck's own log disagrees."""
    f, shown = SCALE[row.unit]
    digits = figures.DIGITS[shown]
    return (f"{row.bench * f:.{digits}f} / {row.independent * f:.{digits}f}"
            + ("" if agreement.disagreement(row) is None else " **DISAGREE**"))


def _followed_again(st, m, c):
    """The independent deck's rows of one run (st.results['sims_remeasure']):
    how many levels, the largest |bench - independent|, and whether every
    level and verdict agrees, judged on the deck's log (frast.agreement)."""
    rows = [r for r in st.results.get("sims_remeasure", [])
            if r.key.removesuffix(" verdict").endswith(f" {m:g}V {c}")]
    if not rows:
        return "not run"
    bad = agreement.failures(rows)
    diffs = [abs(r.bench - r.independent) for r in rows if r.unit == "v" and r.independent is not None]
    largest = f", largest difference {max(diffs) * 1e3:.3f} mV" if diffs else ""
    return f"{sum(r.unit == 'v' for r in rows)} levels{largest}, " + (
        "agrees" if not bad else f"**{len(bad)} DISAGREE**")


def _model_table(st):
    # the supply the bench ran at: VDDIO, or VDD for a cell without a pad supply
    rows = ["| supply | corner | vectors simulated (not simulated) | verdict | independent deck (levels and verdicts) |",
            "|---|---|---|---|---|"]
    for (m, c), r in st.results["sims"].items():
        rows.append(f"| {m:g} V | {c} | {r.vectors} ({len(r.skipped)}) | "
                    f"{'follows the model' if not r.failures else f'{len(r.failures)} FAILURES'} | "
                    f"{_followed_again(st, m, c)} |")
    return rows


def _skipped_table(st):
    """The vectors the source prints as SKIP, with why, in each supply mode
    (the source prints the same ones at every corner)."""
    by_mode = {}
    for (m, _), r in st.results["sims"].items():
        by_mode.setdefault(m, r.skipped)
    if not any(by_mode.values()):
        return []
    rows = ["Vectors not simulated (the vector source's SKIP lines), with why:", "",
            f"| supply | inputs ({' '.join(st.mod.INPUTS)}) | model ({' '.join(sim.outputs(st.mod))}) | why |",
            "|---|---|---|---|"]
    for m, skipped in by_mode.items():
        rows += [f"| {m:g} V | {' '.join(v.bits)} | {' '.join(v.expected)} | {v.why} |" for v in skipped]
    return rows + [""]


def _edge_table(st):
    rem = _remeasured(st)
    rows = ["| edge | PAD load (pF) | VDDIO | corner | delay (ps) | slew 10-90 % (ps) | IOVDD energy per edge (pJ) |",
            "|---|---|---|---|---|---|---|"]
    for r in sorted(filter(figures.is_timing, st.results["held"]),
                    key=lambda r: (r.load, -r.mode, r.corner, r.transition)):
        cols = [_pair(rem[figures.edge_key(w, r)]) if figures.edge_key(w, r) in rem else "-"
                for w, _ in figures.EDGE_FIGURES]
        rows.append(f"| {r.transition} ({r.kind}) | {r.load * 1e12:g} | {r.mode:g} V | {r.corner} | "
                    + " | ".join(cols) + " |")
    # the other outputs' edges (a cell's TIMED): delay and slew, no energy of their own
    for r in sorted((r for r in st.results["held"] if getattr(r, "edges", None)
                     and (r.mode, r.corner, r.temp) in figures.timing_points()),
                    key=lambda r: (r.load, -r.mode, r.corner, r.transition)):
        for pin, (kind, _, _) in sorted(r.edges.items()):
            cols = [_pair(rem[k]) if k in rem else "-" for k in
                    (figures.pin_edge_key(w, pin, r) for w in ("delay", "slew"))]
            rows.append(f"| {pin}: {r.transition} ({kind}) | {r.load * 1e12:g} | {r.mode:g} V | {r.corner} | "
                        + " | ".join(cols) + " | - |")
    return rows


def _stress_table(st):
    s, limit, rem = st.results["stress"], spec.value("stress.limit"), _remeasured(st)
    listed = set(unmet.keys(st.unmet_list))
    order = [d[0] for d in cells.devices(st.cell, st.schematic)]
    rows = ["| device | pair | worst, bench / independent (V) | where: VDDIO, corner, temperature, held state > edge | |",
            "|---|---|---|---|---|"]
    for (d, p) in sorted(s["worst"], key=lambda k: (order.index(k[0]), held.PAIRS.index(k[1]))):
        v, where = s["worst"][(d, p)]
        k = figures.stress_key(d, p)
        mark = ""
        if v > limit:
            mark = "**oxide FAIL**" if p in held.OXIDE else (
                "unmet list" if unmet.key(st.cell, k) in listed else "**NOT LISTED**")
        rows.append(f"| {d} | {p[0]}-{p[1]} | {_pair(rem[k])} | {where} | {mark} |")
    return rows


def _forward_table(st):
    s, limit, rem = st.results["stress"], spec.value("stress.forward_limit"), _remeasured(st)
    listed = set(unmet.keys(st.unmet_list))
    rows = ["| device or well | junction | worst forward bias, bench / independent (V) | where | |",
            "|---|---|---|---|---|"]
    for (d, j), (v, where) in sorted(s["forward"].items()):
        k = figures.forward_key(d, j)
        mark = "" if v <= limit else ("unmet list" if unmet.key(st.cell, k) in listed else "**NOT LISTED**")
        rows.append(f"| {d} | {j} | {_pair(rem[k])} | {where} | {mark} |")
    return rows


def _static_table(st):
    """Leakage from IOVDD, and the other supplies' and the bias inputs'
    currents (the bias circuits' current), in each held state."""
    regen, rem = st.results["figures"]["regenerated"], _remeasured(st)
    pins = list(held.sources(st.mod))
    # the unit _pair shows a current in
    u = SCALE["a"][1]
    rows = [f"| held state | VDDIO | corner | IOVDD leakage ({u}) | "
            + " | ".join(f"from {p} ({u})" for p in pins) + " |",
            "|---|---|---|---|" + "---|" * len(pins)]
    def shown(k):
        if k in rem:
            return _pair(rem[k])
        f = regen.get(k)
        if f is None:
            return "-"
        return f"{f['value'] * figures.UNITS[f['unit']][1] * SCALE['a'][0]:.{figures.DIGITS[u]}f}"
    for m, c, t in figures.timing_points():
        for state in st.mod.HELD:
            key = f"leakage {state} {m:g}V {c} {t:g}C"
            if key in regen:
                cols = [shown(key)] + [shown(f"current {p} {state} {m:g}V {c} {t:g}C") for p in pins]
                rows.append(f"| {state} | {m:g} V | {c} | " + " | ".join(cols) + " |")
    return rows


def _cost_table(st):
    """The stage against the one it replaces: the module's BASELINE (a
    committed figures file), BASELINE_NOTE (what it is), BASELINE_EDGES and
    BASELINE_STATES (our edge or state name -> the baseline's)."""
    mod = st.mod
    base = figures.read_any(mod.BASELINE)
    regen = st.results["figures"]["regenerated"]
    w, h = _area(st.results["layout"], st.cell)
    rows = [f"Baseline: `{Path(mod.BASELINE).name}`: {mod.BASELINE_NOTE}", "",
            "| figure | baseline | this stage | ratio |", "|---|---|---|---|",
            f"| area (um2) | {base['area']['value']:.1f} | {w * h:.1f} | {w * h / base['area']['value']:.2f} |"]
    pts = figures.timing_points()
    for ours, theirs in mod.BASELINE_EDGES.items():
        for m, c, t in pts:
            for what in ("delay", "slew", "energy"):
                a = base.get(f"{what} {theirs} {m:g}V {c} {t:g}C")
                b = regen.get(f"{what} {ours} {m:g}V {c} {t:g}C")
                if a and b:
                    # a ratio only against a baseline that draws (an energy near zero has none)
                    ratio = f"{b['value'] / a['value']:.2f}" if a["value"] > 0 else "-"
                    rows.append(f"| {what} {ours} (baseline {theirs}), {m:g} V {c} ({b['unit']}) | "
                                f"{a['value']} | {b['value']} | {ratio} |")
    for ours, theirs in getattr(mod, "BASELINE_STATES", {}).items():
        for m, c, t in pts:
            a = base.get(f"leakage {theirs} {m:g}V {c} {t:g}C")
            b = regen.get(f"leakage {ours} {m:g}V {c} {t:g}C")
            if a and b:
                rows.append(f"| IOVDD leakage in {ours} (baseline {theirs}), {m:g} V {c} (nA) | "
                            f"{a['value']} | {b['value']} | - |")
    return rows


def _shown(st, key):
    """A figure as bench / independent where re-measured, else its value."""
    rem, regen = _remeasured(st), st.results["figures"]["regenerated"]
    if key in rem:
        return _pair(rem[key])
    return str(regen[key]["value"]) if key in regen else "-"


def _codes_section(st):
    """The stage at the stated load: each corner's code against every path
    on, the reference pad beside it, the spreads, the highest data rate, the
    area against the slot."""
    mod, runs = st.mod, st.results["codes"]
    load = mod.PATTERN_LOAD
    tag = figures.load_tag(load)
    t = spec.value("pvt.nominal_temperature")
    ref = kitpad.reference()
    regen = st.results["figures"]["regenerated"]
    gates = st.gates(regen)
    out = ["## The stage at the stated load: codes, reference pad, spread, data rate (post-layout)", "",
           f"PAD load {load * 1e12:g} pF (load.stated {spec.value('load.stated') * 1e12:g} pF and the pad's "
           f"own {spec.value('load.pad_own') * 1e12:g} pF), {t} C. Each corner's code as the detectors give it "
           "(Table I, frast/assemblies/pvt/table1.toml; 2×VDD output buffer paper, Section II-C: slow all "
           "three paths, typical a and b, fast a alone), the pull-down side by NS/NF, the pull-up side by "
           "PS/PF; 'all' is every path on (the uncompensated stage). Delay from the 50 % point of the input "
           "that turns the paths on; slew 10-90 %; IOVDD peak current and energy over the edge and its hold "
           "(bench / independent .meas deck).", "",
           "| VDDIO | corner | code N / P | fall delay (ps) | fall slew (ps) | rise delay (ps) | rise slew (ps) "
           "| rise IOVDD peak (mA) | rise IOVDD energy (pJ) | all: fall slew (ps) | all: rise slew (ps) |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    key = lambda what, tr, m, c: f"{what} {tr} {m:g}V {c} {t:g}C{tag}"
    (rc, ra), (fc, fa) = figures.CODE_EDGES["rise"], figures.CODE_EDGES["fall"]
    for m in spec.value("supply.vddio_modes"):
        for c in spec.value("pvt.mos_corners"):
            code = f"{mod.code_of(c, 'n')} / {mod.code_of(c, 'p')}"
            out.append(f"| {m:g} V | {c} | {code} | " + " | ".join(
                _shown(st, key(w, tr, m, c)) for w, tr in (("delay", fc), ("slew", fc), ("delay", rc), ("slew", rc),
                                                           ("peak", rc), ("energy", rc), ("slew", fa), ("slew", ra)))
                + " |")
    out += ["", f"The kit's {spec.value('rate.reference_pad')} ({spec.value('rate.reference_corner')} Liberty, "
            f"its data arc at {spec.value('load.stated') * 1e12:g} pF, frast/kitpad.py): rise delay "
            f"{ref['rise']['delay'] * 1e12:.0f} ps, slew {ref['rise']['slew'] * 1e12:.0f} ps; fall delay "
            f"{ref['fall']['delay'] * 1e12:.0f} ps, slew {ref['fall']['slew'] * 1e12:.0f} ps (at 3.3 V, 16 mA).", "",
            "Slew spread over the five corners (slowest less fastest), with each corner's code and with every "
            "path on; the gates: at the typical corner with its code, the data rate as the toggle reaches it "
            "(its shortest bit time, below) no longer than one over the spec's rate (rate.bits_per_s) and each "
            "edge's slew within the reference pad's; the compensated spread no larger than the uncompensated.", "",
            "| figure | value | limit | |", "|---|---|---|---|"]
    rem = _remeasured(st)

    def independent_spread(k):
        """The spread of k from the independent deck's slews, or '-'."""
        edge, mode, which = k.split()[2], float(k.split()[3].rstrip("V")), k.split()[-1]
        tr = figures.CODE_EDGES[edge][0 if which == "compensated" else 1]
        xs = [rem.get(key("slew", tr, mode, c)) for c in spec.value("pvt.mos_corners")]
        return "-" if None in xs else f"{(max(x.independent for x in xs) - min(x.independent for x in xs)) * 1e12:.1f}"
    for k in sorted(gates):
        v = regen.get(k, {}).get("value")
        lim, unit = gates[k]
        shown = f"{v} {unit}" + (f" (independent: {independent_spread(k)} ps)" if k.startswith("spread ") else "")
        out.append(f"| `{k}` | {shown} | {lim:g} {unit} | {'met' if v is not None and v <= lim else 'UNMET'} |")
    for m in spec.value("supply.vddio_modes"):
        for edge in ("rise", "fall"):
            k = figures.spread_key(edge, m, load, "uncompensated")
            if k not in gates and k in regen:
                out.append(f"| `{k}` | {regen[k]['value']} ps | - | |")
    out += ["", *_rate_table(st, key, ((rc, fc), (ra, fa)))]
    w, h = _area(st.results["layout"], st.cell)
    sw, sh, _ = floorplan.slot()
    at = mod.slot_place(w)
    under = floorplan.under_rails(st.results["layout"], st.cell, at)
    out += ["", "### Floor plan in the pad slot", "",
            f"Area: {w:.2f} x {h:.2f} um = {w * h:.0f} um2, against the pad slot's {sw:g} x {sh:g} um = "
            f"{sw * sh:.0f} um2 ({100 * w * h / (sw * sh):.1f} %); placed at x {at[0]:g}, y {at[1]:g} um "
            f"(`slot_place`): {floorplan.fits(st.results['layout'], st.cell, at) or 'inside the slot'}. "
            f"The ring's rails ({spec.value('rate.reference_pad')}'s LEF, full-width pins) cross the slot on "
            "Metal3 to TopMetal2; a pad's own devices and wiring belong in FEOL, Metal1 and Metal2 under them. "
            "The stage's own area on each rail layer under a rail of that layer:", "",
            "| layer | area under the rails (um2) |", "|---|---|",
            *[f"| {layer} | {a:.2f} |" for layer, a in under.items()], ""]
    return out


def _rate_table(st, key, edges):
    """The data rate at the stated load: the toggle's shortest bit time
    (signoff.rate) and its rate, bench / the independent deck's own
    bisection, the slowest transition there, and the derivation's
    prediction from the settled edges of the code bench."""
    from .signoff import rate
    mod, regen = st.mod, st.results["figures"]["regenerated"]
    rows = {r.key: r for r in st.results.get("rate_remeasure", [])}
    found = st.results.get("rate", {})
    lo, hi = mod.RATE_BOUNDS
    out = [f"Data rate (spec [rate]: the highest toggle rate at which PAD goes 10 % to 90 % within half a bit), "
           f"simulated: from PAD settled low, a toggle of {mod.TOGGLE_BITS} bits (each change break before make, "
           f"from its bit's start) passes where every transition crosses 10 % and then 90 % of VDDIO (a fall: "
           f"90 % then 10 %) within its bit, the two at most half a bit apart. Its shortest passing bit time is "
           f"bisected between {lo * 1e12:g} and {hi * 1e12:g} ps in {mod.RATE_STEPS} halvings (a resolution of "
           f"{rate.resolution(mod) * 1e12:g} ps); at it the toggle passes and 1 ps under it fails, both simulated. "
           "Bench / independent deck (its own bisection, signoff/rate_deck.py). The slowest transition is its "
           "10-90 % time at the found bit time (bench / independent). The prediction is the derivation's: one "
           "over twice the slower settled edge's 10-90 % slew of the code bench (each edge from a held state).", "",
           "| VDDIO | corner | paths | data rate (Mbit/s) | shortest bit time (ps) | slowest transition (ps) "
           "| predicted (Mbit/s) |", "|---|---|---|---|---|---|---|"]
    t = spec.value("pvt.nominal_temperature")
    for m in spec.value("supply.vddio_modes"):
        for c in spec.value("pvt.timing_corners"):
            for which, (rise_tr, fall_tr) in zip(rate.WHICH, edges):
                k = figures.toggle_key(m, c, t, mod.PATTERN_LOAD, which)
                s = [regen.get(key("slew", tr, m, c), {}).get("value") for tr in (rise_tr, fall_tr)]
                predicted = f"{1e6 / (2 * max(s)):.1f}" if None not in s else "-"
                bit = regen.get(k, {}).get("value")
                ind = rows.get(k)
                ind_bit = None if ind is None else ind.independent * 1e12
                marks = "" if ind is None or agreement.disagreement(ind) is None else " **DISAGREE**"
                slow = rows.get(f"{k}: slowest 10-90 % at it")
                f = found.get((m, c, which))
                paths = "the code" if which == "code" else "every path"
                out.append(f"| {m:g} V | {c} | {paths} | "
                           + (f"{1e6 / bit:.1f} / {'-' if ind_bit is None else f'{1e6 / ind_bit:.1f}'}{marks}"
                              if bit else "-")
                           + f" | {bit if bit else '-'} / {'-' if ind_bit is None else f'{ind_bit:.1f}'} | "
                           + (_pair(slow) if slow else "-")
                           + f" | {predicted} |")
    bad = [f"- **{x}**" for f in found.values() for x in f.failures()]
    return out + ([""] + bad if bad else []) + [""]


def _reported_section(st):
    """The scenarios reported, not gated: the power-up in the order the pad
    does not require, the supply tolerances."""
    worst = figures.reported_worst(st.reported())
    if not worst:
        return []
    out = ["## Reported, not gated: the other power-up order, the supply tolerances", "",
           f"The pad requires {spec.value('supply.power_up_first')} up first (supply.power_up_first); the runs "
           "in that order count with the held-state bench above. Below, per scenario, the largest terminal pair "
           "and the largest junction forward bias of any device (bench / independent).", "",
           "| figure | device, pair | bench / independent (V) | where |", "|---|---|---|---|"]
    for k, (v, r, what) in sorted(worst.items()):
        out.append(f"| `{k}` | {' '.join(what[1:])} | {_shown(st, k)} | "
                   f"{r.corner}, {r.temp:g} C, {r.transition} |")
    return out + [""]


def _generator_section(st):
    """A generator's levels (LEVEL_PINS), its DC sweep (DC_SWEEP) and its
    floor plan in the pad slot (slot_place, without a codes section)."""
    r, mod = st.results, st.mod
    regen = r["figures"]["regenerated"]
    gates = st.gates(regen)
    out = []
    keys = [k for k in sorted(regen) if k.startswith("level ") or k.startswith("dc sweep")]
    if keys:
        tol = spec.value("levels.tolerance")
        out += ["## Levels and DC sweep (post-layout)", "",
                "Each output's largest distance from its target (`target()`; VG2: spec `[vg2]`, max(0, VDDIO - "
                f"VDD)) per held state and VDDIO mode over the held-state bench and the levels sweep (the mode and "
                f"its tolerances, every MOS corner and temperature), and over the DC sweep "
                f"(VDDIO {spec.vg2_sweep()[0]:g} to {spec.vg2_sweep()[-1]:g} V in steps of "
                f"{spec.value('vg2.sweep_step'):g} V, every MOS corner and temperature), gated at {tol:g} V; "
                "the DC sweep's largest static current from each supply over each mode's band, reported.", "",
                "| figure | value | limit | run | verdict |", "|---|---|---|---|---|"]
        for k in keys:
            f = regen[k]
            lim = gates.get(k)
            verdict = ("met" if f["value"] <= lim[0] else "UNMET") if lim else "reported"
            out.append(f"| `{k}` | {f['value']} {f['unit']} | {f'{lim[0]:g} {lim[1]}' if lim else '-'} | "
                       f"{f.get('run', '-')} | {verdict} |")
        rows = r.get("dc_remeasure", [])
        if rows:
            bad = agreement.failures(rows)
            worst = max((abs(x.bench - x.independent) for x in rows
                         if x.unit == "v" and x.bench is not None and x.independent is not None), default=None)
            out += ["", f"The DC sweep's independent deck (`frast/signoff/dc_deck.py`, `meas dc` on the law written "
                    f"anew) re-measured {len({x.log for x in rows})} runs, {len(rows)} values: "
                    + ("all agree" if not bad else f"**{len(bad)} disagree**")
                    + (f"; the worst distance differs by at most {worst * 1e3:.2f} mV." if worst is not None else ".")]
        out.append("")
    if hasattr(mod, "slot_place") and "codes" not in r:
        w, h = _area(r["layout"], st.cell)
        sw, sh, _ = floorplan.slot()
        at = mod.slot_place(w)
        under = floorplan.under_rails(r["layout"], st.cell, at)
        out += ["## Floor plan in the pad slot", "",
                f"Placed at x {at[0]:g}, y {at[1]:g} um of the {sw:g} x {sh:g} um slot (`slot_place`): "
                f"{floorplan.fits(r['layout'], st.cell, at) or 'inside the slot'}. Its own area on each rail layer "
                "under a rail of that layer, but a MIM's plates on a rail of its own net (`floorplan MIM on rail "
                f"bands`: {floorplan.mim_on_rails(r['layout'], st.cell, at):.2f} um2):", "",
                "| layer | area under the rails (um2) |", "|---|---|",
                *[f"| {layer} | {a:.2f} |" for layer, a in under.items()], ""]
    return out


def _held_section(st):
    r, mod = st.results, st.mod
    step = spec.value("bench.step")
    h_runs = r["held"]
    n_tr = len({x.transition for x in h_runs})
    n_pts = len({(x.mode, x.corner, x.temp) for x in h_runs})
    loads = sorted({x.load for x in h_runs})
    out = [
        "## Held-state bench (post-layout)",
        "",
        f"{len(h_runs)} runs: {n_tr} edges (every ordered pair of the held states "
        f"{', '.join(mod.HELD)}) at {n_pts} points ({len(spec.value('supply.vddio_modes'))} VDDIO modes x "
        f"{len(spec.value('pvt.mos_corners'))} corners x {len(spec.value('pvt.temperatures'))} temperatures), "
        f"each at a PAD load of {' and '.join(f'{c * 1e12:g} pF' for c in loads)}. "
        f"Each starts from the operating point of its held state, holds it {spec.value('bench.lead_steps')} "
        f"steps, changes inputs break-before-make {spec.value('bench.bbm_steps')} steps apart and holds the "
        f"new state {spec.value('bench.hold_steps')} steps (step {step * 1e12:g} ps). In a Z state an outside "
        f"driver ({spec.value('bench.outside_driver_r'):g} ohm) holds PAD.",
        "",
        f"### Edges the stage drives, at {spec.value('pvt.nominal_temperature')} C "
        "(bench / independent .meas deck)",
        "",
        "Delay from the 50 % point of the input that turns the path on to PAD's 50 %. Energy: drawn from "
        "IOVDD from the edge's first input change to the end of its hold.",
        "",
        *(_edge_table(st) if any(x.kind for x in h_runs) else ["None: no held state of this cell drives an edge."]),
        "",
        "### Static currents in each held state (its operating point; bench / independent)",
        "",
        *_static_table(st),
        "",
        f"### Stress: largest |V| per terminal pair over every run (limit {spec.value('stress.limit'):.2f} V)",
        "",
        "D and S are the schematic's; the independent value comes from a plain deck of vecmax "
        "statements on the same run.",
        "",
        *_stress_table(st),
        "",
        f"### Junction forward bias, largest over every run (limit {spec.value('stress.forward_limit'):.2f} V)",
        "",
        *_forward_table(st),
        "",
    ]
    if "codes" in r:
        out += _codes_section(st)
    out += _generator_section(st)
    out += _reported_section(st)
    if getattr(mod, "BASELINE", None):
        out += ["## Cost against the stage it replaces", "", *_cost_table(st), ""]
    return out



def write(st):
    vstep, _, hold = sim.bench_times(st.mod)     # the model-following bench's time base
    cell, r, mod = st.cell, st.results, st.mod
    w, h = _area(r["layout"], cell)
    step = spec.value("bench.step")
    lines = [
        f"# {cell}",
        "",
        (mod.__doc__ or "").strip().splitlines()[0],
        "",
        f"- Area: {w:.2f} x {h:.2f} um = {w * h:.1f} um2 (prBoundary).",
        "- Devices (hand-written schematic): " + "; ".join(
            f"{d[0]} {d[5]} {' '.join(d[6:])} (D {d[1]}, G {d[2]}, S {d[3]}, B {d[4]})"
            for d in cells.devices(cell, st.schematic)),
        f"- DRC (kit run_drc.py --no_density): cell {_ok(not r['drc'])}, "
        f"{st.array_count}-cell mirrored abutment array {_ok(not r['drc_array'])}.",
        f"- LVS (kit run_lvs.py): {'match' if r['lvs']['match'] else 'NO MATCH'}"
        f"{'' if not r['lvs']['misnamed'] else ', MISNAMED nets'}; the {st.array_count}-cell array against "
        f"its hand-written netlist (both flat): {'match' if r['lvs_array'] else 'NO MATCH'}.",
        f"- LEF (Magic lef write): {'equals the committed view' if not r['lef']['diff'] else 'DIFFERS'}; "
        f"pins on their shapes: {'yes' if not r['lef']['pins'] else 'NO'}; DIRECTION and USE as the model "
        f"and schematic say: {'yes' if not r['lef']['attributes'] else 'NO'}.",
        f"- Unique: no kit cell equal in Activ/GatPoly/Metal1 among {r['unique']['compared']} "
        f"sg13g2_stdcell and sg13g2_io cells" if not r["unique"]["equal"] else
        f"- Unique: EQUAL to {r['unique']['equal']}",
        *([f"- Committed figures (figures.json): "
           f"{'equal the regenerated ones' if not r['figures']['diff'] else 'DIFFER from the regenerated ones'}."]
          if "figures" in r else []),
        "",
        f"## Post-layout model-following bench (kpex 2.5D, capacitance only, ngspice, one thread, "
        f"{spec.value('pvt.nominal_temperature')} C)",
        "",
        f"Vectors from the Verilog model in Icarus, each held {hold / vstep:.0f} steps of "
        f"{vstep * 1e12:g} ps. Loads: " + ", ".join(f"{n} {c * 1e15:g} fF" for n, c in sim.loads(mod).items())
        + ".",
        "",
        *_model_table(st),
        "",
        *_skipped_table(st),
        *(_held_section(st) if "held" in r else []),
        "## Damaged copies (each must be caught; a control must pass)",
        "",
        *[f"- {n}: {damage_verdict(n, c)}" for n, c in r["damages"].items()],
        "",
        "## Stage times",
        "",
        "| stage | seconds |", "|---|---|",
        *[f"| {s} | {t:.1f} |" for s, t in st.times.items()],
        "",
    ]
    REPORTS.mkdir(exist_ok=True)
    out = REPORTS / f"{cell}.md"
    out.write_text("\n".join(lines))
    return out
