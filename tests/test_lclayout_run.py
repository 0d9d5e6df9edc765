"""lclayout route tests"""
import klayout.db as kdb
import klayout.rdb as krdb
import pytest

from ignis_carry import kit
from ignis_carry.layout import lclayout_run as route

RULES = kit.rule_table(kit.KIT)


@pytest.mark.parametrize("width, count", [(640, 2), (635, 1), (300, 1), (295, 0)])
def test_contact_capacity_at_each_limit(width, count):
    # Two contacts need 2 x 0.07 + 2 x 0.16 + 0.18 = 0.64 um, one needs 0.30 um
    assert route.contact_capacity(width, RULES) == count


def finger(name, kind, drain, gate, source):
    return {"name": name, "netlist_name": "M" + name.replace(".", "_"), "kind": kind,
            "row": 0 if kind == "NMOS" else 1, "drain": drain, "gate": gate, "source": source}


FINGERS = [
    finger("N1", "NMOS", "X", "A", "VSS"),
    finger("N2", "NMOS", "X", "B", "VSS"),
    finger("P1", "PMOS", "X", "A", "VDD"),
    finger("P2", "PMOS", "Y", "B", "Z"),
]


def test_place_breaks_the_diffusion_where_no_net_is_shared():
    columns = [{"nmos": "N1", "pmos": "P1"}, {"nmos": "N2", "pmos": "P2"}]
    placed = {item["name"]: item for item in route.place(columns, FINGERS)}
    print({name: (item["x"], item["nets"]) for name, item in placed.items()})
    assert placed["N1"]["x"] == 0 and placed["N2"]["x"] == 2
    assert placed["P2"]["x"] == 2


def test_place_turns_fingers_to_share_a_net():
    fingers = FINGERS[:2] + [finger("P1", "PMOS", "X", "A", "VDD"), finger("P2", "PMOS", "X", "B", "VDD")]
    columns = [{"nmos": "N1", "pmos": "P1"}, {"nmos": "N2", "pmos": "P2"}]
    placed = {item["name"]: item for item in route.place(columns, fingers)}
    assert placed["N2"]["x"] == 1
    assert placed["N1"]["nets"][2] == placed["N2"]["nets"][0]
    assert placed["P1"]["nets"][2] == placed["P2"]["nets"][0]


@pytest.mark.parametrize("columns", [
    [{"nmos": "N1", "pmos": "P1"}, {"nmos": "N2"}],
    [{"nmos": "N1", "pmos": "P1"}, {"nmos": "N1", "pmos": "P2"}, {"nmos": "N2"}],
    [{"nmos": "P1", "pmos": "N1"}, {"nmos": "N2", "pmos": "P2"}],
    [{"nmos": "N9", "pmos": "P1"}, {"nmos": "N2", "pmos": "P2"}],
])
def test_bad_placement_fails(columns):
    with pytest.raises(route.RouteError):
        route.place(columns, FINGERS)


def test_series_nets():
    placed = [{"x": 0, "y": 0, "nets": ["VSS", "A", "N3"]}, {"x": 1, "y": 0, "nets": ["N3", "B", "X"]}]
    assert route.series_nets(placed, {"X", "VSS"}) == {"N3"}
    # A gate on the node, a port, or a break between the two sides each need a contact
    gated = placed + [{"x": 2, "y": 0, "nets": ["X", "N3", "VSS"]}]
    assert route.series_nets(gated, {"X", "VSS"}) == set()
    assert route.series_nets(placed, {"X", "VSS", "N3"}) == set()
    broken = [placed[0], dict(placed[1], x=2)]
    assert route.series_nets(broken, {"X", "VSS"}) == set()
    # Two outer sides of one net are not a series node either
    outer = [{"x": 0, "y": 0, "nets": ["Y", "A", "N4"]}, {"x": 1, "y": 0, "nets": ["N4", "B", "Y"]}]
    assert route.series_nets(outer, set()) == {"N4"}


