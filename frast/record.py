"""Sweep records: a sweep's committed figures tied to its inputs by one key.

A sweep is every deck one bench of a cell or an assembly runs (the stage's
held-state bench, its code bench, power-up, supply tolerances, the bench on
a shuffled netlist, the independent re-measure of every figure; the PVT
detector's bench, its shuffled run and its re-measure).  Its key is a
sha256 over
- every deck it runs, written without machine paths (normalize(): the kit
  as $KIT, the build tree as $BUILD, the repository as $REPO), each build
  file a deck includes by the hash of its content;
- the simulator's version (`ngspice -v`);
- the hash of every file of the kit the decks read: the model libraries
  (each `.lib` section followed through its `.include`s), the OSDI
  module, the kit's cell netlists.

`make` (python3 -m frast.flow) runs every sweep and writes each cell's
record.json (the keys, each deck's hash, the kit files' hashes, the
verdicts of what it ran) and its figures, which carry the record's key.
CI writes every deck anew without simulating and compares: a key that
differs fails, naming the first deck that differs and the command to run.
"""
import functools
import hashlib
import json
import re
import subprocess
from pathlib import Path

from . import kit, runner

REPO = Path(__file__).resolve().parent.parent
RECORD = "record.json"
COMMAND = "run `make` (python3 -m frast.flow), then commit the figures and record.json it writes"
# the lines of a deck that name a file it reads: the models, an included
# netlist, the OSDI module; `load` reads a sweep's own output (the
# detector's raw file), whose content is a result, not an input
_READS = re.compile(r"^[ \t]*(\.lib|\.include|\.inc|pre_osdi|load)[ \t]+\"?([^\s\"]+)\"?[ \t]*(\S*)", re.I | re.M)


class RecordError(ValueError):
    pass


@functools.cache
def simulator():
    """The simulator's version, as `ngspice -v` prints it (its first line
    that names ngspice)."""
    r = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    line = next((l.strip(" *") for l in r.stdout.splitlines() if "ngspice" in l.lower()), None)
    if r.returncode or not line:
        raise RecordError(f"`ngspice -v` gave no version (exit {r.returncode})")
    return line


def file_hash(path):
    """sha256 of a file's content."""
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as e:
        raise RecordError(f"a deck reads {path}, which cannot be read: {e}") from None


def _tokens():
    """(absolute prefix, token) pairs, the longest first: the kit, the build
    tree, the repository."""
    pairs = [(str(kit.root().resolve()), "$KIT"), (str(runner.BUILD.resolve()), "$BUILD"), (str(REPO), "$REPO")]
    return sorted(pairs, key=lambda p: -len(p[0]))


def name_of(path):
    """A file's name without the machine's paths ($KIT/..., $BUILD/..., $REPO/...)."""
    p = str(Path(path).resolve())
    for prefix, token in _tokens():
        if p == prefix or p.startswith(prefix + "/"):
            return token + p[len(prefix):]
    raise RecordError(f"{path}: outside the kit, the build tree and the repository: a deck may read "
                      f"nothing else")


def _section(text, section):
    """The lines of a library file's `.lib <section>` ... `.endl` block."""
    m = re.search(rf"^[ \t]*\.lib[ \t]+{re.escape(section)}[ \t]*$(.*?)^[ \t]*\.endl", text, re.I | re.M | re.S)
    if not m:
        raise RecordError(f"no .lib section {section}")
    return m.group(1)


