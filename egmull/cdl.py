"""Strict reader for a cell's hand-written CDL schematic.

One subcircuit per file, named egmull__NAME.  Each device line is
  XNAME D G S B MODEL W=<um> L=<um>
with MODEL one of the template's devices.  Comment lines start with '*';
lines starting with '*.egmull' carry the cell's template settings:
  *.egmull role=logic|tap|fill sites=N
Anything else fails with the file and line.
"""
import re
from dataclasses import dataclass, field

from . import tech


class CdlError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # "n" or "p"
    model: str
    d: str
    g: str
    s: str
    b: str
    w: int             # nm
    l: int             # nm


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    role: str = "logic"
    sites: int = 0     # least width in sites (fill cells)
    path: str = ""


_NAME = re.compile(r"^egmull__[a-z0-9]+_[0-9]+$")
_SIZE = re.compile(r"^([0-9]+(?:\.[0-9]+)?)$")
PRAGMA_KEYS = {"role", "sites"}
ROLES = {"logic", "tap", "fill"}


def _um_to_nm(text, where):
    m = _SIZE.match(text)
    if not m:
        raise CdlError(f"{where}: size '{text}' is not a plain number of um")
    nm = round(float(text) * 1000)
    if abs(float(text) * 1000 - nm) > 1e-6 or nm % tech.GRID:
        raise CdlError(f"{where}: size {text} um is not on the {tech.GRID} nm grid")
    return nm


def read(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise CdlError(f"{path}: cannot read: {e.strerror}") from None
    return parse(text, path)


def parse(text, path="<cdl>"):
    cell = None
    ended = False
    pragma_seen = False
    names = set()
    for lineno, raw in enumerate(text.splitlines(), 1):
        if raw.lstrip().startswith("+"):
            raise CdlError(f"{path}:{lineno}: continuation lines are not accepted; write each device on one line")
    for lineno, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{lineno}"
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*.egmull"):
            if cell is None or ended:
                raise CdlError(f"{where}: '*.egmull' line outside the subcircuit")
            if pragma_seen:
                raise CdlError(f"{where}: second '*.egmull' line")
            pragma_seen = True
            for item in line.split()[1:]:
                key, eq, val = item.partition("=")
                if not eq or key not in PRAGMA_KEYS:
                    raise CdlError(f"{where}: unknown setting '{item}' (known: role=, sites=)")
                if key == "role":
                    if val not in ROLES:
                        raise CdlError(f"{where}: role '{val}' is none of {sorted(ROLES)}")
                    cell.role = val
                else:
                    if not val.isdigit() or int(val) < 1:
                        raise CdlError(f"{where}: sites '{val}' is not a whole number above 0")
                    cell.sites = int(val)
            continue
        if line.startswith("*"):
            continue
        if line.startswith("+"):
            raise CdlError(f"{where}: continuation lines are not accepted; write each device on one line")
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise CdlError(f"{where}: a second .subckt; one cell per file")
            if len(words) < 2 or not _NAME.match(words[1]):
                raise CdlError(f"{where}: subcircuit name must be egmull__NAME_N")
            ports = words[2:]
            if len(set(ports)) != len(ports):
                raise CdlError(f"{where}: a port is listed twice")
            for p in tech.SUPPLY_PORTS:
                if p not in ports and p not in ("VPB", "VNB"):
                    raise CdlError(f"{where}: port {p} is missing")
            cell = Cell(words[1], ports, path=path)
            continue
        if head == ".ends":
            if cell is None:
                raise CdlError(f"{where}: .ends without .subckt")
            ended = True
            continue
        if head == ".end":
            continue
        if cell is None or ended:
            raise CdlError(f"{where}: line outside the subcircuit: '{line}'")
        if not head.startswith("x"):
            raise CdlError(f"{where}: unknown line '{words[0]}'; devices are X lines")
        if len(words) != 8:
            raise CdlError(f"{where}: a device line needs NAME D G S B MODEL W= L=, got {len(words)} fields")
        name, d, g, s, b, model = words[:6]
        if name in names:
            raise CdlError(f"{where}: device {name} is listed twice")
        names.add(name)
        if model not in tech.DEVICES:
            raise CdlError(f"{where}: unknown device '{model}' (known: {', '.join(sorted(tech.DEVICES))})")
        params = {}
        for item in words[6:]:
            key, eq, val = item.partition("=")
            if not eq or key.upper() not in ("W", "L") or key.upper() in params:
                raise CdlError(f"{where}: expected W=<um> and L=<um>, got '{item}'")
            params[key.upper()] = _um_to_nm(val, where)
        if set(params) != {"W", "L"}:
            raise CdlError(f"{where}: W and L are both needed")
        w, l = params["W"], params["L"]
        if w < tech.MIN_W:
            raise CdlError(f"{where}: W={w / 1000:g} is below the template's least W of {tech.MIN_W / 1000:g} um")
        if l < tech.MIN_L:
            raise CdlError(f"{where}: L={l / 1000:g} is below the template's least L of {tech.MIN_L / 1000:g} um")
        kind = tech.DEVICES[model]
        body = "VNB" if kind == "n" else "VPB"
        if b != body:
            raise CdlError(f"{where}: the body of a {kind}fet must be {body}, got {b}")
        cell.devices.append(Device(name, kind, model, d, g, s, b, w, l))
    if cell is None:
        raise CdlError(f"{path}: no .subckt")
    if not ended:
        raise CdlError(f"{path}: no .ends")
    used = set()
    for dev in cell.devices:
        used.update((dev.d, dev.g, dev.s, dev.b))
    if cell.role == "logic":
        if not cell.devices:
            raise CdlError(f"{path}: a logic cell with no devices")
        for p in ("VPB", "VNB"):
            if p not in cell.ports:
                raise CdlError(f"{path}: port {p} is missing")
        for p in cell.ports:
            if p not in used:
                raise CdlError(f"{path}: port {p} reaches no device")
    else:
        if cell.devices:
            raise CdlError(f"{path}: a {cell.role} cell has no devices")
        if cell.role == "fill" and not cell.sites:
            raise CdlError(f"{path}: a fill cell needs '*.egmull sites=N'")
    return cell


def signal_ports(cell):
    return [p for p in cell.ports if p not in tech.SUPPLY_PORTS]
