# ============================================================================
# decks.py : block decks of the model, filled in for one run
# ============================================================================

import re
from pathlib import Path

FOLDER = Path(__file__).resolve().parent / "decks"
PLACEHOLDER = re.compile(r"@([A-Z_]+)@")
ROWS = 16


class DeckError(Exception):
    pass


def fill(name, values):
    """Deck text of model/decks/NAME.sp with every @KEY@ replaced."""
    path = FOLDER / f"{name}.sp"
    text = path.read_text()
    missing = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise DeckError(f"{path}: no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


# ----------------------------------------------------------------------------
# Pieces read from the hierarchy
# ----------------------------------------------------------------------------

def hier_lines(root, level_name, pattern):
    """Lines of cells/hier/LEVEL.sp whose instance name matches pattern."""
    path = Path(root) / "cells" / "hier" / f"{level_name}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DeckError(f"{path}: {error.strerror}") from None
    found = [line for line in lines if re.match(pattern, line)]
    if not found:
        raise DeckError(f"{path}: no line matches {pattern!r}")
    return found


def rail_load(root):
    """Wire and n-well of the array rail, as the array level places them."""
    lines = hier_lines(root, "array", r"^(Crail|Xnwell)\s")
    return "\n".join(line.replace("VDDA", "vdda").replace("VSS", "0") for line in lines)


# ----------------------------------------------------------------------------
# Generated instances
# ----------------------------------------------------------------------------

def boost_rows(bitcell, supply):
    rows = [f"Xrow{row:<2} vdd vdd 0 vdda 0 cell_row" for row in range(ROWS)]
    left, right = bitcell.left, bitcell.right
    for row in range(ROWS):
        high, low = (left, right) if row % 2 == 0 else (right, left)
        rows.append(f".ic v(xrow{row}.{high})={supply:.6g} v(xrow{row}.{low})=0")
    return "\n".join(rows)


def row_cells(count=ROWS - 1):
    return "\n".join(f"Xrow{column:<2} vdd vdd wl0 vdda 0 bitcell" for column in range(1, count + 1))


def sense_load(count=ROWS - 1):
    lines = [f"Xsa{column:<2} sbl sblb se sap{column} san{column} vdd 0 sense_amp"
             for column in range(1, count + 1)]
    lines += [f"Xol{column:<2} sap{column} san{column} seb q{column} vdd 0 output_latch"
              for column in range(1, count + 1)]
    lines += [f"Cq{column:<2} q{column} 0 10f" for column in range(1, count + 1)]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Sources that follow the supply
# ----------------------------------------------------------------------------
# The supply sweep runs inside one ngspice process, so every source is set
# again by alter at each supply point. Re-parsing the deck instead would
# repeat the per-instance model set-up, which dominates the CPU time here.

class Source:
    """Voltage source whose corners follow the supply, behind a resistor."""

    def __init__(self, name, node, shape, resistance=500):
        self.name = name
        self.node = node
        self.shape = shape
        self.resistance = resistance

    def pwl(self, supply):
        return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in self.shape(supply))

    def lines(self, supply):
        source = f"V{self.name}"
        if not self.resistance:
            return [f"{source:<8} {self.node} 0 PWL({self.pwl(supply)})"]
        return [f"{source:<8} {self.name}_src 0 PWL({self.pwl(supply)})",
                f"R{self.name:<7} {self.name}_src {self.node} {self.resistance}"]

    def alter(self, supply):
        return f"alter @v{self.name.lower()}[pwl] = [ {self.pwl(supply)} ]"


def step(start_fraction, end_fraction, instant, edge=100e-12):
    """A single edge between two fractions of the supply."""
    return lambda supply: [(0.0, start_fraction * supply), (instant, start_fraction * supply),
                           (instant + edge, end_fraction * supply)]


def held(fraction, offset=0.0):
    return lambda supply: [(0.0, fraction * supply + offset)]


def pulse(start, stop, edge=100e-12):
    return lambda supply: [(0.0, 0.0), (start - edge / 2, 0.0), (start + edge / 2, supply),
                           (stop - edge / 2, supply), (stop + edge / 2, 0.0)]


def source_lines(sources, supply):
    return "\n".join(line for source in sources for line in source.lines(supply))


def alter_lines(sources, supply):
    return "\n".join(source.alter(supply) for source in sources)
