import math
import os

import pytest

import stressgen
from rfmeas import MeasureError
from rfmeas import stress
from stress import bench

BANK = ("--freq", 900, "--bank", "bank", "other")


def figures_of(result):
    assert result.code == 0, result.err
    return result.figures


def test_known_answer(tmp_path, rfmeas):
    figures = figures_of(rfmeas("stress", "--dir", stressgen.write(tmp_path), *BANK))
    assert set(figures) == set(stressgen.ANSWER)
    for name, value in stressgen.ANSWER.items():
        assert figures[name] == pytest.approx(value, abs=2e-4), name


def test_names_the_device_and_pair(tmp_path, rfmeas):
    result = rfmeas("stress", "--dir", stressgen.write(tmp_path), *BANK)
    assert "v_max_v from XA (drain bank, gate gate, source vss), drain to source" in result.out
    assert "largest |VGD| 1.9000 V at XB (drain other, gate off, source vss)" in result.out
    assert "bank node bank lowest -0.3000 V" in result.out
    assert "bank node other lowest 0.1000 V" in result.out


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_either_order(tmp_path, rfmeas, order):
    devices = [stressgen.DEVICES[index] for index in order]
    result = rfmeas("stress", "--dir", stressgen.write(tmp_path, devices=devices), *BANK)
    assert figures_of(result)["v_max_v"] == pytest.approx(2.1, abs=2e-4)
    assert "v_max_v from XA " in result.out
    assert "largest |VGD| 1.9000 V at XB " in result.out


def test_swapped_terminals_read_otherwise(tmp_path, rfmeas):
    # drain and source exchanged: |VDS| stays, |VGS| and |VGD| trade places
    devices = [["XA", "vss", "gate", "bank"], stressgen.DEVICES[1]]
    figures = figures_of(rfmeas("stress", "--dir", stressgen.write(tmp_path, devices=devices), *BANK))
    assert figures["vds_max_v"] == pytest.approx(2.1, abs=2e-4)
    assert figures["vgs_max_v"] == pytest.approx(1.8, abs=2e-4)
    assert figures["vgd_max_v"] == pytest.approx(1.9, abs=2e-4)


def test_peaks_between_solver_points(tmp_path, rfmeas):
    # points 1/32 of a period apart with every crest and trough midway between two of them, which
    # the samples miss by 5.8 mV
    step = 1 / (stressgen.FREQUENCY * 32)
    start = math.pi / 2 - 3.5 * 2 * math.pi / 32
    folder = stressgen.write(tmp_path, step=step, stop=12 * 32 * step, even=True, start=start)
    figures = figures_of(rfmeas("stress", "--dir", folder, *BANK))
    assert figures["v_max_v"] == pytest.approx(2.1, abs=1e-4)
    assert figures["bank_min_v"] == pytest.approx(-0.3, abs=1e-4)


def test_unsettled_run_fails(tmp_path, rfmeas):
    result = rfmeas("stress", "--dir", stressgen.write(tmp_path, growth=3e-9), *BANK)
    assert result.code != 0
    assert "not settled" in result.err
    assert not result.figures


@pytest.mark.parametrize("change, words", [
    (dict(stop=6e-9), "two windows"),
    (dict(step=60e-12), "solver steps"),
    (dict(drop=("xdut.xmacro.other",)), "no vector xdut.xmacro.other"),
    (dict(devices=[]), "lists no device"),
    (dict(nets={key: value for key, value in stressgen.NETS.items() if key != "off"}),
     "net off of XB has no vector"),
])
def test_bad_input_fails(tmp_path, rfmeas, change, words):
    result = rfmeas("stress", "--dir", stressgen.write(tmp_path, **change), *BANK)
    assert result.code != 0
    assert words in result.err
    assert not result.figures


def test_absent_bank_node_fails(tmp_path, rfmeas):
    result = rfmeas("stress", "--dir", stressgen.write(tmp_path), "--freq", 900, "--bank", "bk")
    assert result.code != 0
    assert "net bk has no vector" in result.err


def test_truncated_raw_fails(tmp_path, rfmeas):
    folder = stressgen.write(tmp_path)
    path = os.path.join(folder, "stress.raw")
    with open(path, "rb") as handle:
        blob = handle.read()
    with open(path, "wb") as handle:
        handle.write(blob[:len(blob) * 2 // 3])
    result = rfmeas("stress", "--dir", folder, *BANK)
    assert result.code != 0
    assert "truncated" in result.err


def test_garbled_device_list_fails(tmp_path, rfmeas):
    folder = stressgen.write(tmp_path)
    with open(os.path.join(folder, "stress_devices.json"), "w") as handle:
        handle.write('{"devices": [["XA", "bank", "gate"')
    result = rfmeas("stress", "--dir", folder, *BANK)
    assert result.code != 0
    assert "garbled" in result.err


NETLIST = """* extracted
.subckt insband_macro lg d vdd vss
X0 m bk vss sky130_fd_pr__res_high_po_5p73 l=0.52
X1 vss xg bk vss sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31
+ as=0.775 ps=5.31 w=5 l=0.15
X2 xo xi vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 d vss 1e-15
.ends insband_macro
.subckt other a b
X9 a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
"""


def test_lists_every_mos_of_the_cell():
    ports, found = stress.devices(NETLIST, "insband_macro")
    assert ports == ["lg", "d", "vdd", "vss"]
    assert [(device.name, device.drain, device.gate, device.source) for device in found] == [
        ("X1", "vss", "xg", "bk"), ("X2", "xo", "xi", "vdd")]


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace("insband_macro", "core"), "no .subckt insband_macro"),
    (NETLIST.replace("sky130_fd_pr__nfet_01v8", "r").replace("sky130_fd_pr__pfet_01v8_hvt", "r"),
     "holds no sky130_fd_pr nfet or pfet"),
    (NETLIST.replace("X2 xo xi vdd vdd", "X2 xo xi vdd"), "3 terminals"),
    (NETLIST.split(".ends insband_macro")[0], "no .ends"),
])
def test_bad_netlist_fails(text, words):
    with pytest.raises(MeasureError, match=words.replace(".", r"\.")):
        stress.devices(text, "insband_macro")


