from .. import cells as cellmod
from . import latch_hold, latch_setup, push_out

CRITERIA = {"push_out": push_out, "latch_setup": latch_setup, "latch_hold": latch_hold}


def of(cell, point):
    """The criterion module that the cell's description names for the point's constraint arc."""
    arcs = [arc for arc in cell.description.get("constraint", [])
            if arc.get("timing_type") == point.timing_type and arc.get("pin") == point.pin]
    if len(arcs) != 1:
        raise cellmod.CellError(f"{point}: the description of {cell.name} has {len(arcs)} constraint arcs "
                                f"{point.timing_type} on {point.pin}, not one")
    name = arcs[0].get("criterion")
    if name not in CRITERIA:
        raise cellmod.CellError(f"{point}: the description of {cell.name} names the criterion {name!r}; known: "
                                f"{', '.join(CRITERIA)}")
    return CRITERIA[name]
