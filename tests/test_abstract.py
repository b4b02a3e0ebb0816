# ==============================================================================
# test_abstract.py : LEF abstracts, their pins and obstructions
# ==============================================================================

import shutil

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from copcolumnsizer import abstract
from copcolumnsizer.abstract import AbstractError
from copcolumnsizer.floorplan import LAYERS

PORTS = ["X_1", "X_0", "DOUT", "VDD", "VSS"]
LABELS = {"X_1": "Metal3", "X_0": "Metal3", "DOUT": "Metal2", "VDD": "Metal1", "VSS": "Metal1"}


@pytest.fixture
def macro():
    return abstract.parse((CASES / "abstract_cell.lef").read_text())


def replaced(old, new):
    text = (CASES / "abstract_cell.lef").read_text()
    assert old in text
    return text.replace(old, new, 1)


# ------------------------------------------------------------------------------
# Ports and directions
# ------------------------------------------------------------------------------

def test_ports_follow_the_continuation_lines():
    assert abstract.ports(CASES / "abstract_cell.spice", "abstract_cell") == PORTS


def test_missing_cell_or_netlist_fails(tmp_path):
    with pytest.raises(AbstractError, match="no .SUBCKT"):
        abstract.ports(CASES / "abstract_cell.spice", "nocell")
    with pytest.raises(AbstractError, match="no netlist"):
        abstract.ports(tmp_path / "absent.spice", "abstract_cell")


@pytest.mark.parametrize("port, kind, use", [("X_15", "input", "signal"), ("PULSE", "input", "signal"),
                                             ("DOUT_7", "output", "signal"), ("VOUT", "output", "signal"),
                                             ("RBL", "inout", "signal"), ("VDD", "inout", "power"),
                                             ("VSS", "inout", "ground")])
def test_direction_of_each_kind_of_port(port, kind, use):
    assert abstract.direction(port) == (kind, use)


def test_unknown_port_has_no_direction():
    with pytest.raises(AbstractError, match="no direction"):
        abstract.direction("BIAS")


# ------------------------------------------------------------------------------
# Reading Magic's LEF
# ------------------------------------------------------------------------------

def test_parse_reads_pins_and_obstructions(macro):
    assert macro.name == "abstract_cell"
    assert list(macro.pins) == PORTS
    assert set(macro.pins["X_1"].shapes) == {"GatPoly", "Metal1", "Metal3"}
    assert macro.pins["VDD"].attributes == ["DIRECTION INOUT ;", "USE POWER ;"]
    assert macro.obstructions["Metal2"] == [(1.0, 0.4, 1.2, 2.5)]
    assert "SIZE 4.000 BY 3.000 ;" in macro.head


@pytest.mark.parametrize("old, new, message", [
    ("RECT 3.000 0.000 3.200 3.000 ;", "RECT 3.000 0.000 3.200 ;", "cannot read"),
    ("END abstract_cell\n", "END abstract_cell\nMACRO second\nEND second\n", "2 macros"),
    ("    PORT\n      LAYER Metal2 ;", "      LAYER Metal2 ;", "has no PORT"),
    ("  END DOUT\n", "  END OTHER\n", "not closed"),
    ("  END\nEND abstract_cell", "END abstract_cell", "cannot read"),
])
def test_garbled_lef_fails(old, new, message):
    with pytest.raises(AbstractError, match=message):
        abstract.parse(replaced(old, new))


def test_shape_before_a_layer_fails():
    with pytest.raises(AbstractError, match="before any layer"):
        abstract.parse(replaced("      LAYER Metal2 ;\n        RECT 3.000", "        RECT 3.000"))


# ------------------------------------------------------------------------------
# Pins on the metal of their labels
# ------------------------------------------------------------------------------

def test_pin_keeps_only_its_label_metal(macro):
    restricted = abstract.restrict(macro, LABELS)
    assert restricted.pins["X_1"].shapes == {"Metal3": [(0.0, 1.0, 4.0, 1.2)]}
    assert all(len(pin.shapes) == 1 for pin in restricted.pins.values())


def test_lower_shapes_of_a_pin_join_the_obstruction(macro):
    restricted = abstract.restrict(macro, LABELS)

    # Metal1 holds pins, so its obstruction stays shape by shape and gains X_1's piece
    assert sorted(restricted.obstructions["Metal1"]) == [(0.4, 1.0, 0.8, 1.2), (1.4, 0.4, 1.8, 2.5)]

    # GatPoly holds no pin, so one rectangle covers all of it, X_1's gate included
    assert restricted.obstructions["GatPoly"] == [(0.5, 0.3, 2.63, 2.6)]


