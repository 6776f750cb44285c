"""The independent re-measure of the Vg1 generator study's figures: plain
ngspice decks, each written here from a run's case.json (the schedule in logic
levels and times, or the power-up's waveforms), the hand-written schematic and
the extracted stage, sharing no code with study.py's decks or measurements.

Each reported figure is measured by ngspice itself: a stress maximum as
vecmax(abs(v(a) - v(b))) over the device's two nodes, a forward bias as
vecmax(v(p) - v(n)), a delay and a slew by meas TRIG/TARG, a DC level and a
static current from an operating point's print-out; each value is echoed to
the deck's log as `REMEASURE <key> <value>` and read back from there, and
held to the study's figure within the spec's re-measure tolerances
(tolerance.resim_*: stress and levels within resim_abs_v, times within
resim_rel or resim_abs_s, currents within resim_rel or resim_abs_a).  That
catches a factor of 2, a swapped edge or node, a min for a max, a wrong corner.

    python3 studies/vg1ls/remeasure.py --run /work/runs/vg1/study

re-measures the figures of a finished study run (its results.json).
"""
import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from frast import kit, runner, spec  # noqa: E402
from frast.cells.frast_drvstage import cell as stage  # noqa: E402

CIR = HERE / "vg1ls.cir"
PATH_OF = {"xa": "a", "xb": "b", "xc": "c", "xbi": "bias"}


def cards(text):
    """{subckt: (ports, [fields])}: the schematic read anew."""
    text = re.sub(r"\n\+", " ", text)
    out, cur = {}, None
    for line in text.splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT":
            cur = f[1]
            out[cur] = (f[2:], [])
        elif f[0].upper() == ".ENDS":
            cur = None
        elif cur:
            out[cur][1].append(f)
    return out


def expand(subs, name, nets, inst, short, out):
    """Every MOS of instance `inst` of `name`: {short name: (kind, D, G, S, B)}
    and every isolbox: {short name: (p-well, ring, substrate)}; nodes as
    ngspice names them (lower case, an inner node prefixed by its instance)."""
    ports, body = subs[name]
    node = lambda n: nets[n] if n in nets else f"{inst}.{n}".lower()
    for f in body:
        if f[0][0] in "Mm":
            out["mos"][f"{short}{f[0]}"] = ("p" if "pmos" in f[5] else "n", *map(node, f[1:5]))
        elif f[0][0] in "Xx" and len(f) > 4 and f[4] == "isolbox":
            out["iso"][f"{short}{f[0]}"] = tuple(map(node, f[1:4]))
        elif f[0][0] in "Xx":
            sub = [x for x in f[1:] if x in subs][0]
            here = f"{inst}.{f[0]}".lower()
            tag = PATH_OF.get(f[0].lower(), f[0])
            expand(subs, sub, dict(zip(subs[sub][0], [node(n) for n in f[1:f.index(sub)]])), here, f"{tag}.", out)


def top_nets():
    return {"Pa": "pa", "Pb": "pb", "Pc": "pc", "Vg1a": "in1_a", "Vg1b": "in1_b", "Vg1c": "in1_c",
            "VG2": "vg2_ls", "V09": "v09_ls", "VDD": "vdd_ls", "IOVDD": "iovdd_ls", "IOVSS": "iovss"}


def flat():
    subs = cards(CIR.read_text())
    out = {"mos": {}, "iso": {}}
    expand(subs, "frast_vg1ls", top_nets(), "xls", "", out)
    return subs, out


def two_nodes(what, name, pair_or_junction, devs):
    """(a, b) of a stress pair (|v(a) - v(b)|) or (p, n) of a junction."""
    if what == "stress":
        k, d, g, s, b = devs["mos"][name]
        t = dict(D=d, G=g, S=s, B=b)
        return t[pair_or_junction[0]], t[pair_or_junction[1]]
    j = pair_or_junction
    if name.startswith("NWell "):
        return "iovss", name.split()[1]
    if name in devs["iso"]:
        pw, ring, sub = devs["iso"][name]
        return (pw, ring) if j == "PW-NW" else (sub, ring)
    k, d, g, s, b = devs["mos"][name]
    x = d if j == "DB" else s
    return (b, x) if k == "n" else (x, b)


