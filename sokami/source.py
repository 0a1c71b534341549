"""What a simulated netlist stands for: schematic, or schematic with extracted cells."""

import re

# signoff heads each extracted subcircuit with "* CELL, extracted by Magic", or
# "* CELL, extracted by the project" where the cell names its own netlist
EXTRACTED = re.compile(r"^\* (\w+), extracted\b", re.MULTILINE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\w+)", re.MULTILINE | re.IGNORECASE)


class SourceError(ValueError):
    pass


def extracted_cells(text):
    """Cells that the netlist gives as extracted, in its order."""
    cells = EXTRACTED.findall(text)
    defined = set(SUBCIRCUIT.findall(text))
    missing = [cell for cell in cells if cell not in defined]
    if missing:
        raise SourceError(f"extracted cells with no subcircuit: {', '.join(missing)}")
    return cells


def describe(text):
    """'schematic', or 'schematic, extracted rx_ctle1 and rx_ctle2'."""
    if not SUBCIRCUIT.search(text):
        raise SourceError("the netlist holds no subcircuit")
    cells = extracted_cells(text)
    if not cells:
        return "schematic"
    if len(cells) == 1:
        return f"schematic, extracted {cells[0]}"
    return f"schematic, extracted {', '.join(cells[:-1])} and {cells[-1]}"
