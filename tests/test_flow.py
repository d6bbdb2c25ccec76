import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("flow_report", os.path.join(ROOT, "flow", "report.py"))
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)

KIT_SPICE = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB
+ VPWR Y
.ends
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__clkdlybuf4s15_1 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
"""

NETLIST = """\
module insband_ctrl (band,
    lb_on);
 input band;
 output lb_on;

 wire net1;
 wire net2;

 sky130_fd_sc_hd__inv_1 _0_ (.A(net1),
    .Y(net2));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__clkdlybuf4s15_1 input1 (.A(band),
    .X(net1));
 sky130_fd_sc_hd__buf_8 output2 (.A(net2),
    .X(lb_on));
endmodule
"""

CHAIN = ["sky130_fd_sc_hd__clkdlybuf4s15_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_8"]

CTRL_LINES = [
    "xinput band vss vss vdd vdd band_in sky130_fd_sc_hd__clkdlybuf4s15_1 $ port buffer",
    "xinv band_in vss vss vdd vdd lb_raw sky130_fd_sc_hd__inv_1 $ decode",
    "xdrive lb_raw vss vss vdd vdd lb_on sky130_fd_sc_hd__buf_8 $ gates",
]


def ctrl(lines):
    return ".subckt ctrl band lb_on vdd vss\n" + "\n".join(lines) + "\n.ends ctrl\n"


def sta_log(corner, setup="16.0872", hold="2.0528", inside=""):
    return (f"check_setup begin\n{inside}check_setup end\nStartpoint: band\n"
            f"sta {corner} setup_slack_ns = {setup}\nsta {corner} hold_slack_ns = {hold}\n"
            f"sta {corner} slew_violations = 0\nsta {corner} capacitance_violations = 0\n")


def ports():
    return report.kit_ports(KIT_SPICE)


def test_netlist_chain_follows_the_signal_not_the_file():
    assert report.chain(report.netlist_cells(NETLIST)) == CHAIN


def test_ctrl_chain_in_any_line_order():
    assert report.chain(report.spice_cells(ctrl(CTRL_LINES), ports())) == CHAIN
    assert report.chain(report.spice_cells(ctrl(CTRL_LINES[::-1]), ports())) == CHAIN


def test_swapped_cells_differ():
    swapped = [
        "xinv band vss vss vdd vdd band_in sky130_fd_sc_hd__inv_1",
        "xinput band_in vss vss vdd vdd lb_raw sky130_fd_sc_hd__clkdlybuf4s15_1",
        CTRL_LINES[2],
    ]
    assert report.chain(report.spice_cells(ctrl(swapped), ports())) != CHAIN


@pytest.mark.parametrize("lines", [
    CTRL_LINES[:2],
    CTRL_LINES + ["xspare band vss vss vdd vdd spare sky130_fd_sc_hd__inv_1"],
    CTRL_LINES[:2] + ["xdrive lb_raw vss vss vdd vss lb_on sky130_fd_sc_hd__buf_8"],
    CTRL_LINES[:2] + ["xdrive lb_raw vss vss vdd lb_on sky130_fd_sc_hd__buf_8"],
    CTRL_LINES[:2] + ["xdrive lb_raw vss vss vdd vdd lb_on sky130_fd_sc_hd__buf_9"],
    CTRL_LINES + ["rload lb_on vss 1k"],
    [],
])
def test_ctrl_refused(lines):
    with pytest.raises(report.ReportError):
        report.chain(report.spice_cells(ctrl(lines), ports()))


def test_netlist_refused_when_garbled():
    with pytest.raises(report.ReportError):
        report.netlist_cells(NETLIST.replace(" input1 (", " input1 ((("))
    with pytest.raises(report.ReportError):
        report.netlist_cells("module insband_ctrl (band, lb_on);\nendmodule\n")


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


def test_sta_figures_keep_sign():
    figures = report.sta_figures(sta_log("fast", setup="-0.2500", hold="0.8485"), "fast")
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == 0.8485


@pytest.mark.parametrize("log", [
    sta_log("fast", setup="none"),
    sta_log("slow"),
    sta_log("fast", inside="Warning: There is 1 unconstrained endpoint.\n"),
    sta_log("fast").replace("check_setup end\n", ""),
    sta_log("fast") + "Error: read_spef failed\n",
    sta_log("fast") + "sta fast hold_slack_ns = 1.0\n",
    sta_log("fast").replace("sta fast hold_slack_ns = 2.0528\n", ""),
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
    (tmp_path / "sta_slow.log").write_text(sta_log("slow", setup="16.0872", hold="2.0528"))
    if "fast" in corners:
        (tmp_path / "sta_fast.log").write_text(sta_log("fast", setup="18.1839", hold="0.8485"))
    (tmp_path / "ctrl.sp").write_text(ctrl(ctrl_lines))
    (tmp_path / "kit.spice").write_text(KIT_SPICE)
    return [str(tmp_path), "--ctrl", str(tmp_path / "ctrl.sp"), "--kit-spice", str(tmp_path / "kit.spice")]


def test_main_prints_each_corner(tmp_path, capsys):
    assert report.main(work_folder(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "setup_slack_slow_ns = 16.0872\n" in out
    assert "hold_slack_slow_ns = 2.0528\n" in out
    assert "setup_slack_fast_ns = 18.1839\n" in out
    assert "hold_slack_fast_ns = 0.8485\n" in out
    assert "route_violations = 0\n" in out


def test_main_fails_on_other_cells(tmp_path, capsys):
    lines = CTRL_LINES[:2] + [CTRL_LINES[2].replace("buf_8", "inv_1")]
    assert report.main(work_folder(tmp_path, lines)) == 1
    assert "slack" not in capsys.readouterr().out


def test_main_fails_on_missing_corner(tmp_path, capsys):
    assert report.main(work_folder(tmp_path, corners=("slow",))) == 1
    assert "slack" not in capsys.readouterr().out
