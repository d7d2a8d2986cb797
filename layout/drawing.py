"""Drawing helpers shared by the layout scripts: the kit's layers, Magic's device generators
run in batch, and a cell that places the generated devices and draws wires, vias and taps."""
import os
import pathlib
import subprocess

import klayout.db as db

GRID = 0.005

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met2": (69, 16), "met3": (70, 16)}

MOS_OPTIONS = "guard 0 full_metal 1"

# ROUTING, um
TRACK = 0.3             # met2
TRACK_PITCH = 0.64
TRUNK = 0.4             # met3
STUB = 0.26             # met1
TAP = 0.41


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy, flip=False):
        if flip:
            return Box(self.x0 + dx, -self.y1 + dy, self.x1 + dx, -self.y0 + dy)
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def to_box(dbox):
    return Box(dbox.left, dbox.bottom, dbox.right, dbox.top)


def enclosing(boxes):
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
               max(b.x1 for b in boxes), max(b.y1 for b in boxes))


# DEVICE GENERATION

def generate_devices(cell, devices, folder):
    """Have Magic write each entry of devices, a name mapped to (model, parameters), as NAME.gds."""
    lines = []
    for name, (model, parameters) in devices.items():
        options = MOS_OPTIONS if "fet" in model else ""
        lines += [f"load {cell}_{name}", "box 0 0 0 0",
                  f"set p [dict merge [sky130::{model}_defaults] {{{options} {parameters}}}]",
                  f"sky130::{model}_draw $p", f"gds write {name}.gds"]
    lines.append("quit -noprompt")
    script = pathlib.Path(folder) / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")
    rcfile = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                         cwd=folder, capture_output=True, text=True, timeout=300)
    missing = [name for name in devices if not (pathlib.Path(folder) / f"{name}.gds").is_file()]
    if run.returncode != 0 or missing:
        raise SystemExit(f"magic wrote no {', '.join(missing) or 'device'}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")


