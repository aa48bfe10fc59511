# ----------------------------------------------------------------------
# check.py -- checks on a top routed around one block
# ----------------------------------------------------------------------

import argparse
import bisect
import pathlib
import re
import sys
from dataclasses import dataclass, field

KEPT_OUT = ("li1", "met1", "met2", "met3", "met4")
SUPPLIES = ("POWER", "GROUND")
ROUTING  = ("ROUTED", "FIXED", "COVER", "NOSHIELD")

TOKEN      = re.compile(r'"[^"]*"|#[^\n]*|;|[^\s;"]+|"')
VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?$", re.M)
COMPLETE   = "DRT-0198"
ORIENTS    = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")


class CheckError(Exception):
    """A check that could not run: a missing file or section, or a line not understood."""


# ---------------------------------------------------------------- geometry

def transform(x, y, orient):
    """Point (x, y) turned by a LEF/DEF orientation about the origin."""
    return {
        "N":  (x, y),   "S":  (-x, -y), "W":  (-y, x),  "E":  (y, -x),
        "FN": (-x, y),  "FS": (x, -y),  "FW": (y, x),   "FE": (-y, -x),
    }[orient]


def turned(rect, orient):
    x1, y1 = transform(rect[0], rect[1], orient)
    x2, y2 = transform(rect[2], rect[3], orient)
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def moved(rect, dx, dy):
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


def touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def overlap(a, b):
    """The common area of two rectangles, or None where they only touch or are apart."""
    rect = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return rect if rect[0] < rect[2] and rect[1] < rect[3] else None


def subtract(rect, holes):
    """What is left of rect once every hole is cut out, as rectangles."""
    left = [rect]
    for hole in holes:
        pieces = []
        for piece in left:
            common = overlap(piece, hole)
            if common is None:
                pieces.append(piece)
                continue
            x1, y1, x2, y2 = piece
            cx1, cy1, cx2, cy2 = common
            pieces += [part for part in ((x1, y1, x2, cy1), (x1, cy2, x2, y2),
                                         (x1, cy1, cx1, cy2), (cx2, cy1, x2, cy2))
                       if part[0] < part[2] and part[1] < part[3]]
        left = pieces
    return left


def polygon_rects(points, where):
    """A rectilinear polygon cut into rectangles along its x breaks."""
    edges = list(zip(points, points[1:] + points[:1]))
    if any(a[0] != b[0] and a[1] != b[1] for a, b in edges):
        raise CheckError(f"{where}: polygon is not rectilinear")
    level = [(a[1], min(a[0], b[0]), max(a[0], b[0])) for a, b in edges if a[1] == b[1] and a[0] != b[0]]
    xs = sorted({x for x, _ in points})
    rects = []
    for xa, xb in zip(xs, xs[1:]):
        middle = (xa + xb) / 2
        ys = sorted(y for y, low, high in level if low < middle < high)
        rects += [(xa, ys[i], xb, ys[i + 1]) for i in range(0, len(ys) - 1, 2)]
    return rects


def microns(rect, units):
    return "(%s)" % " ".join(f"{value / units:.3f}" for value in rect)


# ---------------------------------------------------------------- tokens

