import argparse
import os
import pathlib
import re
import subprocess
import tempfile

SUBCIRCUIT = "cells/hawfold.spice"
CELL = "hawfold"

# PIN TABLE
# Direction and use of each port of the subcircuit; every view takes its pins from here, in the
# subcircuit's order.
PINS = {
    "vdd": ("inout", "power"),
    "vss": ("inout", "ground"),
    "en": ("input", "signal"),
    "lp": ("input", "signal"),
    "ibias": ("input", "signal"),
    "inp": ("input", "signal"),
    "inn": ("input", "signal"),
    "out": ("output", "signal"),
}
NOTE = f"written by views/write.py from {SUBCIRCUIT}"


def subcircuit_ports(path=SUBCIRCUIT, cell=CELL):
    """The ports of .subckt CELL, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise SystemExit(f"{path} has no .subckt {cell}")


def pins():
    ports = subcircuit_ports()
    missing = [port for port in ports if port not in PINS]
    extra = [pin for pin in PINS if pin not in ports]
    if missing or extra:
        raise SystemExit(f"pin table and {SUBCIRCUIT} differ: missing {missing}, extra {extra}")
    return [(port, *PINS[port]) for port in ports]


# VERILOG

def verilog():
    lines = [f"// Black-box view of the hawfold buffer for integration, {NOTE}.",
             "(* blackbox *)", f"module {CELL} ("]
    declarations = []
    for name, direction, use in pins():
        comment = f"  // {use}" if use != "signal" else ""
        declarations.append((f"    {direction:<6} wire {name}", comment))
    for index, (declaration, comment) in enumerate(declarations):
        comma = "," if index < len(declarations) - 1 else ""
        lines.append(f"{declaration}{comma}{comment}")
    lines += [");", "endmodule", ""]
    return "\n".join(lines)


# XSCHEM SYMBOL
# Inputs on the left, the output on the right, supplies on top and bottom. sim_pinnumber fixes
# the order of @pinlist to the subcircuit's, and spice_primitive keeps xschem from writing an
# empty .subckt over the real one, which the integrator includes from cells/.

def symbol():
    entries = pins()
    inputs = [entry for entry in entries if entry[1] == "input"]
    outputs = [entry for entry in entries if entry[1] == "output"]
    bottom = 10 * (len(inputs) + 1)
    top = -bottom
    lines = [f"v {{xschem version=3.4.7 file_version=1.2\n* {NOTE}\n}}",
             "G {}",
             "K {type=subcircuit\nspice_primitive=true\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}",
             f"P 4 5 -60 {top} 60 {top} 60 {bottom} -60 {bottom} -60 {top} {{}}"]
    place = {}
    for index, (name, _, _) in enumerate(inputs):
        place[name] = (-80, top + 20 * (index + 1), -60, "left")
    for index, (name, _, _) in enumerate(outputs):
        place[name] = (80, 0, 60, "right")
    place["vdd"] = (0, top - 20, None, "top")
    place["vss"] = (0, bottom + 20, None, "bottom")
    for number, (name, direction, _) in enumerate(entries, start=1):
        x, y, edge, side = place[name]
        xschem_dir = {"input": "in", "output": "out", "inout": "inout"}[direction]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={xschem_dir} sim_pinnumber={number}}}")
        if side in ("left", "right"):
            lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
            text_x, flip = (edge + 5, 0) if side == "left" else (edge - 5, 1)
            lines.append(f"T {{{name}}} {text_x} {y - 6} 0 {flip} 0.2 0.2 {{}}")
        else:
            end = top if side == "top" else bottom
            lines.append(f"L 4 {x} {y} {x} {end} {{}}")
            text_y = end + 4 if side == "top" else end - 16
            lines.append(f"T {{{name}}} {x + 4} {text_y} 0 0 0.2 0.2 {{}}")
    lines.append("T {@symname} -5 -6 0 0 0.25 0.25 {}")
    lines.append(f"T {{@name}} 64 {top - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


# LEF
# Magic reads the macro's GDS, where each pin is a labelled shape on a metal's pin layer at the
# edge, and writes those shapes as the pins and the rest of each metal as obstruction.

def lef(gds, output):
    output = pathlib.Path(output).resolve()
    output.parent.mkdir(parents=True, exist_ok=True)
    script = [f"gds read {pathlib.Path(gds).resolve()}", f"load {CELL}", "select top cell", "port makeall"]
    for name, direction, use in pins():
        script += [f"port {name} class {direction}", f"port {name} use {use}"]
    script += [f"lef write {output} -hide -pinonly", "quit -noprompt"]
    rcfile = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with tempfile.TemporaryDirectory(prefix="hawfold_lef_") as folder:
        tcl = pathlib.Path(folder) / "lef.tcl"
        tcl.write_text("\n".join(script) + "\n")
        if output.exists():
            output.unlink()
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)],
                             cwd=folder, capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or not output.is_file():
        raise SystemExit(f"magic wrote no LEF:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    written = output.read_text()
    empty = [name for name, _, _ in pins()
             if not re.search(rf"PIN {name}\n(?:(?!END {name}\n).)*RECT", written, re.S)]
    if empty:
        raise SystemExit(f"{output}: no pin shape for {', '.join(empty)}; draw them on the pin layers")


def main():
    parser = argparse.ArgumentParser(description="Write the hawfold views from the subcircuit and the GDS.")
    parser.add_argument("view", choices=["verilog", "symbol", "lef"])
    parser.add_argument("output")
    parser.add_argument("--gds", default="build/gds/hawfold.gds")
    arguments = parser.parse_args()
    if arguments.view == "lef":
        lef(arguments.gds, arguments.output)
        return
    text = verilog() if arguments.view == "verilog" else symbol()
    path = pathlib.Path(arguments.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


if __name__ == "__main__":
    main()
