"""The solved placement and route as text: line-oriented, sorted, nm
integers, one header line naming the generator and the template version.

  .place:  cell NAME role ROLE width W ports P1,P2,...
           finger NAME kind K x0 X x1 X y0 Y y1 Y l L gate NET left NET right NET
  .route:  cell NAME
           pad X Y NET            a gate contact (poly, licon, npc, li1) on a pad row
           li1 X0 Y0 X1 Y1 NET    a li1 wire between two grid points (or one point)
           met1 X0 Y0 X1 Y1 NET   a met1 wire
           mcon X Y NET
           pin X Y0 Y1 NET        the labelled li1 stretch of a signal port

A reader rejects an unknown keyword, a missing or extra field, a bad number
or a coordinate off the template's grid, with the file and line.
"""
from dataclasses import dataclass, field

from . import tech

HEADER_PLACE = f"# egmull place {tech.TEMPLATE_VERSION}"
HEADER_ROUTE = f"# egmull route {tech.TEMPLATE_VERSION}"


class FormatError(Exception):
    pass


@dataclass(frozen=True)
class PlacedFinger:
    name: str
    kind: str
    x0: int
    x1: int
    y0: int
    y1: int
    l: int
    gate: str
    left: str
    right: str

    @property
    def xg(self):
        return (self.x0 + self.x1) // 2


@dataclass
class Placement:
    cell: str
    role: str
    width: int
    ports: list
    fingers: list = field(default_factory=list)


@dataclass
class Route:
    cell: str
    pads: list = field(default_factory=list)     # (x, y, net)
    li1: list = field(default_factory=list)      # (x0, y0, x1, y1, net)
    met1: list = field(default_factory=list)
    mcon: list = field(default_factory=list)     # (x, y, net)
    pins: list = field(default_factory=list)     # (x, y0, y1, net)


def write_place(p):
    lines = [f"cell {p.cell} role {p.role} width {p.width} ports {','.join(p.ports)}"]
    for f in sorted(p.fingers, key=lambda f: f.name):
        lines.append(f"finger {f.name} kind {f.kind} x0 {f.x0} x1 {f.x1} y0 {f.y0} y1 {f.y1} "
                     f"l {f.l} gate {f.gate} left {f.left} right {f.right}")
    return HEADER_PLACE + "\n" + "\n".join(sorted(lines, key=_order)) + "\n"


def write_route(r):
    lines = [f"cell {r.cell}"]
    lines += [f"pad {x} {y} {n}" for x, y, n in r.pads]
    lines += [f"li1 {x0} {y0} {x1} {y1} {n}" for x0, y0, x1, y1, n in r.li1]
    lines += [f"met1 {x0} {y0} {x1} {y1} {n}" for x0, y0, x1, y1, n in r.met1]
    lines += [f"mcon {x} {y} {n}" for x, y, n in r.mcon]
    lines += [f"pin {x} {y0} {y1} {n}" for x, y0, y1, n in r.pins]
    return HEADER_ROUTE + "\n" + "\n".join(sorted(lines, key=_order)) + "\n"


def _order(line):
    return (0 if line.startswith("cell ") else 1, line)


def _int(word, where, what):
    try:
        v = int(word)
    except ValueError:
        raise FormatError(f"{where}: {what} '{word}' is not an integer of nm") from None
    return v


def _keyed(words, keys, where):
    """words alternate KEY VALUE; every key of keys exactly once, in order."""
    if len(words) != 2 * len(keys):
        raise FormatError(f"{where}: expected fields {' '.join(keys)}, got {len(words) // 2}")
    out = {}
    for i, key in enumerate(keys):
        if words[2 * i] != key:
            raise FormatError(f"{where}: expected '{key}', got '{words[2 * i]}'")
        out[key] = words[2 * i + 1]
    return out


def _lines(path, header):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise FormatError(f"{path}: cannot read: {e.strerror}") from None
    lines = text.splitlines()
    if not lines or lines[0] != header:
        raise FormatError(f"{path}:1: header must be '{header}'")
    body = [(i, ln) for i, ln in enumerate(lines[1:], 2)]
    if not body or not body[0][1].startswith("cell "):
        raise FormatError(f"{path}:2: the first line after the header must be 'cell'")
    return body