class Tokens:
    """The words of a LEF or DEF file with their line numbers."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise CheckError(f"{self.path} is missing")
        text = self.path.read_text(errors="replace")
        breaks = [i for i, char in enumerate(text) if char == "\n"]
        self.words = []
        for match in TOKEN.finditer(text):
            word = match.group()
            if word.startswith("#"):
                continue
            line = bisect.bisect_right(breaks, match.start()) + 1
            if word == '"':
                raise CheckError(f"{self.path}:{line}: unterminated string")
            self.words.append((word, line))
        self.index = 0

    def error(self, message):
        line = self.words[min(self.index, len(self.words) - 1)][1] if self.words else 0
        return CheckError(f"{self.path}:{line}: {message}")

    def done(self):
        return self.index >= len(self.words)

    def peek(self, ahead=0):
        spot = self.index + ahead
        return self.words[spot][0] if spot < len(self.words) else None

    def next(self):
        if self.done():
            raise self.error("file ends early")
        self.index += 1
        return self.words[self.index - 1][0]

    def expect(self, *words):
        for word in words:
            found = self.next()
            if found != word:
                self.index -= 1
                raise self.error(f"expected {word}, found {found}")

    def number(self, kind=float):
        word = self.next()
        try:
            return kind(word)
        except ValueError:
            self.index -= 1
            raise self.error(f"expected a number, found {word}") from None

    def statement(self):
        words = []
        while (word := self.next()) != ";":
            words.append(word)
        if not words:
            raise self.error("empty statement")
        return words

    def until_end(self, name):
        """Statements of a block up to END name."""
        while not (self.peek() == "END" and self.peek(1) == name):
            yield self.statement()
        self.index += 2


# ---------------------------------------------------------------- LEF

@dataclass
class Pin:
    direction: str = "INOUT"
    use:       str = "SIGNAL"
    shapes:    list = field(default_factory=list)    # (layer, rect) in microns


@dataclass
class Macro:
    name:         str
    origin:       tuple = (0.0, 0.0)
    size:         tuple = None
    pins:         dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


@dataclass
class Library:
    units:  int = None
    layers: dict = field(default_factory=dict)       # name to (type, default width in microns)
    vias:   dict = field(default_factory=dict)       # name to [(layer, rect)] in microns
    macros: dict = field(default_factory=dict)

    def width(self, layer):
        kind, width = self.layers.get(layer, (None, None))
        if width is None:
            raise CheckError(f"no width for routing layer {layer} in the LEF read")
        return width

    def metals(self):
        return [name for name, (kind, _) in self.layers.items() if kind == "ROUTING"]


LEF_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "MANUFACTURINGGRID",
                  "USEMINSPACING", "CLEARANCEMEASURE", "NOWIREEXTENSIONATPIN", "FIXEDMASK", "MAXVIASTACK",
                  "ANTENNAINPUTGATEAREA", "ANTENNAINOUTDIFFAREA", "ANTENNAOUTPUTDIFFAREA"}


def read_lef(path, library=None):
    """Layers, vias and macros of a LEF file, added to library."""
    library = library or Library()
    words = Tokens(path)
    try:
        lef_statements(words, library)
    except (ValueError, IndexError) as error:
        raise words.error(f"LEF not understood ({error})") from None
    return library


def lef_statements(words, library):
    while not words.done():
        word = words.next()
        if word == "END":
            words.expect("LIBRARY")
            break
        if word in LEF_STATEMENTS:
            words.statement()
        elif word == "UNITS":
            for statement in words.until_end("UNITS"):
                if statement[:2] == ["DATABASE", "MICRONS"]:
                    library.units = int(statement[2])
        elif word in ("PROPERTYDEFINITIONS", "SPACING"):
            list(words.until_end(word))
        elif word == "LAYER":
            name = words.next()
            kind, width = None, None
            for statement in words.until_end(name):
                if statement[0] == "TYPE":
                    kind = statement[1]
                elif statement[0] == "WIDTH" and len(statement) == 2 and width is None:
                    width = float(statement[1])
            library.layers[name] = (kind, width)
        elif word == "VIA":
            name = words.next()
            if words.peek() in ("DEFAULT", "GENERATED"):
                words.next()
            library.vias[name] = lef_geometry(words, library, name)
        elif word in ("VIARULE", "SITE"):
            name = words.next()
            if words.peek() == "GENERATE":
                words.next()
            list(words.until_end(name))
        elif word == "MACRO":
            macro = lef_macro(words, library)
            library.macros[macro.name] = macro
        elif word == "BEGINEXT":
            while words.next() != "ENDEXT":
                pass
        else:
            words.index -= 1
            raise words.error(f"LEF statement {word} not understood")


def lef_geometry(words, library, name=None):
    """LAYER, RECT and POLYGON statements up to END (or END name) as (layer, rect)."""
    shapes, layer = [], None
    while True:
        if words.peek() == "END" and (name is None or words.peek(1) == name):
            words.index += 1 if name is None else 2
            return shapes
        where = f"{words.path}:{words.words[words.index][1]}"
        statement = words.statement()
        head, values = statement[0], statement[1:]
        if values[:1] == ["MASK"]:
            values = values[2:]
        if head == "LAYER":
            layer = statement[1]
            continue
        if head == "RECT":
            try:
                rect = tuple(float(value) for value in values)
            except ValueError:
                raise CheckError(f"{where}: RECT {' '.join(values)} not understood") from None
            if len(rect) != 4 or layer is None:
                raise CheckError(f"{where}: RECT {' '.join(values)} not understood")
            shapes.append((layer, (min(rect[0], rect[2]), min(rect[1], rect[3]),
                                   max(rect[0], rect[2]), max(rect[1], rect[3]))))
        elif head == "POLYGON":
            try:
                flat = [float(value) for value in values]
            except ValueError:
                raise CheckError(f"{where}: POLYGON not understood") from None
            if len(flat) < 8 or len(flat) % 2 or layer is None:
                raise CheckError(f"{where}: POLYGON not understood")
            points = list(zip(flat[::2], flat[1::2]))
            shapes += [(layer, rect) for rect in polygon_rects(points, where)]
        elif head == "VIA":
            try:
                x, y, via = float(values[0]), float(values[1]), values[2]
            except (ValueError, IndexError):
                raise CheckError(f"{where}: VIA not understood") from None
            if via not in library.vias:
                raise CheckError(f"{where}: via {via} is not defined")
            shapes += [(found, moved(rect, x, y)) for found, rect in library.vias[via]]
        elif head in ("PATH", "VIARULE"):
            raise CheckError(f"{where}: {head} geometry is not read by this check")


def lef_macro(words, library):
    macro = Macro(words.next())
    while True:
        word = words.peek()
        if word == "END":
            words.next()
            words.expect(macro.name)
            return macro
        if word == "PIN":
            words.next()
            name, pin = words.next(), Pin()
            while not (words.peek() == "END" and words.peek(1) == name):
                if words.peek() == "PORT":
                    words.next()
                    pin.shapes += lef_geometry(words, library)
                    continue
                statement = words.statement()
                if statement[0] == "DIRECTION":
                    pin.direction = statement[1]
                elif statement[0] == "USE":
                    pin.use = statement[1]
            words.index += 2
            macro.pins[name] = pin
        elif word == "OBS":
            words.next()
            macro.obstructions += lef_geometry(words, library)
        elif word == "DENSITY":
            while words.next() != "END":
                pass
        else:
            statement = words.statement()
            try:
                if statement[0] == "ORIGIN":
                    macro.origin = (float(statement[1]), float(statement[2]))
                elif statement[0] == "SIZE":
                    macro.size = (float(statement[1]), float(statement[3]))
            except (ValueError, IndexError):
                raise words.error(f"{' '.join(statement)} not understood") from None


# ---------------------------------------------------------------- DEF

@dataclass
class Component:
    master:   str
    status:   str = "UNPLACED"
    location: tuple = None
    orient:   str = "N"


@dataclass
class Port:
    net:       str
    direction: str = None
    use:       str = None
    shapes:    list = field(default_factory=list)    # (layer, rect), placed


@dataclass
class Net:
    terminals: list = field(default_factory=list)    # (component or PIN, pin)
    use:       str = None
    paths:     list = field(default_factory=list)    # (layer, width, [steps]) as written
    shapes:    list = field(default_factory=list)    # (layer, rect) written as RECT or POLYGON
    vias:      list = field(default_factory=list)    # (via, x, y, orient) written as VIA


@dataclass
class Design:
    name:       str = None
    units:      int = None
    die:        tuple = None
    components: dict = field(default_factory=dict)
    pins:       dict = field(default_factory=dict)
    vias:       dict = field(default_factory=dict)   # name to [(layer, rect)]
    nets:       dict = field(default_factory=dict)
    special:    dict = field(default_factory=dict)


DEF_STATEMENTS = {"VERSION", "DIVIDERCHAR", "BUSBITCHARS", "TECHNOLOGY", "HISTORY", "ROW", "TRACKS",
                  "GCELLGRID", "COMPONENTMASKSHIFT"}
DEF_SKIPPED = {"PROPERTYDEFINITIONS", "REGIONS", "BLOCKAGES", "GROUPS", "FILLS", "SLOTS", "SCANCHAINS",
               "PINPROPERTIES", "STYLES"}


def read_def(path):
    """Components, pins, vias and routed nets of a DEF file; anything not understood is refused."""
    design = Design()
    words = Tokens(path)
    try:
        def_statements(words, design)
    except (ValueError, IndexError) as error:
        raise words.error(f"DEF not understood ({error})") from None
    if design.units is None:
        raise CheckError(f"{path}: no UNITS DISTANCE MICRONS")
    return design


def def_statements(words, design):
    while True:
        if words.done():
            raise words.error("no END DESIGN, so the DEF is cut short")
        word = words.next()
        if word == "END":
            words.expect("DESIGN")
            break
        if word in DEF_STATEMENTS:
            words.statement()
        elif word == "DESIGN":
            design.name = words.statement()[0]
        elif word == "UNITS":
            words.expect("DISTANCE", "MICRONS")
            design.units = words.number(int)
            words.expect(";")
        elif word == "DIEAREA":
            points = def_points(words, words.statement())
            xs, ys = [x for x, _ in points], [y for _, y in points]
            design.die = (min(xs), min(ys), max(xs), max(ys))
        elif word in DEF_SKIPPED:
            list(words.until_end(word))
        elif word in ("VIAS", "COMPONENTS", "PINS", "NETS", "SPECIALNETS", "NONDEFAULTRULES"):
            def_section(words, word, design)
        else:
            words.index -= 1
            raise words.error(f"DEF statement {word} not understood")


def def_points(words, statement):
    values = [word for word in statement if word not in "()"]
    try:
        numbers = [int(value) for value in values]
    except ValueError:
        raise words.error(f"coordinates {' '.join(statement)} not understood") from None
    if len(numbers) % 2:
        raise words.error(f"coordinates {' '.join(statement)} not understood")
    return list(zip(numbers[::2], numbers[1::2]))


def def_section(words, section, design):
    count = words.number(int)
    words.expect(";")
    found = 0
    while not (words.peek() == "END" and words.peek(1) == section):
        start = words.index
        words.expect("-")
        statement = words.statement()
        found += 1
        if section == "NONDEFAULTRULES":
            raise words.error("non-default rules are not read by this check")
        reader = {"VIAS": def_via, "COMPONENTS": def_component, "PINS": def_pin,
                  "NETS": def_net, "SPECIALNETS": def_net}[section]
        try:
            reader(design, statement, section)
        except (ValueError, IndexError, KeyError, AttributeError, TypeError) as error:
            words.index = start
            raise words.error(f"{section} entry {' '.join(statement[:12])} not understood ({error!r})") from None
    words.index += 2
    if found != count:
        raise words.error(f"{section} declares {count} entries and holds {found}")


def options(statement, start):
    """The + clauses of a statement from index start, as (keyword, words)."""
    clauses, current = [], None
    for word in statement[start:]:
        if word == "+":
            current = []
            clauses.append(current)
        elif current is None:
            raise ValueError(f"{word} before the first +")
        else:
            current.append(word)
    return [(clause[0], clause[1:]) for clause in clauses]


def integers(words):
    return [int(word) for word in words if word not in "()"]


def def_via(design, statement, section):
    name, shapes, rule = statement[0], [], {}
    for keyword, words in options(statement, 1):
        if keyword == "RECT":
            x1, y1, x2, y2 = integers(words[1:])
            shapes.append((words[0], (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        elif keyword == "POLYGON":
            flat = integers(words[1:])
            shapes += [(words[0], rect) for rect in polygon_rects(list(zip(flat[::2], flat[1::2])), name)]
        elif keyword == "LAYERS":
            rule["layers"] = words
        elif keyword in ("CUTSIZE", "CUTSPACING", "ENCLOSURE", "ROWCOL", "ORIGIN", "OFFSET"):
            rule[keyword] = [int(word) for word in words]
        elif keyword in ("VIARULE", "PATTERN"):
            pass
        else:
            raise ValueError(f"via clause {keyword}")
    if "layers" in rule:
        shapes += generated_via(rule)
    if not shapes:
        raise ValueError(f"via {name} has no shapes")
    design.vias[name] = shapes


def generated_via(rule):
    """Metal and cut extents of a via written by its rule parameters."""
    bottom, cut, top = rule["layers"]
    width, height = rule["CUTSIZE"]
    space_x, space_y = rule["CUTSPACING"]
    rows, columns = rule.get("ROWCOL", [1, 1])
    bottom_x, bottom_y, top_x, top_y = rule["ENCLOSURE"]
    origin_x, origin_y = rule.get("ORIGIN", [0, 0])
    bottom_dx, bottom_dy, top_dx, top_dy = rule.get("OFFSET", [0, 0, 0, 0])
    half_x = (columns * width + (columns - 1) * space_x) / 2
    half_y = (rows * height + (rows - 1) * space_y) / 2
    array = (origin_x - half_x, origin_y - half_y, origin_x + half_x, origin_y + half_y)
    return [(bottom, moved((array[0] - bottom_x, array[1] - bottom_y, array[2] + bottom_x, array[3] + bottom_y),
                           bottom_dx, bottom_dy)),
            (cut, array),
            (top, moved((array[0] - top_x, array[1] - top_y, array[2] + top_x, array[3] + top_y), top_dx, top_dy))]


def def_component(design, statement, section):
    name, component = statement[0], Component(statement[1])
    for keyword, words in options(statement, 2):
        if keyword in ("PLACED", "FIXED", "COVER"):
            x, y = integers(words[:4])
            if words[4] not in ORIENTS:
                raise ValueError(f"orientation {words[4]}")
            component.status, component.location, component.orient = keyword, (x, y), words[4]
        elif keyword == "UNPLACED":
            component.status = keyword
        elif keyword not in ("SOURCE", "WEIGHT", "HALO", "ROUTEHALO", "PROPERTY", "REGION", "EEQMASTER",
                             "MASKSHIFT"):
            raise ValueError(f"component clause {keyword}")
    design.components[name] = component


def def_pin(design, statement, section):
    name, port, ports = statement[0], None, []
    pending = []
    for keyword, words in options(statement, 1):
        if keyword == "NET":
            port = Port(words[0])
        elif keyword == "DIRECTION":
            port.direction = words[0]
        elif keyword == "USE":
            port.use = words[0]
        elif keyword == "PORT":
            ports.append(pending)
            pending = []
        elif keyword == "LAYER":
            layer, values = words[0], words[1:]
            if values[0] == "MASK":
                values = values[2:]
            if values[0] in ("SPACING", "DESIGNRULEWIDTH"):
                values = values[2:]
            rect = tuple(integers(values))
            if len(rect) != 4:
                raise ValueError(f"pin shape {' '.join(words)}")
            pending.append(("rect", layer, (min(rect[0], rect[2]), min(rect[1], rect[3]),
                                            max(rect[0], rect[2]), max(rect[1], rect[3]))))
        elif keyword in ("PLACED", "FIXED", "COVER"):
            x, y = integers(words[:4])
            if words[4] not in ORIENTS:
                raise ValueError(f"orientation {words[4]}")
            pending.append(("place", (x, y), words[4]))
        elif keyword not in ("SPECIAL",):
            raise ValueError(f"pin clause {keyword}")
    ports.append(pending)
    for items in ports:
        places = [item for item in items if item[0] == "place"]
        if not places:
            continue
        _, (x, y), orient = places[-1]
        for item in items:
            if item[0] == "rect":
                port.shapes.append((item[1], moved(turned(item[2], orient), x, y)))
    design.pins[name] = port


def def_net(design, statement, section):
    name, net, index = statement[0], Net(), 1
    while index < len(statement) and statement[index] == "(":
        end = statement.index(")", index)
        inside = statement[index + 1:end]
        net.terminals.append((inside[0], inside[1]))
        index = end + 1
    special = section == "SPECIALNETS"
    for keyword, words in wiring_clauses(statement, index, special):
        if keyword in ROUTING:
            net.paths += def_paths(words, special)
        elif keyword == "USE":
            net.use = words[0]
        elif keyword == "RECT" and special:
            x1, y1, x2, y2 = integers(words[1:])
            net.shapes.append((words[0], (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        elif keyword == "POLYGON" and special:
            flat = integers(words[1:])
            net.shapes += [(words[0], rect) for rect in polygon_rects(list(zip(flat[::2], flat[1::2])), name)]
        elif keyword == "VIA" and special:
            rest, orient = words[1:], "N"
            if rest and rest[0] in ORIENTS:
                orient, rest = rest[0], rest[1:]
            values = integers(rest)
            net.vias += [(words[0], x, y, orient) for x, y in zip(values[::2], values[1::2])]
        elif keyword == "NONDEFAULTRULE":
            raise ValueError("non-default rule")
        elif keyword not in ("SOURCE", "WEIGHT", "PROPERTY", "ORIGINAL", "PATTERN", "ESTCAP", "SHIELDNET",
                             "VOLTAGE", "FIXEDBUMP", "FREQUENCY", "SHIELD", "VPIN", "SUBNET", "XTALK"):
            raise ValueError(f"net clause {keyword}")
    (design.special if special else design.nets)[name] = net


def wiring_clauses(statement, start, special):
    """+ clauses, with a special wire's + SHAPE, + STYLE and + MASK kept in its wiring."""
    clauses, position = [], start
    inner = ("SHAPE", "STYLE", "MASK") if special else ()
    while position < len(statement):
        word = statement[position]
        if word == "+":
            keyword = statement[position + 1]
            if clauses and clauses[-1][0] in ROUTING and keyword in inner:
                clauses[-1][1].append(keyword)
            else:
                clauses.append((keyword, []))
            position += 2
            continue
        if not clauses:
            raise ValueError(f"{word} before the first +")
        clauses[-1][1].append(word)
        position += 1
    return clauses


