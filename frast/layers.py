"""The kit's layer names, read from its own KLayout layer properties file.

Use ``layer("Metal1")`` (drawing) or ``layer("Metal1", "text")``; the numbers
come from libs.tech/klayout/tech/sg13g2.lyp, never typed here.
"""
import functools
import re

from . import kit


@functools.lru_cache(maxsize=None)
def table():
    lyp = kit.path("libs.tech/klayout/tech/sg13g2.lyp").read_text()
    out = {}
    for name, src in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", lyp):
        m = re.match(r"\s*(\d+)/(\d+)", src)
        if m and "." in name:
            out.setdefault(name, (int(m.group(1)), int(m.group(2))))
    return out


def layer(name, purpose="drawing"):
    """(layer, datatype) of e.g. ('Metal1', 'pin')."""
    key = f"{name}.{purpose}"
    try:
        return table()[key]
    except KeyError:
        raise KeyError(f"layer {key} is not in the kit's sg13g2.lyp") from None
