# ----------------------------------------------------------------------------
# __init__.py
# Layout generator of the FIA comparator
# ----------------------------------------------------------------------------

import shutil
import tempfile
from pathlib import Path

from . import circuit as circuit_module
from . import geometry, magic
from .cell import Layout
from .errors import LayoutError

DEFAULT_SIZING = "design/fia_comparator.toml"

__all__ = ["build", "frame_area", "LayoutError", "DEFAULT_SIZING"]


def frame_area(sizing_path, shapes=None):
    """Area in um2 of the frame that build() would draw, without Magic drawing it.

    Only the device cells not yet in shapes are generated, and shapes keeps
    them for the next call. The frame is the floorplan's outline, which
    encloses the GDS bounding box that signoff measures.
    """
    shapes = {} if shapes is None else shapes
    circuit = circuit_module.load(sizing_path)
    layout = Layout(circuit)
    fets = layout.floorplan_fets()
    new_fets = [(fet, flipped) for fet, flipped in fets
                if ("fet",) + geometry.fet_key(fet, flipped) not in shapes]
    new_mims = [mim for mim in circuit.mims.values() if ("mim", mim.w, mim.l) not in shapes]
    if new_fets or new_mims:
        magic.pdk_root()
        with tempfile.TemporaryDirectory(prefix="odela_probe_") as work:
            shapes.update(geometry.probe(new_fets, new_mims, work))
    layout.shapes = shapes
    layout.build()
    return layout.area_um2()


def build(build_dir, sizing_path=DEFAULT_SIZING):
    """Write the Tcl, then let Magic draw the .mag, .gds and .lef into build_dir."""
    magic.pdk_root()
    circuit = circuit_module.load(sizing_path)
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    name = circuit.name
    outputs = {kind: f"{name}.{kind}" for kind in ("mag", "gds", "lef")}

    layout = Layout(circuit)
    fets = layout.floorplan_fets()
    with tempfile.TemporaryDirectory(prefix="odela_probe_") as work:
        layout.shapes = geometry.probe(fets, circuit.mims.values(), work)
    layout.build()

    # Magic works in a scratch folder inside build_dir, and its files replace
    # the old ones only once all of them are there, so a failed run leaves the
    # last good layout in place.
    log = build_dir / f"{name}.magic.log"
    with tempfile.TemporaryDirectory(prefix=".layout_", dir=build_dir) as work:
        work = Path(work)
        script = work / f"{name}.tcl"
        script.write_text(layout.tcl(name, outputs))
        magic.run(script.name, work, log)
        for file in outputs.values():
            path = work / file
            if not path.is_file() or path.stat().st_size == 0:
                raise LayoutError(f"magic did not write {build_dir / file}, see {log}")
        for stale in build_dir.glob("sky130_fd_pr__*.mag"):
            stale.unlink()
        for path in work.iterdir():
            shutil.move(str(path), build_dir / path.name)

    return {"tcl": build_dir / f"{name}.tcl",
            **{kind: build_dir / file for kind, file in outputs.items()},
            "width_um": layout.width * geometry.UNIT, "height_um": layout.height * geometry.UNIT,
            "area_um2": layout.area_um2()}