def def_paths(words, special):
    """Wiring after ROUTED, split at NEW, as (layer, width or None, steps)."""
    paths, index = [], 0
    while index < len(words):
        if words[index] == "NEW":
            index += 1
        layer, index = words[index], index + 1
        width = None
        if special:
            width, index = int(words[index]), index + 1
        steps = []
        while index < len(words) and words[index] != "NEW":
            word = words[index]
            if word == "(":
                end = words.index(")", index)
                inside = words[index + 1:end]
                if len(inside) not in (2, 3) or not all(value == "*" or value.lstrip("-").isdigit()
                                                          for value in inside):
                    raise ValueError(f"point ( {' '.join(inside)} )")
                steps.append(("point", *inside))
                index = end + 1
            elif word == "RECT":
                values = integers(words[index + 1:index + 7])
                if words[index + 1] != "(" or words[index + 6] != ")" or len(values) != 4:
                    raise ValueError("RECT patch")
                steps.append(("rect", *values))
                index += 7
            elif word == "VIRTUAL":
                end = words.index(")", index)
                steps.append(("virtual", *integers(words[index + 2:end])))
                index = end + 1
            elif word in ("MASK", "STYLE", "TAPERRULE", "SHAPE"):
                index += 2
            elif word == "TAPER":
                index += 1
            elif word == "DO":
                raise ValueError("via arrays (DO) are not read by this check")
            else:
                orient = "N"
                if index + 1 < len(words) and words[index + 1] in ORIENTS:
                    orient = words[index + 1]
                    index += 1
                steps.append(("via", word, orient))
                index += 1
        paths.append((layer, width, steps))
    return paths


