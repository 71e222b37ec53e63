import json
import random
import re
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from cureg.rules import ROOT, Rules
from cureg.study import spacing

CASES = ROOT / "tests" / "cases"
CELL = "cureg_tff_1"
SHOLD_VIA1 = [0.675, 5.155, 0.865, 5.345]
DSHOLD_VIA2 = [4.110, 5.155, 4.300, 5.345]
FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+]?[0-9.]+([eE][-+]?[0-9]+)?\s*$")


def case(name):
    return json.loads((CASES / f"spacing_{name}.json").read_text())


def draw(source, path, offset=None):
    """A case layout to GDS. With an offset, the shapes sit in a child cell placed there."""
    layers = Rules().layers
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(source["cell"])
    holder = top if offset is None else layout.create_cell("leaf")

    def nm(value):
        return round(value * 1000)

    for name, boxes in source["rectangles"].items():
        index = layout.layer(*layers[name])
        for x0, y0, x1, y1 in boxes:
            holder.shapes(index).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    for label in source["labels"]:
        x, y = label["at"]
        text = db.Text(label["name"], db.Trans(db.Vector(nm(x), nm(y))))
        holder.shapes(layout.layer(*layers[label["layer"]])).insert(text)
    if offset is not None:
        top.insert(db.CellInstArray(holder.cell_index(), db.Trans(db.Vector(nm(offset[0]), nm(offset[1])))))
    layout.write(str(path))
    return path