def kit_files(path, section=None, seen=None):
    """Every kit file one read opens: the file, and what its section (or,
    without one, the whole file) includes, followed to the end."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if (path, section) in seen:
        return seen
    seen.add((path, section))
    text = path.read_text(errors="replace")
    body = _section(text, section) if section else text
    for kind, name, sec in _READS.findall(body):
        if kind.lower() in (".include", ".inc", ".lib"):
            kit_files(path.parent / name, sec if kind.lower() == ".lib" and sec else None, seen)
    return seen


def digest(text):
    """(sha256 of a deck written without machine paths, {kit file name: its
    hash} of every kit file it reads).  A build file the deck includes
    enters by its content's hash; a file a deck loads (a sweep's output)
    by its name alone."""
    files, subs = {}, {}
    for kind, path, section in _READS.findall(text):
        if not path.startswith("/"):
            continue
        name = name_of(path)
        if name.startswith("$KIT"):
            reads = [(path, section if kind.lower() == ".lib" and section else None)]
            if kind.lower() != "pre_osdi":
                reads = sorted(kit_files(path, reads[0][1]), key=lambda x: (str(x[0]), x[1] or ""))
            for p, _ in reads:
                files[name_of(p)] = file_hash(p)
            subs[path] = name
        elif kind.lower() == "load":
            subs[path] = name
        else:
            # a build file by its content alone: a second clean build of the
            # same cell in another folder writes the same decks
            subs[path] = f"$BUILD/{Path(path).name}#{file_hash(path)[:16]}"
    for path in sorted(subs, key=len, reverse=True):
        text = text.replace(path, subs[path])
    stray = [t for t in re.findall(r"(?<![\w$])/[\w.-]+/[\w./-]+", text) if Path(t).exists()]
    if stray:
        raise RecordError(f"a deck names the machine path {stray[0]}: write it as a read the key knows "
                          f"(.lib, .include, pre_osdi, load)")
    return hashlib.sha256(text.encode()).hexdigest(), files


def sweep(decks):
    """The record of one sweep ({deck name: text}, in the order it runs
    them): each deck's hash, the kit files they read, the key."""
    hashes, files = {}, {}
    for name, text in decks.items():
        h, f = digest(text)
        hashes[name] = h[:16]
        files.update(f)
    body = json.dumps({"simulator": simulator(), "files": dict(sorted(files.items())),
                       "decks": hashes}, sort_keys=True)
    return {"key": hashlib.sha256(body.encode()).hexdigest(), "simulator": simulator(),
            "files": dict(sorted(files.items())), "decks": hashes}


def key(sweeps):
    """The key of a cell's (or an assembly's) sweeps together: what its
    figures carry."""
    return hashlib.sha256(json.dumps({k: s["key"] for k, s in sorted(sweeps.items())}).encode()).hexdigest()


def write(sweeps, verdicts, path):
    """record.json: the key, each sweep's record and the verdicts of what
    the run measured that CI does not simulate again ({sweep: [failure]},
    each list empty for a sweep that passed)."""
    data = {"key": key(sweeps), "sweeps": sweeps, "verdicts": verdicts}
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return Path(path)


def read(path):
    """A committed record; RecordError where it is missing or garbled."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RecordError(f"no committed {Path(path).name} at {path}; {COMMAND}") from None
    except json.JSONDecodeError as e:
        raise RecordError(f"{path}: not JSON ({e}); {COMMAND}") from None
    ok = (isinstance(data, dict) and set(data) == {"key", "sweeps", "verdicts"}
          and isinstance(data["sweeps"], dict) and isinstance(data["verdicts"], dict)
          and all(isinstance(s, dict) and {"key", "simulator", "files", "decks"} <= set(s)
                  for s in data["sweeps"].values()))
    if not ok or data["key"] != key(data["sweeps"]):
        raise RecordError(f"{path}: garbled (its key is not its sweeps'); {COMMAND}")
    return data


def differences(committed, regenerated):
    """What differs between a committed record's sweeps and the ones
    written anew ({sweep: sweep()}), as text naming, for each sweep whose
    key differs, the first deck that differs (or the simulator, or a kit
    file); [] where every key is the same."""
    out = []
    for name in sorted(set(committed) | set(regenerated)):
        a, b = committed.get(name), regenerated.get(name)
        if a is None or b is None:
            out.append(f"sweep {name}: {'not in the committed record' if a is None else 'no longer run'}; {COMMAND}")
            continue
        if a["key"] == b["key"]:
            continue
        why = None
        if a["simulator"] != b["simulator"]:
            why = f"the simulator is {b['simulator']!r}, the record's {a['simulator']!r}"
        for f in sorted(set(a["files"]) | set(b["files"])):
            if why is None and a["files"].get(f) != b["files"].get(f):
                why = f"the kit file {f} differs"
        names = list(a["decks"]) + [d for d in b["decks"] if d not in a["decks"]]
        for d in names:
            if why is None and a["decks"].get(d) != b["decks"].get(d):
                why = (f"deck {d} is new" if d not in a["decks"] else f"deck {d} is no longer run"
                       if d not in b["decks"] else f"deck {d} differs")
        out.append(f"sweep {name}: key differs: {why or 'the decks run in another order'}; {COMMAND}")
    return out
