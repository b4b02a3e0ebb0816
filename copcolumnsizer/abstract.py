# ==============================================================================
# abstract.py : LEF abstracts from the built GDS through Magic
# ==============================================================================

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .floorplan import LAYERS

CELLS = ("cim_bitcell", "cim_column", "cim_array16x8")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
MAGIC_LIMIT_S = 600
FINISHED = "ABSTRACT WRITTEN"

# Port directions by name, a bus bit taking its bus's
INPUTS = {"X", "PULSE", "WWL", "DIN", "WE", "PRE_N", "SAMPLE", "SAMPLE_N", "RWL"}
OUTPUTS = {"VOUT", "DOUT"}
BIDIRECTIONAL = {"WBL", "WBLB", "RBL"}
SUPPLIES = {"VDD": "power", "VSS": "ground"}


class AbstractError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Ports and labels
# ------------------------------------------------------------------------------

def ports(netlist, cell):
    """Port names of cell's .SUBCKT line in netlist, in order."""
    path = Path(netlist)
    if not path.is_file():
        raise AbstractError(f"no netlist {path}")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            names = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                names += more[1:].split()
            if not names:
                raise AbstractError(f"{cell} has no ports in {path}")
            return names
    raise AbstractError(f"no .SUBCKT {cell} in {path}")


def direction(port):
    """(Magic port class, use) of a port."""
    if port in SUPPLIES:
        return "inout", SUPPLIES[port]
    base = re.sub(r"_\d+$", "", port)
    for names, kind in ((INPUTS, "input"), (OUTPUTS, "output"), (BIDIRECTIONAL, "inout")):
        if port in names or base in names:
            return kind, "signal"
    raise AbstractError(f"no direction known for the port {port}")