def _on_col(x, where):
    if x % tech.HALF_COL:
        raise FormatError(f"{where}: x {x} is off the {tech.HALF_COL} nm column grid")


def _on_track(y, where):
    if (y - tech.TRACK0) % tech.TRACK_PITCH or not 0 <= (y - tech.TRACK0) // tech.TRACK_PITCH < tech.NTRACKS:
        raise FormatError(f"{where}: y {y} is off the track grid")


def read_place(path):
    body = _lines(path, HEADER_PLACE)
    p = None
    for lineno, line in body:
        where = f"{path}:{lineno}"
        words = line.split()
        if not words:
            raise FormatError(f"{where}: empty line")
        if words[0] == "cell":
            if p is not None:
                raise FormatError(f"{where}: a second 'cell' line")
            if len(words) != 8 or words[2] != "role" or words[4] != "width" or words[6] != "ports":
                raise FormatError(f"{where}: expected 'cell NAME role R width W ports P,...'")
            width = _int(words[5], where, "width")
            if width <= 0 or width % tech.SITE_W:
                raise FormatError(f"{where}: width {width} is not a whole number of {tech.SITE_W} nm sites")
            p = Placement(words[1], words[3], width, words[7].split(","))
        elif words[0] == "finger":
            if len(words) < 2:
                raise FormatError(f"{where}: finger without a name")
            kv = _keyed(words[2:], ["kind", "x0", "x1", "y0", "y1", "l", "gate", "left", "right"], where)
            if kv["kind"] not in ("n", "p"):
                raise FormatError(f"{where}: kind '{kv['kind']}' is not n or p")
            nums = {k: _int(kv[k], where, k) for k in ("x0", "x1", "y0", "y1", "l")}
            for k in ("x0", "x1"):
                if nums[k] % tech.SITE_W:
                    raise FormatError(f"{where}: {k} {nums[k]} is off the {tech.SITE_W} nm S/D column grid")
            for k in ("y0", "y1", "l"):
                if nums[k] % tech.GRID:
                    raise FormatError(f"{where}: {k} {nums[k]} is off the {tech.GRID} nm grid")
            if nums["x1"] <= nums["x0"] or nums["y1"] <= nums["y0"]:
                raise FormatError(f"{where}: empty finger")
            p.fingers.append(PlacedFinger(words[1], kv["kind"], nums["x0"], nums["x1"], nums["y0"],
                                          nums["y1"], nums["l"], kv["gate"], kv["left"], kv["right"]))
        else:
            raise FormatError(f"{where}: unknown keyword '{words[0]}'")
    return p


def read_route(path):
    body = _lines(path, HEADER_ROUTE)
    r = None
    for lineno, line in body:
        where = f"{path}:{lineno}"
        words = line.split()
        if not words:
            raise FormatError(f"{where}: empty line")
        key = words[0]
        if key == "cell":
            if r is not None or len(words) != 2:
                raise FormatError(f"{where}: expected one 'cell NAME' line")
            r = Route(words[1])
            continue
        shape = {"pad": 3, "li1": 5, "met1": 5, "mcon": 3, "pin": 4}
        if key not in shape:
            raise FormatError(f"{where}: unknown keyword '{key}'")
        if len(words) != shape[key] + 1:
            raise FormatError(f"{where}: '{key}' takes {shape[key]} fields, got {len(words) - 1}")
        nums = [_int(w, where, "coordinate") for w in words[1:-1]]
        net = words[-1]
        if key in ("li1", "met1"):
            x0, y0, x1, y1 = nums
            for x in (x0, x1):
                _on_col(x, where)
            for y in (y0, y1):
                _on_track(y, where)
            if x0 != x1 and y0 != y1:
                raise FormatError(f"{where}: a wire runs along one axis")
            getattr(r, key).append((x0, y0, x1, y1, net))
        elif key in ("pad", "mcon"):
            x, y = nums
            _on_col(x, where)
            _on_track(y, where)
            getattr(r, "pads" if key == "pad" else "mcon").append((x, y, net))
        else:
            x, y0, y1 = nums
            _on_col(x, where)
            _on_track(y0, where)
            _on_track(y1, where)
            r.pins.append((x, y0, y1, net))
    return r