def specification_min():
    with open(ROOT / "signoff" / "cureg.limits.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == "hardening_spacing"]
    assert len(rows) == 1
    return rows[0]["min"]


@pytest.fixture(scope="module")
def rules():
    return Rules()


@pytest.fixture(scope="module")
def pairs_gds(tmp_path_factory):
    return draw(case("pairs"), tmp_path_factory.mktemp("pairs") / "pairs.gds")


# EACH SIDE OF THE MINIMUM

def test_pair_just_below_the_minimum(pairs_gds, rules):
    [(node_a, node_b, distance, where)] = spacing.measure(pairs_gds, CELL, [("MHold", "dMHold")], rules)
    assert distance == pytest.approx(2.995, abs=1e-9)
    assert spacing.shown(distance) == "2.995"
    assert distance < specification_min()
    (xa, ya), (xb, yb) = where
    assert (xa, xb) == pytest.approx((1.000, 3.995)) and ya == pytest.approx(yb)


def test_pair_just_above_the_minimum(pairs_gds, rules):
    [(_, _, distance, where)] = spacing.measure(pairs_gds, CELL, [("SHold", "dSHold")], rules)
    assert spacing.shown(distance) == "3.005"
    assert distance > specification_min()
    (xa, _), (xb, _) = where
    assert (xa, xb) == pytest.approx((1.000, 4.005))


@pytest.mark.parametrize("pairs", [[("MHold", "dMHold"), ("SHold", "dSHold")],
                                   [("SHold", "dSHold"), ("MHold", "dMHold")],
                                   [("dSHold", "SHold"), ("dMHold", "MHold")]])
def test_least_pair_in_either_order(pairs_gds, rules, pairs):
    rows = spacing.measure(pairs_gds, CELL, pairs, rules)
    assert [row[:2] for row in rows] == pairs
    node_a, node_b, distance, _ = spacing.least(rows)
    assert {node_a, node_b} == {"MHold", "dMHold"}
    assert spacing.shown(distance) == "2.995"


def test_pair_order_swaps_the_points(pairs_gds, rules):
    forward, backward = spacing.measure(pairs_gds, CELL, [("MHold", "dMHold"), ("dMHold", "MHold")], rules)
    assert forward[2] == backward[2]
    assert forward[3] == (backward[3][1], backward[3][0])


def test_cell_drawn_as_an_instance(tmp_path, rules):
    gds = draw(case("pairs"), tmp_path / "nested.gds", offset=(10.0, 20.0))
    [(_, _, distance, ((xa, ya), (xb, _)))] = spacing.measure(gds, CELL, [("MHold", "dMHold")], rules)
    assert spacing.shown(distance) == "2.995"
    assert (xa, xb) == pytest.approx((11.000, 13.995)) and 20.0 <= ya <= 20.5


# CONNECTIVITY

def test_nodes_through_metal2_and_metal3(pairs_gds, rules):
    rows = spacing.measure(pairs_gds, CELL, [("SHold", "SSetup"), ("dSHold", "SFdbk")], rules)
    assert [spacing.shown(row[2]) for row in rows] == ["3.535", "3.605"]


@pytest.mark.parametrize("layer, box, node", [("Via1", SHOLD_VIA1, "SHold"), ("Via2", DSHOLD_VIA2, "dSHold")])
def test_node_cut_off_at_a_via(tmp_path, rules, layer, box, node):
    source = case("pairs")
    source["rectangles"][layer].remove(box)
    gds = draw(source, tmp_path / "cut.gds")
    with pytest.raises(spacing.SpacingError, match=f"net of {node} has no diffusion"):
        spacing.measure(gds, CELL, [("SHold", "dSHold")], rules)


def test_channel_under_a_gate_does_not_count(tmp_path, rules):
    """MFdbk sits 0.4 um above MSetup's gate channel and 0.5 um from its source, a 0.3 by 0.4 diagonal."""
    gds = draw(case("channel"), tmp_path / "channel.gds")
    [(_, _, distance, where)] = spacing.measure(gds, "channel", [("MSetup", "MFdbk")], rules)
    assert spacing.shown(distance) == "0.500"
    assert where == (pytest.approx((0.400, 0.500)), pytest.approx((0.700, 0.900)))


# DISTANCE AGAINST KLAYOUT'S OWN CHECK

def separation(first, second):
    """Least edge-pair distance of a Euclidean separation check, in database units."""
    pairs = first.separation_check(second, 100000, False, db.Metrics.Euclidian, None, None, None, False)
    return min(pair.distance() for pair in pairs.each())


def test_distance_agrees_with_the_separation_check(pairs_gds, tmp_path, rules):
    channel_gds = draw(case("channel"), tmp_path / "channel.gds")
    measured = []
    cases = [(pairs_gds, CELL, ("MHold", "dMHold")), (pairs_gds, CELL, ("SHold", "dSHold")),
             (pairs_gds, CELL, ("MSetup", "MFdbk")), (channel_gds, "channel", ("MSetup", "MFdbk"))]
    for gds, cell, pair in cases:
        nets = spacing.Nets(*spacing.load(gds, cell), rules)
        first, second = (nets.diffusion_of(node, nets.net(node)) for node in pair)
        own = spacing.distance(first, second)[0]
        assert own == pytest.approx(separation(first, second), abs=1)
        measured.append(own)
    assert measured == pytest.approx([2995, 3005, 4125, 500])


def test_distance_of_random_shapes_agrees_with_the_separation_check():
    generator = random.Random(7)

    def shape(x, y):
        """Two overlapping boxes, merged into an L, T or cross."""
        width, height = generator.randint(100, 900), generator.randint(100, 900)
        region = db.Region(db.Box(x, y, x + width, y + height))
        left, bottom = x + generator.randint(0, width - 50), y + generator.randint(0, height - 50)
        right, top = left + generator.randint(50, 600), bottom + generator.randint(50, 600)
        region.insert(db.Box(left, bottom, right, top))
        return region.merged()

    compared = 0
    for _ in range(60):
        first = shape(0, 0)
        second = shape(generator.randint(-2000, 2000), generator.randint(-2000, 2000))
        if not (first & second.sized(1)).is_empty():
            continue
        assert spacing.distance(first, second)[0] == pytest.approx(separation(first, second), abs=1)
        compared += 1
    assert compared > 30


# BAD INPUT

@pytest.mark.parametrize("label, pairs, says", [
    (None, [("MHold", "QHold")], "QHold is not a label"),
    ({"layer": "Metal1.text", "name": "MHold", "at": [4.195, 0.250]}, [("MHold", "dMHold")],
     "MHold is labelled on 2 nets that are not connected"),
    ({"layer": "Metal1.text", "name": "MHold", "at": [2.500, 2.500]}, [("MHold", "dMHold")],
     "label MHold on Metal1.text at \\(2.500, 2.500\\) has no Metal1 under it"),
    ({"layer": "Metal2.text", "name": "MHold", "at": [0.770, 0.250]}, [("MHold", "dMHold")],
     "has no Metal2 under it"),
    ({"layer": "Metal1.text", "name": "Copy", "at": [0.770, 0.250]}, [("MHold", "Copy")],
     "MHold and Copy are one net"),
])
def test_bad_labels(tmp_path, rules, label, pairs, says):
    source = case("pairs")
    if label:
        source["labels"].append(label)
    gds = draw(source, tmp_path / "labels.gds")
    with pytest.raises(spacing.SpacingError, match=says):
        spacing.measure(gds, CELL, pairs, rules)


def test_net_without_diffusion(tmp_path, rules):
    source = case("pairs")
    source["rectangles"]["Metal1"].append([2.000, 2.000, 2.500, 2.500])
    source["labels"].append({"layer": "Metal1.text", "name": "Wire", "at": [2.250, 2.250]})
    gds = draw(source, tmp_path / "wire.gds")
    with pytest.raises(spacing.SpacingError, match="net of Wire has no diffusion"):
        spacing.measure(gds, CELL, [("MHold", "Wire")], rules)


def test_missing_gds(tmp_path, rules):
    with pytest.raises(spacing.SpacingError, match="no such GDS file"):
        spacing.measure(tmp_path / "absent.gds", CELL, [("MHold", "dMHold")], rules)


def test_garbled_gds(tmp_path, rules):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(3).randbytes(4096))
    with pytest.raises(spacing.SpacingError, match="not a readable GDS"):
        spacing.measure(gds, CELL, [("MHold", "dMHold")], rules)


