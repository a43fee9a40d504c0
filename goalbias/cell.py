# Cell: layout, ports, intended devices and views

import contextlib
import json
import os
import sys
from collections import Counter

import gdstk

from . import draw
from .tech import LAYERS, METALS, snap

LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


class Cell:
    def __init__(self, name):
        self.name = name
        self.layout = gdstk.Cell(name)
        self.ports = {}
        self.port_use = {}
        self.devices = []
        self.report = {}
        self.request = {}

    # drawing
    def rect(self, layer, box):
        return draw.rect(self.layout, layer, box)

    def add_port(self, name, metal, box, use="SIGNAL"):
        draw.pin(self.layout, metal, name, box)
        self.ports.setdefault(name, []).append((metal, draw.Box(snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1))))
        self.port_use[name] = use

    def add_device(self, name, model, nets, gate=None, branch=None, **params):
        """A device of the netlist; gate is its drawn gate box, branch its mirror branch, neither printed."""
        self.devices.append({"name": name, "model": model, "nets": list(nets), "params": params,
                             "gate": gate, "branch": branch})

    def bbox(self):
        box = self.layout.bounding_box()
        if box is None:
            raise ValueError(f"{self.name}: nothing drawn")
        (x0, y0), (x1, y1) = box
        return draw.Box(x0, y0, x1, y1)

    def normalize(self):
        """Move the drawing so its bounding box starts at the origin."""
        box = self.bbox()
        dx, dy = -box.x0, -box.y0
        for polygon in self.layout.polygons:
            polygon.translate(dx, dy)
        for label in self.layout.labels:
            x, y = label.origin
            label.origin = (x + dx, y + dy)
        for reference in self.layout.references:
            x, y = reference.origin
            reference.origin = (snap(x + dx), snap(y + dy))
        for name, shapes in self.ports.items():
            self.ports[name] = [(metal, draw.Box(b.x0 + dx, b.y0 + dy, b.x1 + dx, b.y1 + dy)) for metal, b in shapes]
        for device in self.devices:
            box = device["gate"]
            if box is not None:
                device["gate"] = draw.Box(snap(box.x0 + dx), snap(box.y0 + dy), snap(box.x1 + dx), snap(box.y1 + dy))
        return dx, dy

    @property
    def area_um2(self):
        box = self.bbox()
        return round(snap(box.width) * snap(box.height), 6)

    # views
    def gds(self, path=None):
        path = path or f"{self.name}.gds"
        _parent(path)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.layout, *self.layout.dependencies(True))
        library.write_gds(path)
        return path

    def spice_text(self):
        lines = [f"* {self.name}, written by goalbias from the request", f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            params = " ".join(f"{key}={_number(value) if isinstance(value, float) else value}"
                              for key, value in device["params"].items())
            lines.append(f"X{device['name']} {' '.join(device['nets'])} {device['model']} {params}".rstrip())
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def spice(self, path=None):
        path = path or f"{self.name}.spice"
        _parent(path)
        with open(path, "w") as handle:
            handle.write(self.spice_text())
        return path

    def lef_text(self):
        box = self.bbox()
        out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
               f"MACRO {self.name}", "  CLASS BLOCK ;", f"  FOREIGN {self.name} 0 0 ;",
               f"  ORIGIN {_number(-box.x0)} {_number(-box.y0)} ;",
               f"  SIZE {_number(box.width)} BY {_number(box.height)} ;"]
        for name, shapes in self.ports.items():
            out += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {self.port_use[name]} ;", "    PORT"]
            for metal, pin_box in shapes:
                out.append(f"      LAYER {LEF_LAYERS[metal]} ;")
                out.append(f"        RECT {_number(pin_box.x0)} {_number(pin_box.y0)} {_number(pin_box.x1)} {_number(pin_box.y1)} ;")
            out += ["    END", f"  END {name}"]
        out.append("  OBS")
        for metal, lef_layer in LEF_LAYERS.items():
            polygons = self._obstruction(metal)
            if not polygons:
                continue
            out.append(f"    LAYER {lef_layer} ;")
            for points in polygons:
                out.append(_lef_shape(points))
        out += ["  END", f"END {self.name}", "", "END LIBRARY"]
        return "\n".join(out) + "\n"

    def _obstruction(self, metal):
        number, datatype = LAYERS[METALS[metal][0]]
        shapes = self.layout.get_polygons(layer=number, datatype=datatype)
        if not shapes:
            return []
        pins = [gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for m, shape_list in self.ports.items()
                for port_metal, b in shape_list if port_metal == metal]
        merged = gdstk.boolean(shapes, [], "or")
        rest = gdstk.boolean(merged, pins, "not") if pins else merged
        return [[(snap(x), snap(y)) for x, y in polygon.points] for polygon in rest]

    def lef(self, path=None):
        path = path or f"{self.name}.lef"
        _parent(path)
        with open(path, "w") as handle:
            handle.write(self.lef_text())
        return path

    def rename(self, name):
        self.name = name
        self.layout.name = name

    def summary(self):
        box = self.bbox()
        return {
            "cell": self.name,
            "request": self.request,
            "area_um2": self.area_um2,
            "width_um": snap(box.width),
            "height_um": snap(box.height),
            "ports": list(self.ports),
            "aspect": round(max(box.width, box.height) / min(box.width, box.height), 3),
            "devices": len(self.devices),
            "gates": {device["name"]: [device["gate"].x0, device["gate"].y0, device["gate"].x1, device["gate"].y1]
                      for device in self.devices if device["gate"] is not None},
            "report": self.report,
        }

    def write(self, base):
        """Write base.gds, base.spice, base.lef and the summary base.json, all or none.

        Each view goes to a temporary name first and is read back there. The set is moved into
        place once every view reads back as meant, so a folder that cannot be written, or a write
        cut short, leaves no partial set and raises OSError.
        """
        stem = base[:-4] if base.endswith(".gds") else base
        final = [stem + suffix for suffix in (".gds", ".spice", ".lef", ".json")]
        temporary = [f"{path}.{os.getpid()}.part" for path in final]
        moved = []
        try:
            self.gds(temporary[0])
            _check_gds(temporary[0], self.layout)
            texts = [self.spice_text(), self.lef_text(), json.dumps(self.summary(), indent=1) + "\n"]
            for path, text in zip(temporary[1:], texts):
                _write_text(path, text)
            for source, target in zip(temporary, final):
                os.replace(source, target)
                moved.append(target)
        except OSError:
            for path in moved:
                os.remove(path)
            raise
        finally:
            for path in temporary:
                if os.path.exists(path):
                    os.remove(path)
        return final


