# ----------------------------------------------------------------------------
# circuit.py
# Sizing and topology of the comparator
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .errors import LayoutError

TEMPLATE_DIR = Path(__file__).resolve().parent.parent / "templates"
TEMPLATE     = "fia_comparator.spice.j2"

FET_TYPES = {
    "nfet_01v8":     "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8":     "p",
    "pfet_01v8_lvt": "p",
}


@dataclass
class Fet:
    name:   str
    type:   str
    w:      float
    l:      float
    nf:     int
    drain:  str
    gate:   str
    source: str
    body:   str

    @property
    def polarity(self):
        return FET_TYPES[self.type]


@dataclass
class Mim:
    name:   str
    w:      float
    l:      float
    top:    str
    bottom: str


@dataclass
class Circuit:
    name:  str
    ports: list
    fets:  dict = field(default_factory=dict)
    mims:  dict = field(default_factory=dict)


def load(sizing_path):
    path = Path(sizing_path)
    if not path.is_file():
        raise LayoutError(f"sizing file not found: {path}")
    try:
        sizing = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LayoutError(f"sizing file {path} does not parse: {error}")
    for key in ("cell", "device", "capacitor"):
        if key not in sizing:
            raise LayoutError(f"sizing file {path} has no [{key}] table")

    for name, device in sizing["device"].items():
        kind = device.get("type")
        if kind not in FET_TYPES:
            raise LayoutError(f"device {name} has unknown type {kind!r} (known: {', '.join(FET_TYPES)})")
        for key in ("w", "l", "nf"):
            if not isinstance(device.get(key), (int, float)) or device[key] <= 0:
                raise LayoutError(f"device {name} has a missing or bad {key}")
    for name, capacitor in sizing["capacitor"].items():
        for key in ("w", "l"):
            if not isinstance(capacitor.get(key), (int, float)) or capacitor[key] <= 0:
                raise LayoutError(f"capacitor {name} has a missing or bad {key}")

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE_DIR),
                                     keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
    try:
        text = environment.get_template(TEMPLATE).render(
            device=sizing["device"], capacitor=sizing["capacitor"], source=str(path))
    except jinja2.TemplateError as error:
        raise LayoutError(f"netlist template does not render with {path}: {error}")
    return parse(text, sizing)


def parse(text, sizing):
    cell = sizing["cell"]
    circuit = Circuit(cell.get("name", "fia_comparator"), list(cell.get("ports", [])))
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
            if not circuit.ports:
                circuit.ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue

        name = words[0][1:]
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        nodes = words[1:words.index(model)]
        if model == "sky130_fd_pr__cap_mim_m3_1":
            size = sizing["capacitor"][name]
            circuit.mims[name] = Mim(name, size["w"], size["l"], nodes[0], nodes[1])
        else:
            size = sizing["device"][name]
            circuit.fets[name] = Fet(name, size["type"], size["w"], size["l"], int(size["nf"]),
                                     nodes[0], nodes[1], nodes[2], nodes[3])
    if not circuit.fets:
        raise LayoutError("the netlist template gave no transistors")
    return circuit
