import json
import os
import subprocess
import sys

import pytest

from meas import flow

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import gates_spice  # noqa: E402

SLACKS = {
    "ss_n40C_1v60": (13.7, 0.9),
    "ss_100C_1v60": (13.9, 0.8),
    "ff_n40C_1v95": (15.1, 0.1),
    "ff_100C_1v95": (15.0, 0.2),
}


def write_run(folder, slacks=SLACKS, metrics=None):
    for lib, (setup, hold) in slacks.items():
        with open(os.path.join(folder, f"sta_{lib}.log"), "w") as log:
            log.write(f"OpenROAD\nsetup_slack_ns = {setup:.4f}\nhold_slack_ns = {hold:.4f}\n")
    logs = os.path.join(folder, "logs", "sky130hd", "sequencer", "base")
    os.makedirs(logs, exist_ok=True)
    if metrics is None:
        metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}
    with open(os.path.join(logs, "5_2_route.json"), "w") as text:
        json.dump(metrics, text)


def test_worst_of_each_end(tmp_path):
    write_run(tmp_path)
    result = flow.figures(str(tmp_path))
    assert result["setup_slack_slow_ns"] == pytest.approx(13.7)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.8)
    assert result["setup_slack_fast_ns"] == pytest.approx(15.0)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1)
    assert result["route_violations"] == 3
    assert result["antenna_nets"] == 1


def test_worst_in_the_other_order(tmp_path):
    swapped = {
        "ss_n40C_1v60": (13.9, 0.8),
        "ss_100C_1v60": (13.7, 0.9),
        "ff_n40C_1v95": (15.0, 0.2),
        "ff_100C_1v95": (15.1, -0.1),
    }
    write_run(tmp_path, swapped)
    result = flow.figures(str(tmp_path))
    assert result["setup_slack_slow_ns"] == pytest.approx(13.7)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.8)
    assert result["setup_slack_fast_ns"] == pytest.approx(15.0)
    assert result["hold_slack_fast_ns"] == pytest.approx(-0.1)


def test_missing_log_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "sta_ff_100C_1v95.log")
    with pytest.raises(flow.FlowError):
        flow.figures(str(tmp_path))


def test_garbled_log_fails(tmp_path):
    write_run(tmp_path)
    with open(os.path.join(CASES, "flow_garbled_sta.log")) as garbled:
        (tmp_path / "sta_ss_100C_1v60.log").write_text(garbled.read())
    with pytest.raises(flow.FlowError):
        flow.figures(str(tmp_path))


def test_missing_route_metric_fails(tmp_path):
    write_run(tmp_path, metrics={"detailedroute__antenna__violating__nets": 0})
    with pytest.raises(flow.FlowError):
        flow.figures(str(tmp_path))


def test_command_fails_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "meas.flow", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


KIT = {
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__clkbuf_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__tapvpwrvgnd_1": ["VGND", "VPWR"],
}

NETLIST = """module sequencer (bias_en, clk, clken, en, pump, ready, timeout, VSS, VDD);
 output bias_en;
 input clk;
 wire \\count[0] ;
 sky130_fd_sc_hd__dfrtp_1 \\count_q[0]$_DFF_  (.CLK(clk), .D(pump), .Q(\\count[0] ), .RESET_B(en),
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\\count[0] ), .Y(ready), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clk), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 (.VGND(VSS), .VPWR(VDD));
 sky130_fd_sc_hd__inv_1 _2_ (.A(timeout), .Y(timeout_n), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
endmodule
"""


def test_gates_in_kit_pin_order():
    lines = gates_spice.convert(NETLIST, KIT).splitlines()
    assert lines[0] == ".subckt sequencer VIN VSS CLK EN PUMP TIMEOUT BIAS_EN CLKEN READY"
    assert lines[1] == "xcount_q_0___DFF_ CLK PUMP EN VSS VSS VIN VIN n_count_0_ sky130_fd_sc_hd__dfrtp_1"
    assert lines[2] == "x_1_ n_count_0_ VSS VSS VIN VIN READY sky130_fd_sc_hd__inv_1"
    assert lines[3].split()[-2].startswith("open_")
    assert lines[4] == "xTAP_1 VSS VIN sky130_fd_sc_hd__tapvpwrvgnd_1"
    assert lines[5] == "x_2_ TIMEOUT VSS VSS VIN VIN n_timeout_n sky130_fd_sc_hd__inv_1"
    assert lines[-1] == ".ends sequencer"


def test_gates_open_input_fails():
    broken = NETLIST.replace(".A(clk), ", "")
    with pytest.raises(gates_spice.NetlistError):
        gates_spice.convert(broken, KIT)


def test_gates_unknown_cell_fails():
    with pytest.raises(gates_spice.NetlistError):
        gates_spice.convert(NETLIST.replace("inv_1 _1_", "inv_9 _1_"), KIT)


def test_gates_garbled_netlist_fails():
    with open(os.path.join(CASES, "gates_garbled.v")) as garbled:
        with pytest.raises(gates_spice.NetlistError):
            gates_spice.convert(garbled.read(), KIT)
