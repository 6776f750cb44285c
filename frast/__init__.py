"""Frast: a cell library for the IHP SG13G2 open kit.

Each cell lives in frast/cells/ as one Python file of parameters and drawing,
beside its hand-written schematic (.cdl) and its Verilog model (.v).  The
sign-off steps (frast/signoff/) are the kit's own tools driven from Python.
"""
