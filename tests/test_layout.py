import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "layout"))
klayout = pytest.importorskip("klayout.db")
import los_rect  # noqa: E402


def test_every_device_drawn_on_the_schematic_nets():
    devices = los_rect.read_schematic()
    tables = {**los_rect.MOS, **los_rect.RES, **los_rect.CAP}
    assert set(devices) == set(tables)
    for name, (_, nets, _) in devices.items():
        expected = tables[name].split()
        assert nets[:len(expected)] == expected, name


@pytest.mark.parametrize("name", sorted(los_rect.RES))
def test_segments_sum_within_the_match_tolerance(name):
    model, _, length = los_rect.SIZE[name]
    drawn = los_rect.segment_length(name) * los_rect.SEGMENTS[name]
    assert drawn <= length
    assert drawn > 0.99 * length


def test_split_devices_divide_into_whole_fingers():
    for name, count in los_rect.UNITS.items():
        assert los_rect.SIZE[name][3] % count == 0, name


def test_every_unit_placed_as_often_as_split():
    placed = {}

    def walk(item):
        if isinstance(item, tuple) and item and item[0] == "mos":
            for row in item[1]:
                for unit in row:
                    if isinstance(unit, str):
                        placed[unit] = placed.get(unit, 0) + 1
        elif isinstance(item, (list, tuple)):
            for sub in item:
                walk(sub)

    walk(los_rect.BANDS)
    wells = {item[1] for band in los_rect.BANDS for column in band if column[0] == "rows"
             for row in column[1:] for item in row if item[0] == "well"}
    assert set(placed) | wells == set(los_rect.MOS)
    assert all(placed[n] == los_rect.UNITS.get(n, 1) for n in placed)


def test_every_resistor_segment_placed_once():
    placed = []

    def walk(item):
        if isinstance(item, tuple) and len(item) == 2 and isinstance(item[0], str) and isinstance(item[1], int):
            placed.append(item)
        elif isinstance(item, (list, tuple)):
            for sub in item:
                walk(sub)

    walk(los_rect.BANDS)
    assert sorted(placed) == sorted((n, k) for n in los_rect.RES for k in range(los_rect.SEGMENTS[n]))
