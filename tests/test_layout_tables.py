import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "layout"))
pytest.importorskip("klayout.db")
import los_rect  # noqa: E402

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh", "cap_cmim": "cmim"}


def microns(text):
    return float(re.fullmatch(r"([0-9.]+)u", text).group(1))


def schematic():
    devices = {}
    for line in (ROOT / "cells" / "los_rect.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        model = next(w for w in words if w in MODELS)
        at = words.index(model)
        params = dict(w.split("=") for w in words[at + 1:])
        devices[words[0]] = (MODELS[model], words[1:at], params)
    return devices


def test_every_device_in_one_table():
    assert set(schematic()) == set(los_rect.MOS) | set(los_rect.RES) | set(los_rect.CAP)


@pytest.mark.parametrize("name", sorted(los_rect.MOS))
def test_mos_sizes_and_nets(name):
    kind, nets, params = schematic()[name]
    drawn_kind, terminals, w, l, ng, _ = los_rect.MOS[name]
    assert (drawn_kind, terminals.split()) == (kind, nets)
    assert (w, l, ng) == (microns(params["w"]), microns(params["l"]), int(params["ng"]))


@pytest.mark.parametrize("name", sorted(los_rect.RES))
def test_resistor_segments_within_the_match_tolerance(name):
    kind, nets, params = schematic()[name]
    model, ends, w, segment, count = los_rect.RES[name]
    assert (model, ends.split(), w) == (kind, nets[:2], microns(params["w"]))
    length = microns(params["l"])
    assert 0.99 * length < segment * count <= length


@pytest.mark.parametrize("name", sorted(los_rect.CAP))
def test_cap_sides_and_plates(name):
    kind, nets, params = schematic()[name]
    top, bottom, side = los_rect.CAP[name]
    assert kind == "cmim" and nets == [top, bottom]
    assert side == microns(params["w"]) == microns(params["l"])