def deck(case, pex, measures):
    """The plain deck of one case: the schematic, the stage (or, for a
    power-up case, the slices' predrivers read from their CDLs), sources
    from the case, and the measures' control lines."""
    subs, _ = flat()
    vddio = case["vddio"]
    vdd = spec.value("supply.vdd")
    vg2 = vddio - vdd if vddio > 1.5 * vdd else 0.0
    edge = spec.value("bench.input_edge")
    text = re.sub(r"^M", "XM", CIR.read_text(), flags=re.M)
    nets = top_nets()
    lines = [f"* independent re-measure (studies/vg1ls/remeasure.py): {case['name']}",
             f".lib {kit.path('libs.tech/ngspice/models/cornerMOSlv.lib')} {case['corner']}",
             f".lib {kit.path('libs.tech/ngspice/models/cornerDIO.lib')} {kit.diode_corner(case['corner'])}",
             f".options temp={case['temp']}", text,
             "XLS " + " ".join(nets[p] for p in subs["frast_vg1ls"][0]) + " frast_vg1ls"]
    if case.get("load") == "cdl":
        for p, c in zip("abc", ("frast_drvslice", "frast_drvslice_b", "frast_drvslice_c")):
            body = {f[0]: f for f in cards((ROOT / "frast/cells" / c / f"{c}.cdl").read_text())[c][1]}
            rn = lambda n: {"IN1": f"in1_{p}", "VG1": f"vg1_{p}", "X1": f"x1_{p}"}.get(n, n.lower())
            for d in ("MD1P", "MD1N", "MD1R"):
                lines.append(f"XL{d}{p} " + " ".join(rn(n) for n in body[d][1:5]) + " " + " ".join(body[d][5:]))
            lines.append(f"XLMP1{p} iovdd vg1_{p} iovdd iovdd " + " ".join(body["MP1"][5:]))
            lines.append(f"XLISO{p} x1_{p} iovdd iovss isolbox l=3u w=3u")
        lines.append("XLISOG vg2 iovdd iovss isolbox l=5u w=5u")
    else:
        head = re.search(r"^\.SUBCKT\s+frast_drvstage\s+([^\n]*)$", re.sub(r"\n\+", " ", Path(pex).read_text()),
                         re.M | re.I)
        lines += [f".include {pex}", "XST " + " ".join(head.group(1).split()) + " frast_drvstage",
                  f"CPAD PAD 0 {spec.value('load.pad'):g}"]
    rails = {"IOVDD": vddio, "VDD": vdd, "VG2": vg2, "V09": vdd}
    for r, v in rails.items():
        for n in (r, f"{r}_LS"):
            if "pwl" in case:
                src = "PWL(" + " ".join(f"{t:.6e} {x:.6g}" for t, x in case["pwl"][r]) + ")"
            else:
                src = f"{v}"
            lines.append(f"VR_{n} {n.lower()} 0 {src}")
    lines.append("VR_IOVSS iovss 0 0")
    chans = [f"P{p}" for p in "abc"] + [f"IN4_{p}" for p in "abc"]
    lv = stage.levels(vddio)
    for ch in chans:
        if "pwl" in case:
            pts = case["pwl"][ch]
        else:
            lo, hi = (0.0, vdd) if ch.startswith("P") else lv[ch]
            level = case["begin"][ch]
            pts = [(0.0, (lo, hi)[level])]
            for t, c, v in sorted(case["events"]):
                if c == ch and v != level:
                    pts += [(t, (lo, hi)[level]), (t + edge, (lo, hi)[v])]
                    level = v
        lines.append(f"VS_{ch} {ch.lower()} 0 PWL(" + " ".join(f"{t:.6e} {x:.6g}" for t, x in pts) + ")")
    ctl = [".control", f"pre_osdi {kit.path('libs.tech/ngspice/osdi/psp103.osdi')}", "set num_threads=1"]
    if measures == "op":
        ctl += ["op", "print all"]
    else:
        unit = case.get("step", spec.value("bench.step"))
        ctl += [f"option trtol={spec.value('bench.trtol'):g} chgtol={spec.value('bench.chgtol'):g}",
                f"tran {unit:.3e} {case['t_end']:.6e} 0 {max(spec.value('bench.tmax'), unit):.3e}"]
        ctl += measures
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def hint(text, d):
    """.nodeset lines from the same circuit's operating point without its
    isolated wells' diodes (every PWL at its first value)."""
    t = re.sub(r"^(X\S+ \S+ \S+ \S+ isolbox.*)$", r"*\1", text, flags=re.M)
    t = re.sub(r"PWL\(\S+ ([^\s)]+)[^)\n]*\)", r"\1", t)
    t = re.sub(r"^\.control\n.*?^\.endc", ".control\npre_osdi " + str(kit.path('libs.tech/ngspice/osdi/psp103.osdi'))
               + "\nset num_threads=1\nop\nprint all\nquit\n.endc", t, flags=re.S | re.M)
    log = run(t, d, "re_hint")
    return [f".nodeset v({m.group(1)})={m.group(2)}" for m in re.finditer(r"^(\S+) = (\S+)$", log, re.M)
            if "#" not in m.group(1) and not m.group(1).startswith(("i(", "@"))]


