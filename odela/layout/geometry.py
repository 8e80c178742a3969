# ----------------------------------------------------------------------------
# geometry.py
# Shapes of the generated devices, read back from Magic
# ----------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import magic
from .errors import LayoutError

# Every coordinate is in Magic internal units of 5 nm.
UNIT = 0.005


def um(value):
    return f"{value * UNIT:.3f}um"


@dataclass
class FetShape:
    columns:  list      # x of each source/drain column, left to right
    diff_y:   tuple     # bottom and top of the diffusion
    strip_y:  tuple     # bottom and top of the metal1 column strips
    pad_x:    tuple     # left and right of the gate contact row
    pad_y:    tuple     # bottom and top of the gate contact row
    top:      int
    bottom:   int
    left:     int
    right:    int


@dataclass
class MimShape:
    metal3:  tuple      # bottom plate with its contact strip
    capm:    tuple
    plate:   tuple      # metal4 over the top plate
    strip:   tuple      # via3 of the bottom plate contact strip


def fet_parameters(fet, flipped=False):
    # The generator takes the width of one finger, the netlist the total.
    finger = round(fet.w / fet.nf, 4)
    top, bottom = (0, 1) if flipped else (1, 0)
    return (f"w {finger} l {fet.l} nf {fet.nf} guard 0 topc {top} botc {bottom} "
            f"viasrc 100 viadrn 100 viagate 0")


def mim_parameters(mim):
    return f"w {mim.w} l {mim.l}"


def fet_key(fet, flipped=False):
    return (fet.type, fet.w, fet.l, fet.nf, flipped)


def read_mag(path):
    # Magic saves a cell in lambda units of 10 nm, and writes a magscale line
    # only where some shape needs a finer unit. A device whose every edge
    # lies on 10 nm therefore comes without one, at twice our unit.
    layers = defaultdict(list)
    layer = None
    scale = 2
    for line in Path(path).read_text().splitlines():
        if line.startswith("magscale "):
            numerator, denominator = (int(value) for value in line.split()[1:3])
            scale = 2 * numerator / denominator
        elif line.startswith("<< "):
            layer = line[3:-3].strip()
        elif line.startswith("rect ") and layer:
            layers[layer].append(tuple(round(int(value) * scale) for value in line.split()[1:5]))
    return layers


def bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def fet_shape(layers):
    diff = layers.get("ndiff", []) + layers.get("pdiff", [])
    contacts = layers.get("viali", [])
    pads = layers.get("polycont", [])
    if not diff or not contacts or not pads:
        raise LayoutError("a generated transistor lacks diffusion, contacts or gate contacts")

    columns = sorted({(r[0] + r[2]) // 2 for r in contacts})
    strips = layers["metal1"]
    poly = layers["poly"]
    gate_li = [r for r in layers["locali"] + pads if r[1] >= pads[0][1] and r[3] <= pads[0][3]]
    everything = diff + poly + layers["locali"] + strips
    box = bounds(everything)
    return FetShape(
        columns=columns,
        diff_y=(bounds(diff)[1], bounds(diff)[3]),
        strip_y=(bounds(strips)[1], bounds(strips)[3]),
        pad_x=(bounds(gate_li)[0], bounds(gate_li)[2]),
        pad_y=(pads[0][1], pads[0][3]),
        top=box[3], bottom=box[1], left=box[0], right=box[2])


def mim_shape(layers):
    plate = [r for r in layers["metal4"] if r[2] - r[0] > 100 and r[3] - r[1] > 100]
    return MimShape(metal3=bounds(layers["metal3"]), capm=bounds(layers["mimcap"]),
                    plate=bounds(layers["mimcapcontact"]) if not plate else bounds(plate),
                    strip=bounds(layers["via3"]))


def probe(fet_list, mim_list, work_dir):
    """Generate one cell of each distinct device and read its shapes.

    fet_list holds (fet, flipped) pairs; a flipped device has its gate
    contacts below the channel."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    fets = {}
    for fet, flipped in fet_list:
        fets.setdefault(fet_key(fet, flipped), (fet, flipped))
    mims = {}
    for mim in mim_list:
        mims.setdefault((mim.w, mim.l), mim)

    lines = []
    names = {}
    for index, (key, (fet, flipped)) in enumerate(fets.items()):
        names[("fet",) + key] = f"fet{index}"
        lines += [f"set cell [magic::gencell_makecell sky130::sky130_fd_pr__{fet.type} "
                  f"{fet_parameters(fet, flipped)}]",
                  "load $cell", f"save fet{index}"]
    for index, (key, mim) in enumerate(mims.items()):
        names[("mim",) + key] = f"mim{index}"
        lines += [f"set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {mim_parameters(mim)}]",
                  "load $cell", f"save mim{index}"]
    lines += ['puts "ODELA_DONE"', "quit -noprompt"]
    script = work_dir / "probe.tcl"
    script.write_text("\n".join(lines) + "\n")
    magic.run(script, work_dir, work_dir / "probe.log")

    shapes = {}
    for key, stem in names.items():
        path = work_dir / f"{stem}.mag"
        if not path.is_file():
            raise LayoutError(f"magic did not write the probe cell {path}")
        layers = read_mag(path)
        shapes[key] = fet_shape(layers) if key[0] == "fet" else mim_shape(layers)
    return shapes
