"""What a cell's Verilog model says: its ports (read by Yosys) and its truth
table (run in Icarus).

The benches take every expected level from here, and the held-state bench
takes its break-before-make order from it: an input change that alone would
give x (both paths on) waits until the others have turned a path off.
"""
import functools
import json
import re

from . import cells, runner


class ModelError(RuntimeError):
    pass


@functools.lru_cache(maxsize=None)
def ports(cell):
    """{port: 'input'|'output'|'inout'}, read by Yosys from <cell>.v."""
    d = runner.run_dir(cell, "model")
    out = d / "model.json"
    runner.run(["yosys", "-q", "-p", f"read_verilog -sv {cells.model(cell)}; "
                f"hierarchy -top {cell}; write_json {out.name}"], d, "yosys.log", check=True)
    mod = json.loads(out.read_text())["modules"].get(cell)
    if mod is None:
        raise ModelError(f"{cells.model(cell)}: no module {cell}")
    return {p: v["direction"] for p, v in mod["ports"].items()}


def tristate(cell):
    """True if the model can leave its output at z."""
    return "z" in truth_table(cell).values()


@functools.lru_cache(maxsize=None)
def truth_table(cell, outputs=None):
    """{bits: out} for every combination of the cell's INPUTS (bits in that
    order, e.g. '0010'), out one of '0', '1', 'z', 'x' for each of `outputs`
    (default the cell's OUTPUT alone; a cell whose bench checks several
    outputs, e.g. frast_casbias's GN3 and GP3, asks for them in order)."""
    mod = cells.module(cell)
    outputs = tuple(outputs or (mod.OUTPUT,))
    n, k = len(mod.INPUTS), len(outputs)
    d = runner.run_dir(cell, "model")
    name = "truth_" + "_".join(outputs)
    conns = ", ".join([f".{p}(v[{n - 1 - i}])" for i, p in enumerate(mod.INPUTS)]
                      + [f".{p}(out[{k - 1 - j}])" for j, p in enumerate(outputs)])
    tb = d / f"{name}.v"
    tb.write_text(
        "// written by frast.model: every input combination, with the model's outputs\n"
        "`timescale 1ns/1ps\nmodule truth;\n"
        f"    reg [{n - 1}:0] v;\n    wire [{k - 1}:0] out;\n"
        f"    {cell} dut ({conns});\n"
        "    integer i;\n"
        f"    initial begin\n        for (i = 0; i < {2 ** n}; i = i + 1) begin\n"
        f"            v = i[{n - 1}:0];\n            #1 $display(\"T %b %b\", v, out);\n"
        "        end\n        $finish;\n    end\nendmodule\n")
    runner.run(["iverilog", "-g2012", "-o", name, cells.model(cell), tb.name], d, f"iverilog_{name}.log",
               check=True)
    r = runner.run(["vvp", "-n", name], d, f"{name}.log", check=True)
    table = dict(re.findall(rf"^T ([01]{{{n}}}) ([01xz]{{{k}}})$", r.text(), re.M))
    if len(table) != 2 ** n:
        raise ModelError(f"{cell}: the truth table has {len(table)} rows, not {2 ** n}; see {r.log}")
    return table


def output(cell, inputs):
    """The model's output for {input: 0|1} (every input given)."""
    mod = cells.module(cell)
    missing = set(mod.INPUTS) - set(inputs)
    if missing:
        raise ModelError(f"{cell}: no level for input(s) {sorted(missing)}")
    return truth_table(cell)["".join(str(int(inputs[p])) for p in mod.INPUTS)]