def test_gds_without_the_cell(pairs_gds, rules):
    with pytest.raises(spacing.SpacingError, match="no cell cureg_celem_1"):
        spacing.measure(pairs_gds, "cureg_celem_1", [("MHold", "dMHold")], rules)


def test_no_pairs(pairs_gds, rules):
    with pytest.raises(spacing.SpacingError, match="no pairs"):
        spacing.measure(pairs_gds, CELL, [], rules)
    with pytest.raises(spacing.SpacingError, match="no pairs measured"):
        spacing.least([])


# PAIRS FROM THE RULE TABLE

def test_pairs_of_the_tff():
    pairs = spacing.pairs_for(CELL)
    assert ("MHold", "dMHold") in pairs and ("SSetup", "SFdbk") in pairs and len(pairs) == 8


@pytest.mark.parametrize("table, says", [
    (None, "cureg_inv_1 has no pairs"),
    ({"cell": [{"name": "cureg_inv_1", "pairs": []}]}, "cureg_inv_1 has no pairs"),
    ({"cell": [{"name": "cureg_inv_1", "pairs": [["A"]]}]}, "is not two node names"),
    ({"cell": [{"name": "cureg_inv_1", "pairs": [["A", "A"]]}]}, "names one node twice"),
    ({"cell": [{"name": "cureg_inv_1", "pairs": [["A", "Y"]]}] * 2}, "lists cureg_inv_1 2 times"),
])
def test_cell_without_usable_pairs(table, says):
    with pytest.raises(spacing.SpacingError, match=says):
        spacing.pairs_for("cureg_inv_1", table)


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "cureg.study.spacing", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_the_table_and_one_figure(pairs_gds):
    result = run(CELL, "--gds", str(pairs_gds))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line for line in lines if FIGURE.match(line)] == ["least_um = 2.995"] == lines[-1:]
    assert not any("=" in line for line in lines[:-1])
    rows = [line.split() for line in lines if line.split()[0] in {"MHold", "dMHold", "MSetup", "SHold",
                                                                   "dSHold", "SSetup"}]
    assert len(rows) == 8
    assert [row[:3] for row in rows if row[-1] == "least"] == [["MHold", "dMHold", "2.995"]]


