# Matched pair

import pytest

import goalbias
from goalbias.primitives.mirror_order import Unit
from goalbias.primitives.pair import interdigitated


def letters(units):
    return "".join("AB"[unit.branch] for unit in units)


@pytest.mark.parametrize("counts, expected", [((1, 1), "BA"), ((2, 2), "BABA"), ((1, 3), "BBAB"), ((1, 8), "BBBBABBBB"),
                                              ((3, 1), "AABA"), ((3, 5), "BABBABBA")])
def test_interdigitated_spreads_the_fewer_device_evenly(counts, expected):
    units = [Unit(0, 1, index) for index in range(counts[0])]
    units += [Unit(1, 1, counts[0] + index) for index in range(counts[1])]
    assert letters(interdigitated(units, 1, sum(counts))) == expected


def test_interdigitated_rows_run_the_same_way():
    # row-major A B / A B is the snake A B B A
    units = [Unit(0, 1, 0), Unit(0, 1, 1), Unit(1, 1, 2), Unit(1, 1, 3)]
    assert letters(interdigitated(units, 2, 2)) == "BAAB"


def test_pair_ports_and_gates():
    cell = goalbias.pair("nfet_01v8", w=1, l=1, units=[1, 2], common_source=False)
    assert list(cell.ports) == ["G1", "G2", "S1", "S2", "D1", "D2", "B"]
    active = [device for device in cell.devices if device["nets"][1] in ("G1", "G2")]
    assert sorted(device["nets"][1] for device in active) == ["G1", "G2", "G2"]
    for device in active:
        device_index = device["nets"][1][1]
        assert {device["nets"][0], device["nets"][2]} == {f"D{device_index}", f"S{device_index}"}


def test_separate_sources_keep_each_row_to_one_device():
    cell = goalbias.pair("nfet_01v8", w=1, l=1, units=[2, 6], stack=2, common_source=False)
    assert all(len(set(row)) == 1 for row in cell.report["rows"])


def test_crossed_rows_put_both_centroids_at_the_centre():
    cell = goalbias.pair("nfet_01v8", w=1, l=1, units=[2, 2], pattern="common_centroid", rows=2)
    assert cell.report["rows"] == ["BA", "AB"]
    for offset in cell.report["centroid_offset_um"].values():
        assert offset == pytest.approx([0.0, 0.0], abs=0.01)


def test_core_pair_shape_puts_the_single_unit_in_the_middle():
    cell = goalbias.pair("nfet_01v8", w=2, l=8, units=[1, 8], pattern="common_centroid", common_source=False)
    assert cell.report["rows"] == ["B", "B", "B", "B", "A", "B", "B", "B", "B"]
    assert cell.report["aspect"] <= 3


def test_pair_name_encodes_the_request():
    names = {goalbias.pair("nfet_01v8", w=1, l=1, units=units, pattern=pattern, common_source=common).name
             for units in ([1, 1], [1, 2]) for pattern in ("interdigitated", "common_centroid") for common in (True, False)}
    assert len(names) == 8