class Device:
    """A generated cell, with its diffusion, its source and drain straps and its gate pads on met1."""

    def __init__(self, layout, cell, name, path):
        source = db.Layout()
        source.read(str(path))
        self.cell = layout.create_cell(f"{cell}_{name}")
        self.cell.copy_tree(source.top_cell())
        self.bbox = to_box(self.cell.dbbox())

        def boxes(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return []
            region = db.Region(self.cell.begin_shapes_rec(index))
            return [to_box(polygon.bbox().to_dtype(layout.dbu)) for polygon in region.each_merged()]

        diff = boxes(LAYERS["diff"])
        self.diff = enclosing(diff) if diff else None
        metal = sorted(boxes(LAYERS["met1"]), key=lambda b: (b.x0, b.y0))
        if self.diff:
            self.straps = [b for b in metal if b.y0 >= self.diff.y0 - 0.05 and b.y1 <= self.diff.y1 + 0.05]
            self.gates = [b for b in metal if b not in self.straps]
        else:
            self.straps, self.gates = metal, []


class Placed:
    def __init__(self, device, x, y, flip):
        self.bbox = device.bbox.moved(x, y, flip)
        self.diff = device.diff.moved(x, y, flip) if device.diff else None
        self.straps = [b.moved(x, y, flip) for b in device.straps]
        self.gates = [b.moved(x, y, flip) for b in device.gates]

    @property
    def gate_bar(self):
        return enclosing(self.gates)


# DRAWING

class Drawing:
    """One cell, its devices as subcells named CELL_NAME, and the shapes drawn into it."""

    def __init__(self, cell, devices, folder):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_layer = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}
        self.pin_layer = {name: self.layout.layer(*spec) for name, spec in PINS.items()}
        self.devices = {name: Device(self.layout, cell, name, pathlib.Path(folder) / f"{name}.gds")
                        for name in devices}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layer[layer]).insert(box)

    def box(self, layer, box):
        self.rect(layer, box.x0, box.y0, box.x1, box.y1)

    def label(self, layer, text, x, y):
        self.top.shapes(self.label_layer[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def pin(self, layer, text, x0, y0, x1, y1):
        """A macro pin: its shape on the metal's pin layer, which the LEF takes as the port, and
        its label at the centre."""
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.pin_layer[layer]).insert(box)
        self.label(layer, text, box.center().x, box.center().y)

    def place(self, name, x, y, flip=False):
        device = self.devices[name]
        self.top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(0, flip, snap(x), snap(y))))
        return Placed(device, snap(x), snap(y), flip)

    def place_top(self, name, x, top):
        """Place a device with the top of its diffusion at height top."""
        return self.place(name, x, top - self.devices[name].diff.y1)

    def place_bottom(self, name, x, bottom):
        """Place a device with the bottom of its diffusion at height bottom."""
        return self.place(name, x, bottom - self.devices[name].diff.y0)

    # VIAS
    def square(self, layer, x, y, half):
        x, y = snap(x), snap(y)
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.square("via1", x, y, 0.075)
        self.square("met1", x, y, 0.16)
        self.square("met2", x, y, 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.1)
        self.square("met2", x, y, 0.185)
        self.square("met3", x, y, 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.1)
        self.square("met3", x, y, 0.2)
        self.square("met4", x, y, 0.2)

    def stack(self, x, y, upper="met3"):
        """Vias from met1 up to upper at one point."""
        self.via1(x, y)
        self.via2(x, y)
        if upper == "met4":
            self.via3(x, y)

    # WIRES
    def track(self, x0, x1, y):
        self.rect("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)

    def span(self, y, xs, extra=0.4):
        self.track(min(xs) - extra, max(xs) + extra, y)

    def trunk(self, x, ys):
        """A met3 vertical with a via2 onto each track of its own net."""
        self.rect("met3", x - TRUNK / 2, min(ys) - 0.2, x + TRUNK / 2, max(ys) + 0.2)
        for y in ys:
            self.via2(x, y)

    def strap_to(self, strap, y):
        """Run a source or drain strap on met1 to height y and drop a via1 there."""
        if y > strap.y1:
            self.rect("met1", strap.x0, strap.y0, strap.x1, y + 0.16)
        elif y < strap.y0:
            self.rect("met1", strap.x0, y - 0.16, strap.x1, strap.y1)
        self.via1(strap.cx, y)

    def connect(self, placed, nets, levels):
        for strap, net in zip(placed.straps, nets):
            self.strap_to(strap, levels[net])

    def gate_to(self, placed, y):
        """Join the gate pads of every finger and run one stub to a via1 at height y."""
        bar = placed.gate_bar
        self.box("met1", bar)
        if y > bar.y1:
            self.rect("met1", bar.cx - STUB / 2, bar.y0, bar.cx + STUB / 2, y + 0.16)
        else:
            self.rect("met1", bar.cx - STUB / 2, y - 0.16, bar.cx + STUB / 2, bar.y1)
        self.via1(bar.cx, y)

    def covering(self, layer, row):
        """One implant shape over a whole row, so that no gap between devices is too narrow."""
        self.rect(layer, min(p.bbox.x0 for p in row), min(p.diff.y0 for p in row) - 0.125,
                  max(p.bbox.x1 for p in row), max(p.diff.y1 for p in row) + 0.125)

    def tie_dummy(self, placed, outer, ring_x):
        """Short a dummy's gate, source and drain and run its outer strap to the ring at ring_x."""
        straps, bar = placed.straps, placed.gate_bar
        self.box("met1", bar)
        if bar.y0 > straps[0].y1:
            end0, end1 = straps[0].y0 - 0.55, straps[0].y0 - 0.25
            near0, near1 = straps[0].y1 - 0.3, bar.y1
        else:
            end0, end1 = straps[0].y1 + 0.25, straps[0].y1 + 0.55
            near0, near1 = bar.y0, straps[0].y0 + 0.3
        self.rect("met1", straps[0].x0, end0, straps[-1].x1, end1)
        for strap in straps:
            self.rect("met1", strap.x0, min(strap.y0, end0), strap.x1, max(strap.y1, end1))
        if outer.cx < bar.cx:
            self.rect("met1", outer.x0, near0, bar.x0 + 0.3, near1)
            self.rect("met1", ring_x, outer.cy - 0.25, outer.x1, outer.cy + 0.25)
        else:
            self.rect("met1", bar.x1 - 0.3, near0, outer.x1, near1)
            self.rect("met1", outer.x0, outer.cy - 0.25, ring_x, outer.cy + 0.25)

    # TAPS
    def tap(self, kind, x0, y0, x1, y1, inset=0.0):
        """A substrate (p) or well (n) tap strip, contacted up to met1 except within inset of its ends."""
        box = Box(x0, y0, x1, y1)
        self.box("tap", box)
        self.rect("psdm" if kind == "p" else "nsdm", box.x0 - 0.125, box.y0 - 0.125, box.x1 + 0.125, box.y1 + 0.125)
        self.box("li", box)
        self.box("met1", box)
        horizontal = box.x1 - box.x0 >= box.y1 - box.y0
        length = (box.x1 - box.x0 if horizontal else box.y1 - box.y0) - 2 * inset
        count = max(1, int((length - 0.41) / 0.5) + 1)
        start = inset + (length - (count - 1) * 0.5) / 2
        for index in range(count):
            along = start + index * 0.5
            x, y = (box.x0 + along, box.cy) if horizontal else (box.cx, box.y0 + along)
            self.square("licon", x, y, 0.085)
            self.square("mcon", x, y, 0.085)

    def ring(self, kind, box):
        self.tap(kind, box.x0, box.y0, box.x1, box.y0 + TAP)
        self.tap(kind, box.x0, box.y1 - TAP, box.x1, box.y1)
        self.tap(kind, box.x0, box.y0, box.x0 + TAP, box.y1, inset=TAP + 0.1)
        self.tap(kind, box.x1 - TAP, box.y0, box.x1, box.y1, inset=TAP + 0.1)

