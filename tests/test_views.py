import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "views"


def subcircuit_ports():
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / "hawfold.spice").read_text())
    match = re.search(r"^\.subckt\s+hawfold\s+([^\n]*)$", text, re.M | re.I)
    assert match, "cells/hawfold.spice has no .subckt hawfold"
    return [word for word in match.group(1).split() if "=" not in word]


def verilog_ports(text):
    match = re.search(r"module\s+hawfold\s*\((.*?)\);", text, re.S)
    assert match, "no module hawfold"
    body = re.sub(r"//[^\n]*", "", match.group(1))
    ports = []
    for declaration in body.split(","):
        words = declaration.split()
        assert words, f"empty port declaration in {match.group(1)!r}"
        ports.append((words[0], words[-1]))
    return ports


def symbol_pins(text):
    pins = []
    for attributes in re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{([^}]*)\}", text, re.M):
        fields = dict(re.findall(r"(\w+)=(\S+)", attributes))
        pins.append((int(fields["sim_pinnumber"]), fields["name"], fields["dir"]))
    return [(name, direction) for _, name, direction in sorted(pins)]


def differing(expected, found):
    """The first pin, by position, where the two lists differ, or None."""
    for index in range(max(len(expected), len(found))):
        want = expected[index] if index < len(expected) else "(none)"
        have = found[index] if index < len(found) else "(none)"
        if want != have:
            return f"pin {index + 1}: subcircuit has {want}, view has {have}"
    return None


# PIN LISTS

def test_verilog_ports_match_subcircuit():
    ports = verilog_ports((ROOT / "verilog" / "hawfold.v").read_text())
    assert differing(subcircuit_ports(), [name for _, name in ports]) is None, \
        differing(subcircuit_ports(), [name for _, name in ports])


def test_verilog_power_pins_are_inout():
    directions = dict((name, direction) for direction, name in verilog_ports((ROOT / "verilog" / "hawfold.v").read_text()))
    assert directions["vdd"] == "inout" and directions["vss"] == "inout"
    assert directions["out"] == "output"


def test_symbol_pins_match_subcircuit():
    pins = [name for name, _ in symbol_pins((ROOT / "xschem" / "hawfold.sym").read_text())]
    assert differing(subcircuit_ports(), pins) is None, differing(subcircuit_ports(), pins)


def test_differing_names_the_pin():
    ports = subcircuit_ports()
    swapped = ports[:5] + [ports[6], ports[5]] + ports[7:]
    assert differing(ports, swapped) == f"pin 6: subcircuit has {ports[5]}, view has {ports[6]}"
    assert differing(ports, ports[:-1]) == f"pin {len(ports)}: subcircuit has {ports[-1]}, view has (none)"


def test_verilog_parser_sees_a_renamed_port():
    text = (ROOT / "verilog" / "hawfold.v").read_text().replace("wire inn", "wire in_n")
    names = [name for _, name in verilog_ports(text)]
    assert "pin 7: subcircuit has inn, view has in_n" == differing(subcircuit_ports(), names)


# GENERATED FILES

@pytest.mark.parametrize("view, path", [("verilog", "verilog/hawfold.v"), ("symbol", "xschem/hawfold.sym")])
def test_committed_view_is_generator_output(tmp_path, view, path):
    written = tmp_path / Path(path).name
    subprocess.run([sys.executable, "views/write.py", view, str(written)], cwd=ROOT, check=True, timeout=60)
    assert written.read_text() == (ROOT / path).read_text(), f"{path} differs from views/write.py {view}"


# TOOLS READ THE VIEWS

def test_symbol_netlists_in_subcircuit_order(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(CASES / "xschemrc"),
                          "-o", str(tmp_path), "-l", str(tmp_path / "xschem.log"), str(CASES / "top.sch")],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "top.spice"
    assert netlist.is_file(), f"xschem wrote no netlist:\n{run.stdout}{run.stderr}"
    lines = [line.split() for line in netlist.read_text().splitlines() if line.startswith("x1 ")]
    assert len(lines) == 1, netlist.read_text()
    assert lines[0][-1] == "hawfold"
    assert differing(subcircuit_ports(), lines[0][1:-1]) is None, differing(subcircuit_ports(), lines[0][1:-1])
    assert ".subckt hawfold" not in netlist.read_text(), "the symbol wrote its own empty subcircuit"


def test_verilog_module_compiles(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    run = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "hawfold.vvp"), str(ROOT / "verilog" / "hawfold.v")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