# ---------------------------------------------------------------- placed shapes

def scaled(rect, units):
    return tuple(round(value * units) for value in rect)


def placed_macro_shapes(shapes, macro, component, units):
    """LEF shapes of a macro where a DEF component puts them, in DEF units."""
    if component.location is None:
        raise CheckError(f"component of {macro.name} is not placed")
    if macro.size is None:
        raise CheckError(f"macro {macro.name} has no SIZE")
    box = turned(scaled((0, 0, *macro.size), units), component.orient)
    dx, dy = component.location[0] - box[0], component.location[1] - box[1]
    return [(layer, moved(turned(scaled(moved(rect, *macro.origin), units), component.orient), dx, dy))
            for layer, rect in shapes]


def outline(design, library, instance):
    component = design.components[instance]
    macro = library.macros[component.master]
    box = turned(scaled((0, 0, *macro.size), design.units), component.orient)
    return moved(box, component.location[0] - box[0], component.location[1] - box[1])


def via_shapes(name, x, y, orient, design, library):
    if name in design.vias:
        shapes = design.vias[name]
    elif name in library.vias:
        shapes = [(layer, scaled(rect, design.units)) for layer, rect in library.vias[name]]
    else:
        raise CheckError(f"via {name} is defined in neither the DEF nor the LEF")
    return [(layer, moved(turned(rect, orient), x, y)) for layer, rect in shapes]