def test_command_on_a_missing_gds(tmp_path):
    result = run(CELL, "--gds", str(tmp_path / "absent.gds"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("spacing: ") and "no such GDS file" in result.stderr


@pytest.mark.parametrize("argv, says", [([], "spacing: "), (["cureg_inv_1"], "cureg_inv_1 has no pairs")])
def test_main_on_bad_arguments(capsys, argv, says):
    assert spacing.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and says in captured.err


def test_shown_cuts_down_to_whole_nanometres():
    shown = [spacing.shown(value) for value in (2.995, 3.005, 2.9996, 3.0)]
    assert shown == ["2.995", "3.005", "2.999", "3.000"]


# TIE TO THE EXTRACTED NETLIST

NODES = ["MHold", "dMHold", "MSetup", "MFdbk", "SHold", "dSHold", "SSetup", "SFdbk"]


def netlist(tmp_path, nodes, devices, cell=CELL):
    lines = [f".subckt {cell} VDD VSS"]
    names = [node.lower() for node in nodes] or ["vss"]
    for k in range(devices):
        drain, source = names[2 * k % len(names)], names[(2 * k + 1) % len(names)]
        lines.append(f"X{k} {drain} g{k} {source} VSS sg13_lv_nmos w=0.5u l=0.13u")
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


def test_netlist_with_every_node_and_one_device_a_gate(pairs_gds, tmp_path, rules):
    count = spacing.gates(pairs_gds, CELL, rules)
    assert count > 0
    path = netlist(tmp_path, NODES, count)
    assert spacing.tie_to_netlist(path, CELL, NODES, pairs_gds, rules) == count


@pytest.mark.parametrize("change, says", [
    ({"nodes": NODES[1:]}, "no net MHold"),
    ({"devices": -1}, "MOS devices, but the GDS has"),
    ({"devices": +1}, "MOS devices, but the GDS has"),
    ({"cell": "cureg_celem_1"}, "no .subckt cureg_tff_1"),
], ids=["node missing", "device short", "device over", "other cell"])
def test_netlist_that_is_not_this_layout(pairs_gds, tmp_path, rules, change, says):
    count = spacing.gates(pairs_gds, CELL, rules) + change.get("devices", 0)
    path = netlist(tmp_path, change.get("nodes", NODES), count, change.get("cell", CELL))
    with pytest.raises(spacing.SpacingError, match=says):
        spacing.tie_to_netlist(path, CELL, NODES, pairs_gds, rules)


def test_missing_netlist(pairs_gds, tmp_path, rules):
    with pytest.raises(spacing.SpacingError, match="no such netlist"):
        spacing.tie_to_netlist(tmp_path / "none.spice", CELL, NODES, pairs_gds, rules)


def test_command_ties_the_figure_to_the_netlist(pairs_gds, tmp_path, rules):
    good = netlist(tmp_path, NODES, spacing.gates(pairs_gds, CELL, rules))
    result = run(CELL, "--gds", str(pairs_gds), "--netlist", str(good))
    assert result.returncode == 0 and "every node present" in result.stdout
    bad = netlist(tmp_path, NODES[1:], spacing.gates(pairs_gds, CELL, rules))
    result = run(CELL, "--gds", str(pairs_gds), "--netlist", str(bad))
    assert result.returncode == 1 and "no net MHold" in result.stderr and not result.stdout