def run(text, d, name):
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{name}.spice").write_text(text)
    r = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=d, capture_output=True, text=True)
    (d / f"{name}.log").write_text(r.stdout + r.stderr)
    return r.stdout + r.stderr


def read(log):
    """{key: value} of the REMEASURE lines a deck echoed."""
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^REMEASURE (\S+) (\S+)", log, re.M)}


def measures_of(items, devs, case):
    """Control lines measuring each item: (key, what, ...)."""
    out = []
    vddio = case["vddio"]
    vdd = spec.value("supply.vdd")
    vg2 = vddio - vdd if vddio > 1.5 * vdd else 0.0
    for i, it in enumerate(items):
        key, what = it[0], it[1]
        if what in ("stress", "forward"):
            a, b = two_nodes(what, it[2], it[3], devs)
            expr = f"abs(v({a})-v({b}))" if what == "stress" else f"v({a})-v({b})"
            out += [f"let m{i} = vecmax({expr})", f"echo REMEASURE {key} $&m{i}"]
        elif what in ("delay", "slew"):
            p, edge = it[2], it[3]
            t_in = it[4]
            rise = edge == "rise"
            lo, hi, mid = vg2 + 0.1 * (vddio - vg2), vg2 + 0.9 * (vddio - vg2), (vg2 + vddio) / 2
            sense = "RISE" if rise else "FALL"
            if what == "delay":
                out.append(f"meas tran m{i} TRIG v(p{p}) VAL={vdd / 2:g} {sense}=1 TD={t_in - 1e-12:.6e} "
                           f"TARG v(in1_{p}) VAL={mid:g} {sense}=1 TD={t_in - 1e-12:.6e}")
            else:
                a, b = (lo, hi) if rise else (hi, lo)
                out.append(f"meas tran m{i} TRIG v(in1_{p}) VAL={a:g} {sense}=1 TD={t_in:.6e} "
                           f"TARG v(in1_{p}) VAL={b:g} {sense}=1 TD={t_in:.6e}")
            out.append(f"echo REMEASURE {key} $&m{i}")
    return out