def net_pieces(net, design, library, special=False):
    """The routed shapes of a net, each piece a list of (layer, rect) joined by itself (a wire, a via)."""
    pieces = [[shape] for shape in net.shapes]
    pieces += [via_shapes(via, x, y, orient, design, library) for via, x, y, orient in net.vias]
    for layer, width, steps in net.paths:
        if width is None:
            width = round(library.width(layer) * design.units)
        half = width / 2
        last = None
        for step in steps:
            if step[0] == "point":
                if last is None and "*" in step:
                    raise CheckError(f"first point of a {layer} wire repeats a coordinate (*)")
                x = last[0] if step[1] == "*" else int(step[1])
                y = last[1] if step[2] == "*" else int(step[2])
                default = 0 if special else half
                extension = int(step[3]) if len(step) == 4 else default
                point = (x, y, extension)
                if last is not None:
                    pieces.append([(layer, segment(last, point, half))])
                last = point
            elif step[0] == "virtual":
                last = (int(step[1]), int(step[2]), 0)
            elif step[0] == "rect":
                if last is None:
                    raise CheckError(f"RECT patch on {layer} before any point")
                pieces.append([(layer, moved(tuple(step[1:]), last[0], last[1]))])
            elif step[0] == "via":
                if last is None:
                    raise CheckError(f"via {step[1]} on {layer} before any point")
                shapes = via_shapes(step[1], last[0], last[1], step[2], design, library)
                pieces.append(shapes)
                metals = [found for found, _ in shapes if found != layer and found in library.metals()]
                layer = metals[0] if metals else layer
    return pieces