TOP = """.include insband_macro.sp
.subckt insband rfin rfout vdd vss
xld vdd d ind_q12 l=2.62n
xmacro lg d rfout vdd vss insband_macro
.ends insband
"""
DECK = """title
xdut rfin rfout vdd 0 insband
vdd vdd 0 {vdd}
"""


def test_macro_nets_reach_the_deck():
    vectors = bench.net_vectors(["lg", "d", "rfout", "vdd", "vss"], ["d", "lg", "vdd", "vss", "xbk", "rfout"],
                                TOP, DECK)
    assert vectors == {"d": "xdut.d", "lg": "xdut.lg", "vdd": "vdd", "vss": "0",
                       "xbk": "xdut.xmacro.xbk", "rfout": "rfout"}


def banks_netlist(names):
    """Three switches of two fingers, each drain on two divider stripes, a sink of two fingers
    with no divider, and a gate feed stripe too short for a divider."""
    lines = [".subckt insband_macro d rfout vdd vss"]
    for index, node in enumerate(names):
        lines += [f"XS{index}a {node} g{index} vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15",
                  f"XS{index}b vss g{index} {node} vss sky130_fd_pr__nfet_01v8 w=5 l=0.15",
                  f"XR{index}t vdd {node} vss sky130_fd_pr__res_high_po_0p35 l=61.8",
                  f"XR{index}b {node} vss vss sky130_fd_pr__res_high_po_0p35 l=58.2",
                  f"XF{index} on{index} g{index} vss sky130_fd_pr__res_high_po_0p35 l=20"]
    lines += ["XN0 rfout vb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15",
              "XN1 rfout vb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15",
              "XF9 g0 vdd vss sky130_fd_pr__res_high_po_0p35 l=60", ".ends insband_macro"]
    return "\n".join(lines) + "\n"


def banks_of(text):
    _, found = stress.devices(text, "insband_macro")
    nets = sorted({net for device in found for net in device.nets().values()})
    return bench.bank_nodes(text, found, nets)


def test_bank_nodes_by_name_agree_with_their_place(monkeypatch):
    monkeypatch.setattr(bench, "SWITCH_FINGERS", 2)
    assert banks_of(banks_netlist(bench.BANKS)) == list(bench.BANKS)


def test_bank_nodes_by_place_when_none_is_named(monkeypatch, capsys):
    monkeypatch.setattr(bench, "SWITCH_FINGERS", 2)
    assert banks_of(banks_netlist(["net_3", "net_1", "net_2"])) == ["net_1", "net_2", "net_3"]
    assert "found by place: net_1, net_2, net_3" in capsys.readouterr().out


def test_bank_node_not_where_its_name_says_fails(monkeypatch):
    monkeypatch.setattr(bench, "SWITCH_FINGERS", 2)
    text = banks_netlist(bench.BANKS).replace(f"XR1b {bench.BANKS[1]} vss", f"XR1b net_9 vss")
    text = text.replace(f"XR1t vdd {bench.BANKS[1]}", "XR1t vdd net_9")
    with pytest.raises(MeasureError, match="by name .* and by place .* differ"):
        banks_of(text)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("XS2b", "*XS2b"), "2 nets, not 3"),
    (lambda text: text.replace("vss vss sky130_fd_pr__res_high_po_0p35 l=58.2", "vss vss "
                               "sky130_fd_pr__res_high_po_0p35 l=x"), "garbled"),
])
def test_unplaced_bank_nodes_fail(monkeypatch, change, words):
    monkeypatch.setattr(bench, "SWITCH_FINGERS", 2)
    with pytest.raises(MeasureError, match=words):
        banks_of(change(banks_netlist(["net_1", "net_2", "net_3"])))


def test_some_bank_nodes_named_fails(monkeypatch):
    monkeypatch.setattr(bench, "SWITCH_FINGERS", 2)
    with pytest.raises(MeasureError, match="touches the bank nodes xcore_xtank_mh"):
        banks_of(banks_netlist(["xcore_xtank_bk", "xcore_xtank_ml", "net_3"]))
