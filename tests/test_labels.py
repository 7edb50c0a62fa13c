# ============================================================================
# test_labels.py  Storage-node label of the built cells
# ============================================================================

import klayout.db as db
import pytest
import yaml

from wudrel import thmn
from wudrel.rules import ROOT, Rules

GDS = ROOT / "build" / "gds"
MACROS = sorted(path.stem for path in (ROOT / "layout").glob("*.rb") if path.stem != "template")
HYSTERESIS = [name for name in MACROS if name in thmn.CELLS and thmn.CELLS[name].hysteresis]
OTHERS = [name for name in MACROS if name not in HYSTERESIS]


@pytest.fixture(scope="module")
def rules():
    return Rules()


def built(cell):
    path = GDS / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing, run make layout first"
    layout = db.Layout()
    layout.read(str(path))
    return layout


def labels(layout, rules):
    index = layout.find_layer(*rules.layer("Metal1.text"))
    assert index is not None, "no Metal1.text layer"
    texts = db.Texts(layout.top_cell().begin_shapes_rec(index))
    return [(text.string, text.position()) for text in texts.each()]


def cdl_nets(cell):
    """Ports of the .SUBCKT and the nets on the transistor terminals."""
    ports, nets = None, set()
    for line in (ROOT / "cdl" / f"{cell}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            ports = words[2:]
        elif words and words[0][0].upper() == "M":
            nets.update(words[1:5])
    assert ports is not None, f"cdl/{cell}.cdl has no .SUBCKT"
    return ports, nets


def connectivity(layout, rules):
    """Nets of Metal1, contacts, GatPoly and diffusion outside the gates."""
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        index = layout.find_layer(*rules.layer(name))
        assert index is not None, f"no {name} layer"
        layers[name] = l2n.make_layer(index, name)
    diffusion = layers["Activ"] - layers["GatPoly"]
    l2n.register(diffusion, "diffusion")
    layers["diffusion"] = diffusion
    for name in ("diffusion", "GatPoly", "Cont", "Metal1"):
        l2n.connect(layers[name])
    l2n.connect(diffusion, layers["Cont"])
    l2n.connect(layers["GatPoly"], layers["Cont"])
    l2n.connect(layers["Cont"], layers["Metal1"])
    l2n.extract_netlist()
    return l2n, layers


# ----------------------------------------------------------------------------
# Hysteresis cells
# ----------------------------------------------------------------------------

def test_hysteresis_cells_are_drawn():
    assert HYSTERESIS, "no layout macro of a hysteresis cell"
    assert OTHERS, "no layout macro of a cell without hysteresis"


@pytest.mark.parametrize("cell", HYSTERESIS)
def test_storage_node_is_labelled_on_its_metal(cell, rules):
    node = rules.storage_node()
    ports, nets = cdl_nets(cell)
    assert node in nets, f"cdl/{cell}.cdl has no net {node}"
    assert node not in ports

    layout = built(cell)
    found = [point for name, point in labels(layout, rules) if name == node]
    assert len(found) == 1, f"{len(found)} labels {node} in {cell}"
    point = found[0]

    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*rules.layer("Metal1"))))
    assert any(polygon.inside(point) for polygon in metal.merged().each()), f"label {node} lies outside Metal1"
    pins = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*rules.layer("Metal1.pin"))))
    assert not any(polygon.inside(point) for polygon in pins.merged().each()), f"label {node} lies on a pin"

    # the labelled metal reaches the storage diffusion and no port
    l2n, layers = connectivity(layout, rules)
    net = l2n.probe_net(layers["Metal1"], point)
    assert net is not None
    storage = yaml.safe_load((GDS / f"{cell}.storage.yaml").read_text())["nodes"]
    boxes = [entry["box"] for entry in storage if entry["node"] == node]
    assert boxes, f"build/gds/{cell}.storage.yaml has no box of {node}"
    for box in boxes:
        diffusion = l2n.probe_net(layers["diffusion"], db.DBox(*box).center().to_itype(layout.dbu))
        assert diffusion is not None and diffusion.cluster_id == net.cluster_id, f"{node} diffusion at {box}"
    for name, at in labels(layout, rules):
        if name != node:
            assert l2n.probe_net(layers["Metal1"], at).cluster_id != net.cluster_id, f"{node} joins port {name}"


# ----------------------------------------------------------------------------
# Other cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", OTHERS)
def test_other_cells_have_no_storage_label(cell, rules):
    node = rules.storage_node()
    layout = built(cell)
    assert labels(layout, rules), f"{cell} has no labels at all"
    assert node not in [name for name, _ in labels(layout, rules)]
