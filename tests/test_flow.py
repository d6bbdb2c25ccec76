import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("flow_report", os.path.join(ROOT, "flow", "report.py"))
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)

KIT_SPICE = """\
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB
+ VPWR Y
.ends
.subckt sky130_fd_sc_hd__buf_16 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__clkdlybuf4s15_1 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__nand2b_1 A_N B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nor2b_1 A B_N VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
.ends
"""

NETLIST = """\
module insband_ctrl (band,
    bk_on,
    ft,
    hft_on,
    lft_on,
    msw_on);
 input band;
 output bk_on;
 input ft;
 output hft_on;
 output lft_on;
 output msw_on;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;

 sky130_fd_sc_hd__inv_2 _0_ (.A(net1),
    .Y(net3));
 sky130_fd_sc_hd__nor2b_1 _1_ (.A(net1),
    .B_N(net2),
    .Y(net5));
 sky130_fd_sc_hd__and2_1 _2_ (.A(net1),
    .B(net2),
    .X(net4));
 sky130_fd_sc_hd__nand2b_1 _3_ (.A_N(net2),
    .B(net1),
    .Y(net6));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__clkdlybuf4s15_1 input1 (.A(band),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input2 (.A(ft),
    .X(net2));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output6 (.A(net6),
    .X(msw_on));
 sky130_fd_sc_hd__buf_16 wire7 (.A(net5),
    .X(lft_on));
 sky130_fd_sc_hd__buf_16 wire8 (.A(net4),
    .X(hft_on));
 sky130_fd_sc_hd__buf_16 wire9 (.A(net3),
    .X(bk_on));
endmodule
"""

BAND = "clkdlybuf4s15_1(A=band)"
FT = "clkdlybuf4s15_1(A=ft)"
CONES = {
    "msw_on": f"clkdlybuf4s15_1(A=nand2b_1(A_N={FT}, B={BAND}))",
    "bk_on": f"buf_16(A=inv_2(A={BAND}))",
    "lft_on": f"buf_16(A=nor2b_1(A={BAND}, B_N={FT}))",
    "hft_on": f"buf_16(A=and2_1(A={BAND}, B={FT}))",
}

CTRL_LINES = [
    "xinband band vss vss vdd vdd band_in sky130_fd_sc_hd__clkdlybuf4s15_1 $ port buffer",
    "xinft ft vss vss vdd vdd ft_in sky130_fd_sc_hd__clkdlybuf4s15_1",
    "xbk band_in vss vss vdd vdd bk_raw sky130_fd_sc_hd__inv_2",
    "xmsw ft_in band_in vss vss vdd vdd msw_raw sky130_fd_sc_hd__nand2b_1",
    "xlft band_in ft_in vss vss vdd vdd lft_raw sky130_fd_sc_hd__nor2b_1",
    "xhft band_in ft_in vss vss vdd vdd hft_raw sky130_fd_sc_hd__and2_1",
    "xmswdrive msw_raw vss vss vdd vdd msw_on sky130_fd_sc_hd__clkdlybuf4s15_1",
    "xbkdrive bk_raw vss vss vdd vdd bk_on sky130_fd_sc_hd__buf_16 $ gates",
    "xlftdrive lft_raw vss vss vdd vdd lft_on sky130_fd_sc_hd__buf_16",
    "xhftdrive hft_raw vss vss vdd vdd hft_on sky130_fd_sc_hd__buf_16",
]

PORTS = "band ft msw_on bk_on lft_on hft_on vdd vss"


def ctrl(lines, ports=PORTS):
    return f".subckt ctrl {ports}\n" + "\n".join(lines) + "\n.ends ctrl\n"


def replaced(index, line):
    return CTRL_LINES[:index] + [line] + CTRL_LINES[index + 1:]


SLACKS = {
    ("band", "msw_on"): ("88.1603", "1.4199"),
    ("band", "bk_on"): ("16.4294", "1.6914"),
    ("band", "lft_on"): ("57.3236", "1.3256"),
    ("band", "hft_on"): ("62.7265", "1.3923"),
    ("ft", "msw_on"): ("88.1681", "1.4282"),
    ("ft", "bk_on"): ("none", "none"),
    ("ft", "lft_on"): ("57.3459", "1.3357"),
    ("ft", "hft_on"): ("62.8934", "1.3480"),
}