def segment(start, end, half):
    if start[0] != end[0] and start[1] != end[1]:
        raise CheckError(f"diagonal wire from {start[:2]} to {end[:2]}")
    x1, x2 = sorted((start, end), key=lambda point: point[0])
    y1, y2 = sorted((start, end), key=lambda point: point[1])
    if start[1] == end[1]:
        return (x1[0] - x1[2], start[1] - half, x2[0] + x2[2], start[1] + half)
    return (start[0] - half, y1[1] - y1[2], start[0] + half, y2[1] + y2[2])


def terminal_shapes(terminal, design, library):
    instance, pin = terminal
    if instance == "PIN":
        if pin not in design.pins or not design.pins[pin].shapes:
            raise CheckError(f"top-level pin {pin} has no placed shape in the DEF")
        return design.pins[pin].shapes
    component = design.components.get(instance)
    if component is None:
        raise CheckError(f"net terminal {instance}/{pin} names no component")
    macro = library.macros.get(component.master)
    if macro is None:
        raise CheckError(f"master {component.master} of {instance} is in no LEF read")
    if pin not in macro.pins or not macro.pins[pin].shapes:
        raise CheckError(f"pin {pin} of {component.master} has no shape")
    return placed_macro_shapes(macro.pins[pin].shapes, macro, component, design.units)