def _lef_shape(points):
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"      RECT {_number(xs[0])} {_number(ys[0])} {_number(xs[1])} {_number(ys[1])} ;"
    flat = " ".join(f"{_number(x)} {_number(y)}" for x, y in points)
    return f"      POLYGON {flat} ;"


def _shape_counts(cell):
    polygons = Counter((polygon.layer, polygon.datatype) for polygon in cell.polygons)
    labels = Counter((label.text, label.layer, label.texttype) for label in cell.labels)
    return polygons, labels


@contextlib.contextmanager
def _quiet_stderr():
    """Hold back what gdstk's C reader prints on fd 2; the caller reports the failure itself."""
    sys.stderr.flush()
    saved = os.dup(2)
    try:
        with open(os.devnull, "w") as null:
            os.dup2(null.fileno(), 2)
        yield
    finally:
        os.dup2(saved, 2)
        os.close(saved)


def _check_gds(path, layout):
    """Read a written GDS back and hold its cells to the drawn ones.

    gdstk's writer does not report a failed write (a file-size limit leaves a short file and no
    error), so the file itself is the only evidence.
    """
    try:
        with _quiet_stderr():
            cells = gdstk.read_gds(path).cells
    except (OSError, RuntimeError, ValueError) as error:
        raise OSError(f"{path}: cannot read the GDS back ({error})") from None
    drawn = {cell.name: cell for cell in (layout, *layout.dependencies(True))}
    if sorted(cell.name for cell in cells) != sorted(drawn):
        raise OSError(f"{path}: holds cells {[cell.name for cell in cells]}, not {' '.join(sorted(drawn))}")
    for cell in cells:
        if _shape_counts(cell) != _shape_counts(drawn[cell.name]) or len(cell.references) != len(drawn[cell.name].references):
            raise OSError(f"{path}: the polygons, labels or cell uses of {cell.name} read back differ from those drawn")


def _write_text(path, text):
    _parent(path)
    with open(path, "w") as handle:
        handle.write(text)
    with open(path) as handle:
        if handle.read() != text:
            raise OSError(f"{path}: the text read back differs from the text written")


def _parent(path):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