def sta_log(corner, slacks=SLACKS, inside=""):
    lines = [f"check_setup begin\n{inside}check_setup end\nStartpoint: band\n"]
    for (start, end), (setup, hold) in slacks.items():
        lines.append(f"sta {corner} {start} {end} setup_slack_ns = {setup}\n")
        lines.append(f"sta {corner} {start} {end} hold_slack_ns = {hold}\n")
    lines.append(f"sta {corner} slew_violations = 0\nsta {corner} capacitance_violations = 0\n")
    return "".join(lines)


def with_slack(pair, setup=None, hold=None):
    slacks = dict(SLACKS)
    old_setup, old_hold = slacks[pair]
    slacks[pair] = (setup or old_setup, hold or old_hold)
    return slacks


def ports():
    return report.kit_ports(KIT_SPICE)


def test_netlist_cones_follow_the_signal_not_the_file():
    assert report.cones(report.netlist_cells(NETLIST)) == CONES


def test_ctrl_cones_in_any_line_order():
    assert report.cones(report.spice_cells(ctrl(CTRL_LINES), ports())) == CONES
    assert report.cones(report.spice_cells(ctrl(CTRL_LINES[::-1]), ports())) == CONES


@pytest.mark.parametrize("lines, output", [
    (replaced(4, "xlft ft_in band_in vss vss vdd vdd lft_raw sky130_fd_sc_hd__nor2b_1"), "lft_on"),
    (replaced(5, "xhft ft_in ft_in vss vss vdd vdd hft_raw sky130_fd_sc_hd__and2_1"), "hft_on"),
    (replaced(3, "xmsw band_in ft_in vss vss vdd vdd msw_raw sky130_fd_sc_hd__nand2b_1"), "msw_on"),
])
def test_miswired_cells_differ(lines, output):
    assert report.cones(report.spice_cells(ctrl(lines), ports()))[output] != CONES[output]


@pytest.mark.parametrize("lines, ports_text", [
    (CTRL_LINES[:-1], PORTS),
    (CTRL_LINES + ["xspare band vss vss vdd vdd spare sky130_fd_sc_hd__inv_2"], PORTS),
    (replaced(8, "xlftdrive hft_raw vss vss vdd vdd lft_on sky130_fd_sc_hd__buf_16"), PORTS),
    (replaced(7, "xbkdrive bk_raw vss vss vdd vss bk_on sky130_fd_sc_hd__buf_16"), PORTS),
    (replaced(7, "xbkdrive bk_raw vss vss vdd bk_on sky130_fd_sc_hd__buf_16"), PORTS),
    (replaced(7, "xbkdrive bk_raw vss vss vdd vdd bk_on sky130_fd_sc_hd__buf_17"), PORTS),
    (CTRL_LINES + ["rload bk_on vss 1k"], PORTS),
    (CTRL_LINES + ["xtwice band_in vss vss vdd vdd bk_on sky130_fd_sc_hd__inv_2"], PORTS),
    (CTRL_LINES, "band lb_on vdd vss"),
    (CTRL_LINES, "band ft bk_on msw_on lft_on hft_on vdd vss"),
    ([], PORTS),
])
def test_ctrl_refused(lines, ports_text):
    with pytest.raises(report.ReportError):
        report.cones(report.spice_cells(ctrl(lines, ports_text), ports()))


def test_netlist_refused_when_garbled():
    with pytest.raises(report.ReportError):
        report.netlist_cells(NETLIST.replace(" input1 (", " input1 ((("))
    with pytest.raises(report.ReportError):
        report.netlist_cells("module insband_ctrl (band, ft, msw_on, bk_on, lft_on, hft_on);\n"
                             "endmodule\n")
    with pytest.raises(report.ReportError):
        report.cones(report.netlist_cells(NETLIST.replace(".X(hft_on)", ".X(net7)")))


@pytest.mark.parametrize("count", [0, 2])
def test_route_violations_agree(count):
    metrics = json.dumps({"detailedroute__route__drc_errors": count})
    listed = "  violation type: Short\n    srcs: net1 net2\n" * count
    assert report.route_violations(metrics, listed) == count


@pytest.mark.parametrize("metrics, listed", [
    ('{"detailedroute__route__drc_errors": 0}', "  violation type: Short\n"),
    ('{"detailedroute__route__drc_errors": 1}', ""),
    ('{"detailedroute__route__drc_errors": "0"}', ""),
    ("{}", ""),
    ('{"detailedroute__route__drc_errors": 0', ""),
])
def test_route_violations_refused(metrics, listed):
    with pytest.raises(report.ReportError):
        report.route_violations(metrics, listed)


