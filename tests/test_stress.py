import numpy as np
import pytest

from rhinocal.stress import beyond_rails, device_stress, excursions, parse_netlist, report, stressed_devices
from rhinocal.waves import WaveError

CELLS = """
.subckt driver VDDA VSSA IN OUT
XM1 mid IN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 ad='int((nf+1)/2) * W/nf * 0.29'
XM2 tail IN VSSA VSSA sky130_fd_pr__nfet_01v8
+ L=0.15 W=0.42 nf=1
XM3 OUT mid VDDA VDDA sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4
XC1 OUT VSSA sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends
.subckt core VDDA VSSA IN OUT
xd VDDA VSSA IN OUT driver
.ends
.subckt bystander A B
XM9 A B A 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""

DECK = "title\nxcore vdda 0 in out core\nxother in vdda bystander\n.end\n"


def devices():
    return stressed_devices(*parse_netlist(CELLS + DECK), ("core",))


def columns(mid_peak=1.0, out_peak=1.0, tail_peak=0.2, length=201):
    """A 1 us record with VDDA at 1.8 V, IN at 0, and one triangular pulse on mid, tail and out."""
    time = np.linspace(0, 1e-6, length)
    triangle = np.clip(1 - np.abs(time - 0.5e-6) / 0.1e-6, 0, None)
    return {"time": time, "vdda": np.full_like(time, 1.8), "in": np.zeros_like(time),
            "xcore.xd.mid": mid_peak * triangle, "xcore.xd.tail": tail_peak * triangle, "out": out_peak * triangle}


def test_devices_inside_the_named_cells_with_their_nodes():
    found = devices()
    assert [(path, model, nodes) for path, model, nodes in found] == [
        ("xcore.xd.xm1", "sky130_fd_pr__pfet_01v8_hvt", {"d": "xcore.xd.mid", "g": "in", "s": "vdda", "b": "vdda"}),
        ("xcore.xd.xm2", "sky130_fd_pr__nfet_01v8", {"d": "xcore.xd.tail", "g": "in", "s": "0", "b": "0"}),
        ("xcore.xd.xm3", "sky130_fd_pr__nfet_g5v0d10v5", {"d": "out", "g": "xcore.xd.mid", "s": "vdda", "b": "vdda"}),
    ]


def test_unknown_model_wrong_ports_and_empty_cells_fail():
    with pytest.raises(WaveError, match="no voltage rating"):
        stressed_devices(*parse_netlist(CELLS.replace("nfet_g5v0d10v5", "nfet_03v3_nvt") + DECK), ("core",))
    with pytest.raises(WaveError, match="ports of core"):
        stressed_devices(*parse_netlist(CELLS + "xcore vdda 0 in core\n"), ("core",))
    with pytest.raises(WaveError, match="no MOS device"):
        stressed_devices(*parse_netlist(CELLS + DECK), ("comparator",))


def test_excursions_known_answer():
    time = np.linspace(0, 1e-6, 101)
    values = np.clip(1 - np.abs(time - 0.5e-6) / 0.1e-6, 0, None) * 2.0
    assert excursions(time, values, 1.0) == [pytest.approx((0.45e-6, 0.1e-6), abs=1e-15)]
    assert excursions(time, values, 2.5) == []
    spans = excursions(time, 3.0 - values, 2.5)
    assert [start for start, _ in spans] == pytest.approx([0.0, 0.575e-6], abs=1e-15)
    assert [duration for _, duration in spans] == pytest.approx([0.425e-6, 0.425e-6], abs=1e-15)


@pytest.mark.parametrize("mid_peak, tail_peak, device, pair, peak", [
    (-0.3, 2.0, "xcore.xd.xm1", "ds", 2.1),
    (-0.2, 2.2, "xcore.xd.xm2", "gd", 2.2),
])
def test_worst_pair_in_either_order(mid_peak, tail_peak, device, pair, peak):
    worst, _ = device_stress(columns(mid_peak=mid_peak, tail_peak=tail_peak), devices())
    assert worst[1.98] == (pytest.approx(peak), device, pair, pytest.approx(0.5e-6))


def test_pairs_beyond_their_rating_with_their_excursions():
    worst, beyond = device_stress(columns(mid_peak=-0.3, out_peak=3.0), devices())
    assert worst[5.0][:3] == (pytest.approx(3.3), "xcore.xd.xm3", "gd")
    assert [(device, pair) for _, device, pair, _, _ in beyond] == [("xcore.xd.xm1", "ds"), ("xcore.xd.xm1", "db")]
    assert beyond[0][4] == [pytest.approx((0.46e-6, 0.08e-6), abs=1e-15)]


def test_thick_device_held_to_its_own_rating():
    data = columns(mid_peak=0.0, out_peak=4.5)
    worst, beyond = device_stress(data, devices())
    assert worst[5.0][:3] == (pytest.approx(4.5), "xcore.xd.xm3", "gd")
    assert beyond == []
    data["out"] *= 5.5 / 4.5
    _, beyond = device_stress(data, devices())
    assert [(device, pair) for _, device, pair, _, _ in beyond] == [("xcore.xd.xm3", "gd")]


@pytest.mark.parametrize("out_peak, order", [(3.0, ["out", "xcore.xd.mid"]), (1.9, ["xcore.xd.mid", "out"])])
def test_nodes_beyond_the_rails_in_either_order(out_peak, order):
    nodes = ["xcore.xd.mid", "out", "in", "vdda", "0"]
    found = beyond_rails(columns(mid_peak=-0.3, out_peak=out_peak), nodes, "vdda")
    assert [node for node, *_ in found] == order
    below = found[order.index("xcore.xd.mid")]
    assert below[1:3] == (pytest.approx(0.3), pytest.approx(0.5e-6))
    assert below[3] == [pytest.approx((0.5e-6 - 0.29e-7 / 0.3, 0.58e-7 / 0.3), abs=1e-15)]


def test_supply_above_the_rating_is_reported(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    data = columns(mid_peak=0.0, out_peak=0.0)
    data["vdda"] = 1.98 + 0.002 * np.sin(2 * np.pi * 4e6 * data["time"])
    report(data, tmp_path, ("core",))
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("vdda from 1.9780 to 1.9820 V, above 1.98 V in 4 excursions, longest 125.000 ns, 500.000 ns in all")
    assert "beyond its rating: 4 pairs, 4 of them with both terminals within 10 mV of the rails at their peak" in lines
    assert not any(line.startswith("beyond the rails") for line in lines)


def test_unsaved_node_and_missing_netlist_fail(tmp_path):
    data = columns()
    del data["out"]
    with pytest.raises(WaveError, match="nodes not saved: out"):
        device_stress(data, devices())
    with pytest.raises(WaveError, match="cannot read"):
        report(columns(), tmp_path, ("core",))


def test_report_prints_both_figures(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    data = columns(mid_peak=-0.3, out_peak=3.0)
    report(data, tmp_path, ("core",))
    lines = capsys.readouterr().out.splitlines()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}
    assert figures == {"device_v_max": pytest.approx(2.1), "device_v_max_thick": pytest.approx(3.3)}
    assert lines[4] == ("beyond its rating: xcore.xd.xm1 d to s, 2.1000 V at 0.5000 us (d -0.300 V, s 1.800 V), "
                        "1 excursions, longest 80.000 ns, 80.000 ns in all")
    assert lines[-1] == "vdda from 1.8000 to 1.8000 V"
