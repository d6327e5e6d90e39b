import re
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "layout"))
import gen_carrier_amp as amp  # noqa: E402
from carrier_amp import Layout  # noqa: E402


def test_committed_netlists_are_the_generator_output():
    assert (ROOT / "cells/carrier_amp.spice").read_text() == amp.carrier_amp()
    assert (ROOT / "cells/amp_stage.spice").read_text() == amp.amp_stage()


@pytest.mark.parametrize("name", ["carrier_amp.spice", "amp_stage.spice"])
def test_netlists_hold_no_ideal_element(name):
    for line in (ROOT / "cells" / name).read_text().splitlines():
        assert not line or line[0] in "*X." or line.startswith(".subckt") or line.startswith(".ends"), line


def test_stages_are_expanded_with_the_instance_nets():
    devices = {device.name: device for device in amp.flat() if isinstance(device, amp.Mos)}
    first, second = devices["X1.M1"], devices["X2.M2"]
    assert (first.drain, first.gate, first.source, first.w) == ("O1N", "INP", "T1", 10)
    assert (second.drain, second.gate, second.source, second.w) == ("OUTP", "G2N", "T2", 4)
    assert devices["X2.M5"].gate == "CLAMP" and devices["X2.M5"].source == "OUTP"


def unit(net, index):
    upper = amp.Mos(f"{net}_{index}A", net, "IAMP", f"U{net}_{index}", "VSS", amp.NMOS, 0.5, 20)
    return upper, amp.Mos(f"{net}_{index}B", f"U{net}_{index}", "IAMP", "VSS", "VSS", amp.NMOS, 0.5, 20)


@pytest.mark.parametrize("counts", [{"A": 4, "B": 4, "C": 5, "D": 11, "K": 1}, {"D": 11, "C": 5, "A": 4, "B": 4, "K": 1},
                                    {"A": 2, "B": 6}])
def test_unit_arrangement_is_common_centroid(counts):
    units = [unit(net, index) for net, count in counts.items() for index in range(count)]
    placed, columns = Layout.arrange(units)
    assert sorted(id(item) for item in placed.values()) == sorted(id(item) for item in units)
    assert all(row in (0, 1) and 0 <= column < columns for row, column in placed)
    cells = defaultdict(list)
    for cell, item in placed.items():
        cells[item[0].drain].append(cell)
    centre = ((columns - 1) / 2, 0.5)
    for net, count in counts.items():
        column = sum(cell[1] for cell in cells[net]) / count
        row = sum(cell[0] for cell in cells[net]) / count
        if count % 2 == 0:
            assert (column, row) == pytest.approx(centre)
        elif count > 1:
            assert abs(column - centre[0]) <= 0.5 / count + 1e-9 and abs(row - centre[1]) <= 0.5 / count + 1e-9


def test_a_unit_on_a_net_of_its_own_is_still_placed():
    units = [unit("A", index) for index in range(4)] + [unit("B", index) for index in range(3)] + [unit("X", 0)]
    placed, _ = Layout.arrange(units)
    assert sum(item[0].drain == "X" for item in placed.values()) == 1
    assert len(placed) == 8


def test_bleed_sides_are_mirror_images():
    counts = {"B1PA": 3, "B1NA": 3, "B1PB": 11, "B1NB": 11, "B2PA": 1, "B2NA": 1, "PM": 8, "VB2": 2, "VGR": 1}
    units = [unit(net, index) for net, count in counts.items() for index in range(count)]
    placed, columns = Layout.arrange(units)
    cells = defaultdict(set)
    for cell, item in placed.items():
        cells[item[0].drain].add(cell)
    for side_p in ("B1PA", "B1PB"):
        side_n = side_p[:2] + "N" + side_p[3:]
        assert {(row, columns - 1 - column) for row, column in cells[side_p]} == cells[side_n]
    assert {column for _, column in cells["B2PA"] | cells["B2NA"]} == {(columns - 1) // 2}
    # an odd side keeps one unit a column off the axis, which the axis pair B2PA and B2NA holds
    for net in ("B1PB", "B1NB", "PM"):
        assert sum(column for _, column in cells[net]) / counts[net] == pytest.approx((columns - 1) / 2, abs=1.0 / counts[net] + 1e-9)
    assert sum(column for _, column in cells["PM"]) / counts["PM"] == pytest.approx((columns - 1) / 2)


def test_stripes_widen_only_beside_short_gates():
    assert Layout.stripe(None, 0.5) == pytest.approx(0.29)
    assert Layout.stripe(0.5, 1) == pytest.approx(0.29)
    assert Layout.stripe(0.25, 0.5) == pytest.approx(0.47)
    assert Layout.stripe(0.5, 0.25) == pytest.approx(0.47)
    assert Layout.stripe(None, 0.25) == pytest.approx(0.47)


def test_replicas_copy_the_devices_they_stand_for():
    devices = {device.name: device for device in amp.flat() if isinstance(device, amp.Mos)}
    shape = lambda device: (device.model, device.w, device.l)
    assert shape(devices["KR"]) == shape(devices["X1.M5"]) == shape(devices["X2.M6"])
    assert shape(devices["LR"]) == shape(devices["X1.M3"])
    assert shape(devices["RR"]) == shape(devices["RP1"]) == shape(devices["RN3"])
    cascodes = [devices[name] for name in ("C1P", "C1N", "C2P", "C2N", "D1P", "D1N", "D2P", "D2N")]
    assert {shape(device) for device in cascodes} == {shape(cascodes[0])}
    assert devices["D0"].l == cascodes[0].l


def test_stage2_dump_follower_runs_at_the_pair_density():
    devices = {device.name: device for device in amp.flat() if isinstance(device, amp.Mos)}
    plan = amp.STAGES[2]
    pair_density = plan["tail_high"] * amp.TAIL_UNIT / 2 / devices["X2.M1"].w
    dump_density = (plan["tail_high"] - plan["tail_low"]) * amp.TAIL_UNIT / devices["F2D"].w
    assert dump_density == pytest.approx(pair_density, rel=1e-3)
    assert (devices["F2D"].gate, devices["F2D"].source) == ("VB2", "T2D")
    assert devices["F2D"].l == devices["X2.M1"].l


def test_headroom_bench_reads_only_devices_that_exist():
    spice_name = lambda name: name.lower().replace(".m", ".xm") if "." in name else "xm" + name.lower()
    names = {spice_name(device.name) for device in amp.flat() if isinstance(device, amp.Mos)}
    assert {"xmc1p", "xmt2b_10a", "x2.xm1"} <= names
    read = set(re.findall(r"xamp\.(x\w+(?:\.x\w+)?)", (ROOT / "benches/headroom.sp").read_text()))
    assert "xmk0a" in read and "x1.xm2" in read
    assert read <= names