def test_whole_layer_obstruction_in_either_order_of_shapes(macro):
    macro.obstructions["GatPoly"].reverse()
    assert abstract.restrict(macro, LABELS).obstructions["GatPoly"] == [(0.5, 0.3, 2.63, 2.6)]


def test_pin_without_its_label_metal_fails(macro):
    with pytest.raises(AbstractError, match="no shape on Metal4"):
        abstract.restrict(macro, {**LABELS, "DOUT": "Metal4"})


def test_pin_that_is_no_port_fails(macro):
    with pytest.raises(AbstractError, match="no port"):
        abstract.restrict(macro, {name: metal for name, metal in LABELS.items() if name != "DOUT"})


def test_each_port_needs_exactly_one_pin(macro):
    abstract.check(macro, PORTS)
    with pytest.raises(AbstractError, match=r"without a PIN \['WE'\]"):
        abstract.check(macro, [*PORTS, "WE"])
    with pytest.raises(AbstractError, match=r"no port \['DOUT'\]"):
        abstract.check(macro, [name for name in PORTS if name != "DOUT"])


def test_written_lef_reads_back_with_pins_in_port_order(macro):
    restricted = abstract.restrict(macro, LABELS)
    order = ["VSS", "VDD", "DOUT", "X_0", "X_1"]
    written = abstract.text(restricted, order, "make lef")
    assert written.startswith("# abstract_cell.lef, written by make lef")
    again = abstract.parse(written)
    assert list(again.pins) == order
    assert again.obstructions == restricted.obstructions
    assert all(again.pins[name].shapes == restricted.pins[name].shapes for name in order)


# ------------------------------------------------------------------------------
# Labels in the GDS
# ------------------------------------------------------------------------------

def write_labels(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("abstract_cell")
    for index, (text, metal) in enumerate(labels):
        layer = layout.layer(*LAYERS[f"{metal}.label"])
        top.shapes(layer).insert(db.Text(text, db.Trans(100 * index, 100)))
    layout.write(str(path))
    return path


def test_label_layers_read_from_the_gds(tmp_path):
    gds = write_labels(tmp_path / "cell.gds", [(name, metal) for name, metal in LABELS.items()])
    assert abstract.label_layers(gds, "abstract_cell", PORTS) == LABELS


@pytest.mark.parametrize("labels, count", [([("X_0", "Metal3"), ("X_0", "Metal2")], 2), ([("X_1", "Metal3")], 0)])
def test_port_with_two_labels_or_none_fails(tmp_path, labels, count):
    gds = write_labels(tmp_path / "cell.gds", labels)
    with pytest.raises(AbstractError, match=f"X_0 of abstract_cell has {count} labels"):
        abstract.label_layers(gds, "abstract_cell", ["X_0"])


def test_missing_gds_or_cell_fails(tmp_path):
    with pytest.raises(AbstractError, match="no GDS"):
        abstract.labels(tmp_path / "absent.gds", "abstract_cell")
    gds = write_labels(tmp_path / "cell.gds", [("X_0", "Metal3")])
    with pytest.raises(AbstractError, match="no cell nocell"):
        abstract.labels(gds, "nocell")


# ------------------------------------------------------------------------------
# Magic
# ------------------------------------------------------------------------------

def test_magic_script_names_every_port_and_supply_use():
    text = abstract.script("abstract_cell", "cell.gds", PORTS, "out.lef")
    for line in ("port makeall", "port X_1 class input", "port DOUT class output", "port VDD use power",
                 "port VSS use ground", "port X_0 use signal"):
        assert line in text.split("\n")
    assert text.index("port makeall") < text.index("port X_1 class") < text.index("lef write")


def test_magic_error_fails(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    with pytest.raises(AbstractError, match="magic failed"):
        abstract.run_magic(abstract.script("abstract_cell", tmp_path / "absent.gds", PORTS, tmp_path / "out.lef"),
                           tmp_path / "run")


# ------------------------------------------------------------------------------
# Committed abstracts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", abstract.CELLS)
def test_committed_abstract_has_one_pin_a_port_on_one_metal(cell):
    macro = abstract.parse((ROOT / "views" / "lef" / f"{cell}.lef").read_text())
    names = abstract.ports(ROOT / "build" / "netlist" / f"{cell}.spice", cell)
    abstract.check(macro, names)
    assert list(macro.pins) == names
    assert "CLASS BLOCK ;" in macro.head
    for name, pin in macro.pins.items():
        assert len(pin.shapes) == 1 and set(pin.shapes) <= set(abstract.METALS), name
        kind, use = abstract.direction(name)
        assert f"DIRECTION {kind.upper()} ;" in pin.attributes and f"USE {use.upper()} ;" in pin.attributes