def remeasure_all(fig, results, ctx, root):
    """Re-measure the figures study.table() states; the table's section."""
    LIMIT, FWD = spec.value("stress.limit"), spec.value("stress.forward_limit")

    def short(name):
        """The table's name of a device or well (xls.xa.MNC1 -> a.MNC1)."""
        parts = name.split(".")
        return f"{PATH_OF[parts[1].lower()]}.{parts[-1]}" if len(parts) > 2 else parts[-1]
    _, devs = flat()
    cases = {r["case"]["name"]: r["case"] for r in results}
    want = {}        # run -> [(key, what, ..., study's value, unit)]
    # stress and forward: every device's worst pair and the six worst
    # junctions of each group, as the table lists them (and all past a limit)
    by_group = {}
    for (g, dev, q), (v, wh) in fig["worst"].items():
        by_group.setdefault(g, []).append((v, dev, q, wh))
    for g, rows in by_group.items():
        seen = set()
        for v, dev, q, wh in sorted(rows, reverse=True):
            if dev in seen:
                continue
            seen.add(dev)
            if len(seen) > 12 and v <= LIMIT:
                break
            want.setdefault(wh, []).append((f"stress:{dev}:{q}", "stress", dev, q, v, "v"))
    fwd = {}
    for (g, j), (v, wh) in fig["fwd"].items():
        fwd.setdefault(g, []).append((v, j, wh))
    for g, rows in fwd.items():
        rows.sort(reverse=True)
        for v, j, wh in rows[:6] + [x for x in rows[6:] if x[0] > FWD]:
            name, junction = j.rsplit(" ", 1)
            sname = name if name.startswith("NWell") else short(name)
            want.setdefault(wh, []).append((f"forward:{sname.replace(' ', '_')}:{junction}", "forward", sname,
                                            junction, v, "v"))
    for (m, c, e), (d, s, wh) in fig["timing"].items():
        p, edge = e.split()
        case = cases[wh]
        t_in = next(t for t, ch, lvl in case["events"] if ch == f"P{p}")
        if d is not None:
            want.setdefault(wh, []).append((f"delay:{p}:{edge}", "delay", p, edge, t_in, d, "s"))
        if s is not None:
            want.setdefault(wh, []).append((f"slew:{p}:{edge}", "slew", p, edge, t_in, s, "s"))
    # DC levels: the worst of each VDDIO and state; currents: the worst of
    # each held start state and pin, from the state's operating point
    ops = {}
    for (m, s) in {(d["vddio"], d["state"]) for d in fig["dc"]}:
        rows = [d for d in fig["dc"] if d["vddio"] == m and d["state"] == s and d["off"] is not None]
        w = max(rows, key=lambda d: abs(d["off"]))
        ops.setdefault(w["run"], []).append((f"level:{w['path']}", w["volts"], "v"))
    for (m, s, pin), cur in fig["currents"].items():
        i, wh = cur["worst"]
        ops.setdefault(wh, []).append((f"current:{pin}", i, "a"))
    rroot = root / "remeasure"

    def tran_job(item):
        wh, its = item
        case = cases[wh]
        d = rroot / wh
        ms = measures_of([(k, w_, *rest[:-2]) for k, w_, *rest in its], devs, case)
        text = deck(case, ctx["pex"], ms)
        ns = hint(text, d)
        text = text.replace("\n.control\n", "\n" + "\n".join(ns) + "\n.control\n", 1)
        got = read(run(text, d, "re"))
        return [(wh, k, rest[-2], got.get(k), rest[-1]) for k, w_, *rest in its]

    def op_job(item):
        wh, its = item
        case = cases[wh]
        d = rroot / (wh + "_op")
        text = deck(case, ctx["pex"], "op")
        ns = hint(text, d)
        text = text.replace("\n.control\n", "\n" + "\n".join(ns) + "\n.control\n", 1)
        log = run(text, d, "re_op")
        vals = {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"^(\S+) = (\S+)$", log, re.M)}
        out = []
        for k, v, unit in its:
            kind, x = k.split(":")
            got = vals.get(f"in1_{x}") if kind == "level" else \
                (None if f"vr_{x.lower()}_ls#branch" not in vals else -vals[f"vr_{x.lower()}_ls#branch"])
            out.append((wh, k, v, got, unit))
        return out
    with ThreadPoolExecutor(runner.cores()) as ex:
        rows = [r for rs in ex.map(tran_job, want.items()) for r in rs]
        rows += [r for rs in ex.map(op_job, ops.items()) for r in rs]
    agree = [(wh, k, v, g, u, g is not None and spec.within(g, v, u, "resim")) for wh, k, v, g, u in rows]
    (root / "remeasure.json").write_text(json.dumps(agree, indent=1))
    return section(agree)


def section(agree):
    """The table's section on the re-measure, from its rows
    (run, figure, study's value, re-measured value, unit, agrees)."""
    bad = [a for a in agree if not a[5]]
    L = ["## Independent re-measure", "",
         f"{len(agree)} figures of this table re-measured by plain ngspice decks written anew from each run's "
         "case (studies/vg1ls/remeasure.py: vecmax, meas TRIG/TARG, an operating point's print-out), each held "
         "to the study's value within the spec's re-measure tolerances: "
         f"{len(agree) - len(bad)} agree, {len(bad)} do not.", ""]
    if bad:
        L += ["| run | figure | study | re-measure |", "|---|---|---|---|"]
        L += [f"| {wh} | {k} | {v:.6g} | {g if g is None else format(g, '.6g')} |" for wh, k, v, g, u, _ in bad]
        L.append("")
    worst = {}
    for wh, k, v, g, u, ok in agree:
        if g is None:
            continue
        kind = k.split(":")[0]
        dev = abs(g - v)
        if kind not in worst or dev > worst[kind][0]:
            worst[kind] = (dev, wh, k, v, g)
    L += ["| measure | largest difference | where | study | re-measure |", "|---|---|---|---|---|"]
    for kind, (dev, wh, k, v, g) in sorted(worst.items()):
        L.append(f"| {kind} | {dev:.3g} | {wh} ({k}) | {v:.6g} | {g:.6g} |")
    L.append("")
    return L


def main():
    ap = argparse.ArgumentParser(description="re-measure a finished vg1ls study run")
    ap.add_argument("--run", default="/work/runs/vg1/study")
    ap.add_argument("--stage-pex", required=True)
    a = ap.parse_args()
    import study
    root = Path(a.run)
    results = json.loads((root / "results.json").read_text())
    ctx = study.context(a.stage_pex)
    fig = study.figures(results)
    print("\n".join(remeasure_all(fig, results, ctx, root)))


if __name__ == "__main__":
    main()
