"""What a cell's Verilog model says: its ports and supplies (read by Yosys)
and its truth table (run in Icarus).

The benches take every expected level from here, and the held-state bench
takes its break-before-make order from it: an input change that alone would
give x (both paths on) waits until the others have turned a path off.

Every function takes the cell's own model (<cell>.v, read once a session) or,
given path, another file of the same module: a planted copy, read each time
in a run folder of its own so the cell's own results stay as they are.
"""
import json
import re
from pathlib import Path

from . import cells, runner


class ModelError(RuntimeError):
    pass


def _source(cell, path):
    """(model file, run folder) for the cell's own model or a planted copy."""
    if path is None:
        return cells.model(cell), runner.run_dir(cell, "model")
    path = Path(path).resolve()
    d = runner.run_dir(cell, "model_planted") / path.stem
    d.mkdir(parents=True, exist_ok=True)
    return path, d


def _yosys_ports(cell, path=None):
    """The module's ports as Yosys's write_json gives them: {port: {direction, bits}}."""
    src, d = _source(cell, path)
    out = d / "model.json"
    runner.run(["yosys", "-q", "-p", f"read_verilog -sv {src}; "
                f"hierarchy -top {cell}; write_json {out.name}"], d, "yosys.log", check=True)
    mod = json.loads(out.read_text())["modules"].get(cell)
    if mod is None:
        raise ModelError(f"{src}: no module {cell}")
    return mod["ports"]


_cell_ports = runner.once(_yosys_ports)


def _read_ports(cell, path):
    return _cell_ports(cell) if path is None else _yosys_ports(cell, path)


def ports(cell, path=None):
    """{port: 'input'|'output'|'inout'}, read by Yosys from <cell>.v (or path)."""
    return {p: v["direction"] for p, v in _read_ports(cell, path).items()}


# A supply is an inout the model ties to a constant (`supply1 VDD;`): Yosys
# gives its bits as the constant itself.  An output tied to a constant (a
# bias level such as frast_casbias's GN3) stays a signal.
SUPPLY = {"1": "power", "0": "ground"}


def supplies(cell, path=None):
    """{port: 'power'|'ground'} for the model's supply ports: supply1 is power,
    supply0 ground."""
    out = {}
    for p, v in _read_ports(cell, path).items():
        bits = set(v["bits"])
        if v["direction"] == "inout" and len(bits) == 1 and next(iter(bits)) in SUPPLY:
            out[p] = SUPPLY[next(iter(bits))]
    return out


def tristate(cell, path=None):
    """True if the model can leave its output at z."""
    return "z" in truth_table(cell, path).values()


def _truth_table(cell, path=None, outputs=None):
    mod = cells.module(cell)
    outputs = tuple(outputs or (mod.OUTPUT,))
    n, k = len(mod.INPUTS), len(outputs)
    src, d = _source(cell, path)
    name = "truth_" + "_".join(outputs)
    # the inputs reach the module through a wire, so a planted copy that
    # declares an input an output still compiles (a reg cannot take an
    # output port) and its table is read
    conns = ([f".{p}(w[{n - 1 - i}])" for i, p in enumerate(mod.INPUTS)]
             + [f".{p}(out[{k - 1 - j}])" for j, p in enumerate(outputs)])
    if n:
        decl = f"    reg [{n - 1}:0] v;\n    wire [{n - 1}:0] w = v;\n"
        show = f"v = i[{n - 1}:0];\n            #1 $display(\"T %b %b\", v, out);"
    else:           # a cell without inputs (a bias cell): one row, its bits ''
        decl = ""
        show = "#1 $display(\"T  %b\", out);"
    tb = d / f"{name}.v"
    tb.write_text(
        "// written by frast.model: every input combination, with the model's outputs\n"
        "`timescale 1ns/1ps\nmodule truth;\n"
        f"{decl}    wire [{k - 1}:0] out;\n"
        f"    {cell} dut ({', '.join(conns)});\n"
        "    integer i;\n"
        f"    initial begin\n        for (i = 0; i < {2 ** n}; i = i + 1) begin\n"
        f"            {show}\n"
        "        end\n        $finish;\n    end\nendmodule\n")
    # relative includes: the driving stage's paths include the model they share
    runner.run(["iverilog", "-g2012", "-grelative-include", "-o", name, src, tb.name], d,
               f"iverilog_{name}.log", check=True)
    r = runner.run(["vvp", "-n", name], d, f"{name}.log", check=True)
    table = dict(re.findall(rf"^T ([01]{{{n}}}) ([01xz]{{{k}}})$", r.text(), re.M))
    if len(table) != 2 ** n:
        raise ModelError(f"{cell}: the truth table has {len(table)} rows, not {2 ** n}; see {r.log}")
    return table


_cell_truth_table = runner.once(_truth_table)


def truth_table(cell, path=None, outputs=None):
    """{bits: out} for every combination of the cell's INPUTS (bits in that
    order, e.g. '0010'; '' the one row of a cell without inputs), out one of
    '0', '1', 'z', 'x' for each of `outputs` (default the cell's OUTPUT
    alone; a cell whose bench checks several outputs, e.g. frast_casbias's
    GN3 and GP3, asks for them in order).  path: a planted copy of the model."""
    outputs = tuple(outputs) if outputs else None
    return _cell_truth_table(cell, None, outputs) if path is None else _truth_table(cell, path, outputs)


def output(cell, inputs):
    """The model's output for {input: 0|1} (every input given)."""
    mod = cells.module(cell)
    missing = set(mod.INPUTS) - set(inputs)
    if missing:
        raise ModelError(f"{cell}: no level for input(s) {sorted(missing)}")
    return truth_table(cell)["".join(str(int(inputs[p])) for p in mod.INPUTS)]