def test_sta_figures_take_the_least_slack():
    figures = report.sta_figures(sta_log("slow"), "slow")
    assert figures["setup_slack_ns"] == 16.4294
    assert figures["hold_slack_ns"] == 1.3256


def test_sta_figures_keep_sign():
    slacks = with_slack(("ft", "hft_on"), setup="-0.2500")
    figures = report.sta_figures(sta_log("fast", slacks), "fast")
    assert figures["setup_slack_ns"] == -0.25


def test_sta_figures_read_a_path_from_ft_to_bk_on():
    slacks = with_slack(("ft", "bk_on"), setup="3.5000", hold="0.2000")
    figures = report.sta_figures(sta_log("fast", slacks), "fast")
    assert figures["setup_slack_ns"] == 3.5
    assert figures["hold_slack_ns"] == 0.2


@pytest.mark.parametrize("log", [
    sta_log("fast", with_slack(("band", "msw_on"), setup="none")),
    sta_log("fast", with_slack(("ft", "lft_on"), hold="none")),
    sta_log("fast", {pair: slack for pair, slack in SLACKS.items() if pair != ("band", "hft_on")}),
    sta_log("slow"),
    sta_log("fast", inside="Warning: There is 1 unconstrained endpoint.\n"),
    sta_log("fast").replace("check_setup end\n", ""),
    sta_log("fast") + "Error: read_spef failed\n",
    sta_log("fast") + "sta fast band bk_on hold_slack_ns = 1.0\n",
    sta_log("fast").replace("sta fast slew_violations = 0\n", ""),
    "",
])
def test_sta_figures_refused(log):
    with pytest.raises(report.ReportError):
        report.sta_figures(log, "fast")


def work_folder(tmp_path, ctrl_lines=CTRL_LINES, corners=("slow", "fast")):
    design = os.path.join("sky130hd", "insband_ctrl", "base")
    for folder, name, text in [
        ("logs", "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": 0})),
        ("reports", "5_route_drc.rpt", ""),
        ("results", "6_final.v", NETLIST),
    ]:
        os.makedirs(tmp_path / folder / design, exist_ok=True)
        (tmp_path / folder / design / name).write_text(text)
    (tmp_path / "sta_slow.log").write_text(sta_log("slow"))
    if "fast" in corners:
        fast = dict(SLACKS)
        fast[("band", "bk_on")] = ("18.6840", "0.7547")
        fast[("band", "msw_on")] = ("89.3736", "0.5009")
        (tmp_path / "sta_fast.log").write_text(sta_log("fast", fast))
    (tmp_path / "ctrl.sp").write_text(ctrl(ctrl_lines))
    (tmp_path / "kit.spice").write_text(KIT_SPICE)
    return [str(tmp_path), "--ctrl", str(tmp_path / "ctrl.sp"), "--kit-spice", str(tmp_path / "kit.spice")]


def test_main_prints_each_corner(tmp_path, capsys):
    assert report.main(work_folder(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "setup_slack_slow_ns = 16.4294\n" in out
    assert "hold_slack_slow_ns = 1.3256\n" in out
    assert "setup_slack_fast_ns = 18.6840\n" in out
    assert "hold_slack_fast_ns = 0.5009\n" in out
    assert "route_violations = 0\n" in out
    for output, cone in CONES.items():
        assert f"final netlist, {output} = {cone}\n" in out


def test_main_fails_on_other_cells(tmp_path, capsys):
    lines = replaced(9, CTRL_LINES[9].replace("buf_16", "clkdlybuf4s15_1"))
    assert report.main(work_folder(tmp_path, lines)) == 1
    assert "slack" not in capsys.readouterr().out


def test_main_fails_on_a_doubled_cell(tmp_path, capsys):
    # a second band buffer for the ft decode reads alike output by output, so the count catches it
    lines = [line.replace("band_in ft_in", "band_again ft_in") for line in CTRL_LINES]
    lines.append("xinagain band vss vss vdd vdd band_again sky130_fd_sc_hd__clkdlybuf4s15_1")
    assert report.main(work_folder(tmp_path, lines)) == 1
    assert "slack" not in capsys.readouterr().out


def test_main_fails_on_missing_corner(tmp_path, capsys):
    assert report.main(work_folder(tmp_path, corners=("slow",))) == 1
    assert "slack" not in capsys.readouterr().out
