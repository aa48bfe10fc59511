# ----------------------------------------------------------------------
# tile_deck.py -- a tile bench's deck from its column template
# ----------------------------------------------------------------------
"""A tile bench in benches/ is an ngspice deck written for any number of columns.

    @k          a line holding it is written once per column, @k its index
    @all{TEXT}  TEXT once per column, @k its index, joined by spaces
    @ports      the tile's nodes in port order (Xdut line)
    @cell       the tile's name
    @columns    the tile's number of columns

The tile's ports go to bench nodes: VDD, VSS and EN to vdd, vss and en,
VMEM_k and SPIKE_k to vmemk and spikek, and each code bit to high or low
for the code that every synapse of the bench takes.
"""

import re

from ..cells import tile

BITS = 3
EACH = re.compile(r"@all\{([^{}]*)\}")


class TileDeckError(ValueError):
    """A template or a tile that gives no deck."""


def code_bits(code):
    """D1 to D3 of a code, bit 1 the LSB."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** BITS:
        raise TileDeckError(f"code {code!r} is not a whole number from 0 to {2 ** BITS - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def eight_lsb(synapses):
    """The code on each synapse that gives 8 LSB per column: 4 and 4 on two, 2 on four, 1 on eight."""
    if synapses < 1 or 8 % synapses or 8 // synapses >= 2 ** BITS:
        raise TileDeckError(f"8 LSB can't be shared equally over {synapses} synapses of codes 0 to 7")
    return 8 // synapses


def nodes(columns, synapses, code):
    """The bench node of every port of the tile, in port order."""
    bits = code_bits(code)
    found = []
    for port in tile.ports(columns, synapses):
        if port in ("VDD", "VSS", "EN"):
            found.append(port.lower())
        elif port.startswith(("VMEM_", "SPIKE_")):
            found.append(port.lower().replace("_", ""))
        else:
            bit = int(port[-1])
            found.append("high" if bits[bit - 1] else "low")
    return found


def expand(template, columns, synapses, code):
    """The deck of one tile, every column written out."""
    columns, synapses = tile.counts(columns, synapses)
    lines = template.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise TileDeckError("the template has no title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise TileDeckError("the template has no .end line")
    if not any("@ports" in line for line in lines):
        raise TileDeckError("the template has no @ports line for the tile")
    written = []
    for line in lines:
        line = EACH.sub(lambda match: " ".join(match.group(1).replace("@k", str(column))
                                               for column in range(columns)), line)
        line = line.replace("@ports", " ".join(nodes(columns, synapses, code)))
        line = line.replace("@cell", tile.name(columns, synapses))
        line = line.replace("@columns", str(columns))
        if "@k" in line:
            written.extend(line.replace("@k", str(column)) for column in range(columns))
        else:
            written.append(line)
    left = [line for line in written if "@" in line and not line.lstrip().startswith("*")]
    if left:
        raise TileDeckError(f"the template holds a marker that is not understood: {left[0].strip()!r}")
    return "\n".join(written) + "\n"


def parameters(rows):
    """.param values of every column from its table row: vtripK, cintK, ilsbK and tresetK."""
    found = {}
    for column, values in enumerate(rows):
        found[f"vtrip{column}"] = values["v_trip_mv"] * 1e-3
        found[f"cint{column}"] = values["c_int_ff"] * 1e-15
        found[f"ilsb{column}"] = values["i_lsb_na"] * 1e-9
        found[f"treset{column}"] = values["t_reset_ns"] * 1e-9
    return found