# ---------------------------------------------------------------- checks

def final_violations(text):
    """The violation count of the last detailed-routing iteration in a log that completed."""
    found = list(VIOLATIONS.finditer(text))
    if not found:
        raise CheckError("the log holds no final violation count from detailed routing")
    if COMPLETE not in text[found[-1].end():]:
        raise CheckError(f"detailed routing did not complete after its last count ({COMPLETE} missing)")
    try:
        return int(found[-1].group(1))
    except ValueError:
        raise CheckError(f"violation count {found[-1].group(1)!r} not understood") from None


def log_problems(path):
    """Violations left, DRT-0073 and errors in an OpenROAD log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"log {path} is missing")
    text = path.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if "DRT-0073" in line or "[ERROR" in line]
    try:
        count = final_violations(text)
    except CheckError as error:
        raise CheckError("; ".join([f"{path}: {error}"] + problems)) from None
    if count:
        problems.insert(0, f"{count} violations left after detailed routing")
    return problems


def connection_problems(design, library, macro):
    """Signal pins of the block on no net, and every signal net whose pins its routed shapes don't join."""
    instance = block_instance(design, macro)
    block = library.macros[macro]
    wired = {pin for net in design.nets.values() for owner, pin in net.terminals if owner == instance}
    problems = [f"pin {pin} of {instance} is on no routed net" for pin, found in block.pins.items()
                if found.use not in SUPPLIES and pin not in wired]
    for name, net in design.nets.items():
        if net.use in SUPPLIES or len(net.terminals) < 2:
            continue
        groups = [terminal_shapes(terminal, design, library) for terminal in net.terminals]
        pieces = net_pieces(net, design, library)
        if not pieces:
            problems.append(f"net {name} is not routed")
            continue
        parent = list(range(len(groups) + len(pieces)))

        def root(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        items = [(i, layer, rect) for i, shapes in enumerate(groups + pieces) for layer, rect in shapes]
        by_layer = {}
        for i, layer, rect in items:
            by_layer.setdefault(layer, []).append((i, rect))
        for found in by_layer.values():
            found.sort(key=lambda item: item[1][0])
            for k, (i, a) in enumerate(found):
                for j, b in found[k + 1:]:
                    if b[0] > a[2]:
                        break
                    if touching(a, b):
                        parent[root(i)] = root(j)
        parts = {}
        for i, terminal in enumerate(net.terminals):
            parts.setdefault(root(i), []).append("/".join(terminal))
        if len(parts) > 1:
            problems.append(f"net {name} is open: " + " | ".join(", ".join(part) for part in parts.values()))
    return problems


def block_instance(design, macro):
    """The one component of the block's macro."""
    found = [name for name, component in design.components.items() if component.master == macro]
    if len(found) != 1:
        raise CheckError(f"expected one instance of {macro} in the DEF, found {len(found)}")
    return found[0]


def block_pin_shapes(design, library, instance):
    """Placed pin shapes of the block by the net on each pin."""
    component = design.components[instance]
    macro = library.macros[component.master]
    shapes = {}
    for name, net in {**design.nets, **design.special}.items():
        for owner, pin in net.terminals:
            if owner == instance:
                placed = placed_macro_shapes(macro.pins[pin].shapes, macro, component, design.units)
                shapes.setdefault(name, []).extend(placed)
    return shapes


def keep_out_problems(design, library, macro):
    """Top-level shapes inside the block outline below met5 that no pin of their own net covers."""
    instance = block_instance(design, macro)
    box = outline(design, library, instance)
    pins = block_pin_shapes(design, library, instance)
    problems = []
    for name, net in design.nets.items():
        for piece in net_pieces(net, design, library):
            for layer, rect in piece:
                if layer not in KEPT_OUT or (inside := overlap(rect, box)) is None:
                    continue
                cover = [pin for pin_layer, pin in pins.get(name, []) if pin_layer == layer]
                if subtract(inside, cover):
                    problems.append(f"net {name}: {layer} shape {microns(rect, design.units)} lies inside "
                                    f"{instance} outside any pin of its net")
    return problems


def route_problems(log, routed, libraries, macro):
    """Everything wrong with a routed top, for a verdict."""
    problems = log_problems(log)
    library = Library()
    for path in libraries:
        read_lef(path, library)
    design = read_def(routed)
    return problems + connection_problems(design, library, macro) + keep_out_problems(design, library, macro)


def supply_problems(design, library, macro):
    """Block supply pin shapes that no shape of the power grid lands on."""
    instance = block_instance(design, macro)
    component = design.components[instance]
    block = library.macros[component.master]
    problems = []
    for pin_name, pin in block.pins.items():
        if pin.use not in SUPPLIES:
            continue
        nets = [name for name, net in design.special.items()
                if (instance, pin_name) in net.terminals or ("*", pin_name) in net.terminals]
        if len(nets) != 1:
            problems.append(f"{pin_name} of {instance} is on {len(nets)} supply nets")
            continue
        shapes = [shape for piece in net_pieces(design.special[nets[0]], design, library, special=True)
                  for shape in piece]
        for layer, rect in placed_macro_shapes(pin.shapes, block, component, design.units):
            if not any(found == layer and overlap(rect, other) for found, other in shapes):
                problems.append(f"{pin_name} shape on {layer} {microns(rect, design.units)} "
                                f"gets no shape of {nets[0]}")
    return problems


def obstruction_problems(design, library, macro):
    """Power grid shapes that cross an obstruction of the block on the same layer."""
    instance = block_instance(design, macro)
    component = design.components[instance]
    block = library.macros[component.master]
    blocked = placed_macro_shapes(block.obstructions, block, component, design.units)
    problems = []
    for name, net in design.special.items():
        for piece in net_pieces(net, design, library, special=True):
            for layer, rect in piece:
                hits = [other for found, other in blocked if found == layer and overlap(rect, other)]
                if hits:
                    problems.append(f"{name} {layer} shape {microns(rect, design.units)} crosses "
                                    f"{len(hits)} obstructions of {instance}")
    return problems


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="check a routed top around one block")
    parser.add_argument("log")
    parser.add_argument("routed", help="DEF written after detailed routing")
    parser.add_argument("macro")
    parser.add_argument("lef", nargs="+", help="technology, cell and block LEF")
    arguments = parser.parse_args(argv)
    try:
        problems = route_problems(arguments.log, arguments.routed, arguments.lef, arguments.macro)
    except CheckError as error:
        print(f"check: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(problem)
    print("check: " + ("FAIL" if problems else "pass"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