def _two_gate_gds(path, contacts):
    layers = kit.layer_numbers(kit.KIT)
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    cell.shapes(layout.layer(*layers["Activ"])).insert(kdb.Box(105, 400, 1425, 1040))
    for centre in (510, 1020):
        cell.shapes(layout.layer(*layers["GatPoly"])).insert(kdb.Box(centre - 65, 220, centre + 65, 1220))
    for x, y in contacts:
        cell.shapes(layout.layer(*layers["Cont"])).insert(kdb.Box(x - 80, y - 80, x + 80, y + 80))
    layout.write(str(path))


PAIR = [{"name": "MN1", "x": 0, "y": 0, "nets": ["A", "G1", "B"]},
        {"name": "MN2", "x": 1, "y": 0, "nets": ["B", "G2", "C"]}]


def test_count_contacts_on_drawn_regions(tmp_path):
    gds = tmp_path / "pair.gds"
    _two_gate_gds(gds, [(255, 550), (255, 890), (765, 720)])
    regions = route.count_contacts(gds, "pair", PAIR, 510, ports=["A", "C"])
    by_net = {region["net"]: region for region in regions}
    print(by_net)
    assert (by_net["A"]["placed"], by_net["A"]["required"], by_net["A"]["shortfall"]) == (2, 2, 0)
    assert by_net["B"]["series_node"] and by_net["B"]["required"] == 0
    assert (by_net["C"]["placed"], by_net["C"]["shortfall"]) == (0, 2)
    assert by_net["B"]["next_to"] == ["MN1", "MN2"]


def test_count_contacts_port_between_gates_needs_contacts(tmp_path):
    gds = tmp_path / "pair.gds"
    _two_gate_gds(gds, [(765, 720)])
    regions = route.count_contacts(gds, "pair", PAIR, 510, ports=["A", "B", "C"])
    middle = [region for region in regions if region["net"] == "B"][0]
    assert (middle["placed"], middle["required"], middle["shortfall"]) == (1, 2, 1)


def test_count_contacts_fails_without_input(tmp_path):
    with pytest.raises(kit.KitError):
        route.count_contacts(tmp_path / "none.gds", "pair")
    gds = tmp_path / "pair.gds"
    _two_gate_gds(gds, [])
    with pytest.raises(route.RouteError):
        route.count_contacts(gds, "other")
    with pytest.raises(route.RouteError):
        route.count_contacts(gds, "pair", PAIR)


def _report(path, counts):
    database = krdb.ReportDatabase("drc")
    cell = database.create_cell("pair")
    for name, count in counts.items():
        category = database.create_category(name)
        for index in range(count):
            item = database.create_item(cell.rdb_id(), category.rdb_id())
            item.add_value(kdb.DBox(index, 0, index + 0.1, 0.1))
    database.save(str(path))


def test_read_violations(tmp_path):
    _report(tmp_path / "main.lyrdb", {"M1.b": 3, "Gat.b": 0})
    _report(tmp_path / "extra.lyrdb", {"M1.b": 1, "LU.b": 2})
    assert route.read_violations(tmp_path) == {"LU.b": 2, "M1.b": 4}


def test_read_violations_fails_without_a_report(tmp_path):
    with pytest.raises(route.RouteError):
        route.read_violations(tmp_path)
    (tmp_path / "broken.lyrdb").write_text("<report-database><categories>")
    with pytest.raises(route.RouteError):
        route.read_violations(tmp_path)


def test_failure_message_from_the_log(tmp_path):
    log = tmp_path / "cell.log"
    log.write_text("2026-01-01 00:00:00 pathfinder  WARNING: Failed to route: reached maximum iterations (200)\n"
                   "2026-01-01 00:00:01 standalone    ERROR: failed to create layout: Failed to create layout\n")
    assert route._failure(log, "") == ("Failed to route: reached maximum iterations (200); "
                                       "failed to create layout: Failed to create layout")
    assert route._failure(tmp_path / "none.log", "Traceback\nKeyError: 'x'\n") == "KeyError: 'x'"


def test_polygon_addition_after_the_fix():
    merged = kdb.Region(kdb.Box(0, 0, 100, 100)) + kdb.Region(kdb.Box(200, 0, 300, 100))
    shape = next(iter(merged.each()))
    route.allow_polygon_addition()
    route.allow_polygon_addition()
    region = kdb.Region()
    region += shape
    region += kdb.Region(kdb.Box(400, 0, 500, 100))
    assert region.count() == 2
