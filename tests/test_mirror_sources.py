# Mirror source lists, folded stacks and the unit order

import pytest

import goalbias
from goalbias import grid
from goalbias.primitives import mirror as mirror_module, mirror_order as order
from goalbias.primitives.mirror_order import Arrangement
from goalbias.primitives.mirror_rows import gap_between


def drawing(cell):
    """Polygons and labels of a cell as sorted plain values."""
    polygons = sorted((polygon.layer, polygon.datatype, tuple((round(x, 4), round(y, 4)) for x, y in polygon.points))
                      for polygon in cell.layout.polygons)
    labels = sorted((label.text, label.layer, label.texttype, round(label.origin[0], 4), round(label.origin[1], 4))
                    for label in cell.layout.labels)
    return polygons, labels


def port_shapes(cell):
    return {name: [(metal, round(box.x0, 4), round(box.y0, 4), round(box.x1, 4), round(box.y1, 4))
                   for metal, box in shapes] for name, shapes in cell.ports.items()}


# sources as a tuple

@pytest.mark.parametrize("sources", [["S", "S2", "S"], ["S1", "S2", "S3"]], ids=["shared", "own"])
def test_source_tuple_draws_the_cell_of_the_list(sources):
    request = dict(ratio=[1, 1, 2], w=2, l=1, stack=2)
    listed = goalbias.mirror("nfet_01v8", sources=list(sources), **request)
    tupled = goalbias.mirror("nfet_01v8", sources=tuple(sources), **request)
    print(f"sources {tuple(sources)}: {tupled.name}, {len(tupled.layout.polygons)} polygons")
    assert tupled.name == listed.name
    assert drawing(tupled) == drawing(listed)
    assert tupled.spice_text() == listed.spice_text()
    assert list(tupled.ports) == list(listed.ports)
    assert port_shapes(tupled) == port_shapes(listed) and tupled.port_use == listed.port_use
    assert tupled.summary() == listed.summary()
    assert tupled.request["sources"] == list(sources)


# inner nodes of a folded stack

def chains(cell, drain):
    """Every series chain of active devices from the drain net, as device names and the nets along it."""
    active = [device for device in cell.devices if device["branch"] is not None]
    on_net = {}
    for device in active:
        first, _, last, _ = device["nets"]
        for net in (first, last):
            on_net.setdefault(net, []).append(device)
    found = []
    for start in on_net.get(drain, []):
        names, nets = [start["name"]], [drain]
        net = start["nets"][2] if start["nets"][0] == drain else start["nets"][0]
        while net not in cell.ports:
            nets.append(net)
            following = [device for device in on_net[net] if device["name"] not in names]
            if len(following) != 1:
                names.append(f"fork of {len(following)}")
                break
            names.append(following[0]["name"])
            first, _, last, _ = following[0]["nets"]
            net = last if first == net else first
        nets.append(net)
        found.append((names, nets))
    return found


@pytest.mark.parametrize("ratio, rows", [([1, 1], 4), ([1, 1], 8), ([1, 2], 6)],
                         ids=["two-rows-each", "four-rows-each", "two-units-of-one-branch"])
def test_folded_units_keep_their_inner_nodes_apart(ratio, rows):
    cell = goalbias.mirror("nfet_01v8", ratio=ratio, w=2, l=2, stack=4, rows=rows)
    print(f"{cell.name}: rows {cell.report['rows']}, {cell.report['gates_per_slot']} gates a slot")
    seen = {}
    walked = set()
    for branch, units in enumerate(ratio):
        drain = "G" if branch == 0 else f"D{branch + 1}"
        found = chains(cell, drain)
        assert len(found) == units, f"{drain}: {len(found)} chains, {units} units"
        for names, nets in found:
            print(f"{drain}: {' '.join(names)} over {' '.join(nets)}")
            inner = nets[1:-1]
            assert len(names) == 4 and nets[-1] == "S", (names, nets)
            assert len(inner) == 3 and len(set(inner)) == 3, inner
            for net in inner:
                assert net not in seen, f"{net} is in the chains of {seen.get(net)} and {names[0]}"
                seen[net] = names[0]
            walked.update(names)

    # every active gate lies in exactly one chain
    active = {device["name"] for device in cell.devices if device["branch"] is not None}
    assert walked == active


# the unit order with the fewest met1 tracks

def test_the_order_that_joins_most_columns_in_li_is_chosen(monkeypatch):
    outlines, planned = [], []
    choose_outline, plan_tracks = mirror_module.choose_outline, mirror_module.route.plan_tracks

    def recorded_outline(units, w, l, dummies, diode, sources, rows, **options):
        plan = choose_outline(units, w, l, dummies, diode, sources, rows, **options)
        outlines.append((plan, sources, w, diode))
        return plan

    def recorded_tracks(*args, **options):
        planned.append(plan_tracks(*args, **options))
        return planned[-1]

    monkeypatch.setattr(mirror_module, "choose_outline", recorded_outline)
    monkeypatch.setattr(mirror_module.route, "plan_tracks", recorded_tracks)
    cell = grid.CELLS["mirror_p_separate"]()
    (plan, nets, w, diode), = outlines
    joins, tracks, spines, _ = planned[-1]
    print(f"mirror_p_separate: rows {' '.join(cell.report['rows'])}, {plan.joins} li joins in the order, "
          f"{len(joins)} drawn, {len(tracks)} met1 tracks, spines {', '.join(spines)}")

    # the two rows of B share both columns, so they are joined in li
    assert cell.report["rows"] == ["A", "B", "B", "C", "B", "A"]
    assert plan.columns == [["S1", "G"], ["S2", "D2"], ["S2", "D2"], ["D3", "S3"], ["S2", "D2"], ["G", "S1"]]
    assert plan.joins == 2
    assert sorted(joins) == [("rows", 1, 2, 0), ("rows", 1, 2, 1)]
    assert len(tracks) == 10

    # B A B C A B puts the centroids as close, and has no row next to its like, so two more tracks
    by_branch = {}
    for unit in plan.order:
        by_branch.setdefault(unit.branch, []).append(unit)
    other = [by_branch[branch].pop() for branch in (1, 0, 1, 2, 0, 1)]
    rival = order.evaluate(Arrangement(plan.gates, plan.slots, plan.rows, other), nets, diode,
                           plan.geometry.slot_pitch, w + gap_between(0, 0))
    rows = [mirror_module.route.Row(index, 0, 0.0, columns) for index, columns in enumerate(rival.columns)]
    rival_joins, rival_tracks, _, _ = plan_tracks(rows, [], [(0, plan.rows - 1)])
    print(f"B A B C A B: {rival.joins} li joins, {len(rival_tracks)} met1 tracks, cost {rival.cost:.5f} "
          f"against {plan.cost:.5f}")
    assert rival.violations == 0 and rival.joins == 0 and rival_joins == []
    assert len(rival_tracks) == 12
    assert rival.cost - plan.cost == pytest.approx((plan.joins - rival.joins) * order.JOIN_WEIGHT)