def labels(gds, cell):
    """{text: [metal names]} of the labels in cell's top level, on the metals' label purpose."""
    from .measure import gds as reader

    layout, top = reader.read(gds, cell, AbstractError)
    found = {}
    for metal in METALS:
        index = layout.find_layer(*LAYERS[f"{metal}.label"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append(metal)
    return found


def label_layers(gds, cell, names):
    """{port: metal of its label}; every port has exactly one label."""
    found = labels(gds, cell)
    layers = {}
    for name in names:
        metals = found.get(name, [])
        if len(metals) != 1:
            raise AbstractError(f"port {name} of {cell} has {len(metals)} labels, not one")
        layers[name] = metals[0]
    return layers


# ------------------------------------------------------------------------------
# Magic
# ------------------------------------------------------------------------------

def script(cell, gds, names, output):
    """Magic commands: read the GDS, make a port of every label, set each port's class and use, write LEF."""
    lines = ["crashbackups stop", "drc off", "if {[catch {", f'gds read "{Path(gds).resolve()}"',
             f'if {{[cellname list exists "{cell}"] eq 0}} {{ error {{the cell was not read}} }}', f'load "{cell}"',
             "select top cell", "port makeall"]
    for name in names:
        kind, use = direction(name)
        lines += [f"port {name} class {kind}", f"port {name} use {use}"]
    lines += [f'lef write "{Path(output).resolve()}"', "} problem]} {", '    puts "Error: $problem"', "} else {",
              f'    puts "{FINISHED}"', "}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def run_magic(text, folder):
    """Run a Magic script in folder with the kit's magicrc; a missing tool, an error or a time-out raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "abstract.tcl").write_text(text)
    rc = kit.root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise AbstractError(f"no Magic start-up file {rc}")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "abstract.tcl"], cwd=folder,
                                capture_output=True, text=True, timeout=MAGIC_LIMIT_S)
    except FileNotFoundError:
        raise AbstractError("magic is not installed") from None
    except subprocess.TimeoutExpired:
        raise AbstractError(f"magic ran past {MAGIC_LIMIT_S} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "magic.log").write_text(log)
    if result.returncode != 0 or FINISHED not in log or "Error:" in log:
        raise AbstractError(f"magic failed in {folder}: {' '.join(log.split()[-40:])}")
    return log


# ------------------------------------------------------------------------------
# LEF
# ------------------------------------------------------------------------------

_RECT = re.compile(r"^RECT (-?\d+\.\d+) (-?\d+\.\d+) (-?\d+\.\d+) (-?\d+\.\d+) ;$")


@dataclass
class Pin:
    name: str
    attributes: list = field(default_factory=list)
    shapes: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    head: list
    pins: dict
    obstructions: dict
    header: list
    footer: list


def _rect(line, where):
    match = _RECT.match(line)
    if not match:
        raise AbstractError(f"cannot read {line!r} in {where}")
    return tuple(float(value) for value in match.groups())


def _layer(line, where):
    match = re.match(r"^LAYER (\w+) ;$", line)
    if not match:
        raise AbstractError(f"cannot read {line!r} in {where}")
    return match[1]


def _geometry(lines, index, end, where):
    """{layer: [rects]} of LAYER and RECT lines up to the line end; the index after it."""
    shapes, layer = {}, None
    while index < len(lines) and lines[index] != end:
        line = lines[index]
        if line.startswith("LAYER"):
            layer = _layer(line, where)
            shapes.setdefault(layer, [])
        elif layer is None:
            raise AbstractError(f"a shape before any layer in {where}")
        else:
            shapes[layer].append(_rect(line, where))
        index += 1
    if index == len(lines):
        raise AbstractError(f"no {end} closes {where}")
    return shapes, index + 1


def parse(text):
    """The one macro of a LEF file as Magic writes it."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    starts = [index for index, line in enumerate(lines) if line.startswith("MACRO ")]
    if len(starts) != 1:
        raise AbstractError(f"{len(starts)} macros in the LEF, not one")
    index = starts[0]
    name = lines[index].split()[1]
    header, head, pins, obstructions = lines[:index], [], {}, {}
    index += 1
    while index < len(lines) and not lines[index].startswith(("PIN ", "OBS", "END ")):
        head.append(lines[index])
        index += 1
    while index < len(lines) and lines[index].startswith("PIN "):
        pin = Pin(lines[index].split()[1])
        where = f"PIN {pin.name}"
        index += 1
        while index < len(lines) and lines[index] != "PORT":
            if lines[index].startswith(("END", "PIN")):
                raise AbstractError(f"{where} has no PORT")
            pin.attributes.append(lines[index])
            index += 1
        pin.shapes, index = _geometry(lines, index + 1, "END", where)
        if index >= len(lines) or lines[index] != f"END {pin.name}":
            raise AbstractError(f"{where} is not closed by END {pin.name}")
        if pin.name in pins:
            raise AbstractError(f"two pins {pin.name}")
        pins[pin.name] = pin
        index += 1
    if index < len(lines) and lines[index] == "OBS":
        obstructions, index = _geometry(lines, index + 1, "END", "OBS")
    if index >= len(lines) or lines[index] != f"END {name}":
        raise AbstractError(f"cannot read {lines[index] if index < len(lines) else 'the end'!r} in MACRO {name}")
    return Macro(name, head, pins, obstructions, header, lines[index + 1:])


def restrict(macro, layers):
    """Each pin on the metal of its label, the rest of its net as obstruction, and every layer that holds no pin
    obstructed whole over the extent of its shapes."""
    obstructions = {layer: list(rects) for layer, rects in macro.obstructions.items()}
    pins = {}
    for name, pin in macro.pins.items():
        if name not in layers:
            raise AbstractError(f"pin {name} is no port of {macro.name}")
        kept = {layer: rects for layer, rects in pin.shapes.items() if layer == layers[name]}
        if not kept.get(layers[name]):
            raise AbstractError(f"pin {name} has no shape on {layers[name]}, the metal of its label")
        for layer, rects in pin.shapes.items():
            if layer != layers[name]:
                obstructions.setdefault(layer, []).extend(rects)
        pins[name] = Pin(name, pin.attributes, kept)
    pinned = {layer for pin in pins.values() for layer in pin.shapes}
    for layer, rects in obstructions.items():
        if layer not in pinned and rects:
            obstructions[layer] = [(min(r[0] for r in rects), min(r[1] for r in rects),
                                    max(r[2] for r in rects), max(r[3] for r in rects))]
    return Macro(macro.name, macro.head, pins, obstructions, macro.header, macro.footer)


def _shapes(shapes, order):
    lines = []
    for layer in sorted(shapes, key=lambda layer: order.index(layer) if layer in order else len(order)):
        lines.append(f"      LAYER {layer} ;")
        lines += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in shapes[layer]]
    return lines


def text(macro, names, command):
    """The LEF file of macro, its pins in the order of names."""
    order = ["GatPoly", *METALS]
    lines = [f"# {macro.name}.lef, written by {command} with Magic's lef write", *macro.header[:1],
             *(f"  {line}" for line in macro.header[1:]), f"MACRO {macro.name}", *(f"  {line}" for line in macro.head)]
    for name in names:
        pin = macro.pins[name]
        lines += [f"  PIN {name}", *(f"    {line}" for line in pin.attributes), "    PORT", *_shapes(pin.shapes, order),
                  "    END", f"  END {name}"]
    if macro.obstructions:
        lines += ["  OBS", *_shapes(macro.obstructions, order), "  END"]
    lines += [f"END {macro.name}", *macro.footer]
    return "\n".join(lines) + "\n"


def check(macro, names):
    """Exactly one PIN for each schematic port, and no other."""
    missing = [name for name in names if name not in macro.pins]
    extra = [name for name in macro.pins if name not in names]
    if missing or extra:
        raise AbstractError(f"{macro.name}: ports without a PIN {missing}, pins that are no port {extra}")


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def build(cell, gds, netlist, output, work, command):
    """Write the LEF abstract of cell from its GDS, with one PIN on its label's metal for every schematic port."""
    names = ports(netlist, cell)
    layers = label_layers(gds, cell, names)
    raw = Path(work) / f"{cell}.raw.lef"
    raw.unlink(missing_ok=True)
    run_magic(script(cell, gds, names, raw), work)
    if not raw.is_file():
        raise AbstractError(f"magic wrote no {raw}")
    macro = parse(raw.read_text())
    if macro.name != cell:
        raise AbstractError(f"magic wrote the macro {macro.name}, not {cell}")
    check(macro, names)
    macro = restrict(macro, layers)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text(macro, names, command))
    return macro
