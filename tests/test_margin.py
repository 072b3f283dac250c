# ------------------------------------------------------------------------------
# test_margin.py : saturation margin from ngspice show tables
# ------------------------------------------------------------------------------

import pytest

from maplead.margin import least_margins, main, read_show, read_subckts, stack_inner_devices, stack_skips

TABLE = """\
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xf.xd.xota.xpb1.ms m.xf.xd.xota.xsp.msk m.xf.xd.xbias.xq1.m
      model xf.xd.xota.xpb1:plo xf.xd.xota.xsp:nsh xf.xd.xbias.xq1:p
        vds                   0.5                0.20               0.30
      vdsat                   0.1                0.12               0.05
         id                 1e-06              4e-06              1e-06
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xf.xd.xbias.xst.ms m.xf.xd.xswp.xeln.m
      model xf.xd.xbias.xst:psh xf.xd.xswp.xeln:n
        vds                  0.01               0.001
      vdsat                  0.08                0.05
         id                 1e-12               1e-15
"""


def test_least_margin_of_each_block():
    found = least_margins(read_show(TABLE), ["xota", "xbias"])
    assert found["xota"][0] == pytest.approx(0.08)
    assert found["xota"][1] == "m.xf.xd.xota.xsp.msk"
    assert found["xbias"][0] == pytest.approx(0.25)


def test_order_of_devices_does_not_matter():
    lines = TABLE.splitlines()
    swapped = "\n".join(lines[6:] + lines[:6])
    assert least_margins(read_show(swapped), ["xota"])["xota"][0] == pytest.approx(0.08)
    reordered = TABLE.replace("0.5                0.20", "0.20                0.5").replace("0.1                0.12", "0.12                0.1")
    assert least_margins(read_show(reordered), ["xota"])["xota"][0] == pytest.approx(0.08)


def test_off_device_and_other_blocks_are_not_judged():
    found = least_margins(read_show(TABLE), ["xbias"])
    assert found["xbias"][1] == "m.xf.xd.xbias.xq1.m"


def test_swapped_source_and_drain_count_the_same():
    swapped = TABLE.replace("        vds                   0.5                0.20               0.30",
                            "        vds                   0.5               -0.20               0.30")
    assert least_margins(read_show(swapped), ["xota"])["xota"][0] == pytest.approx(0.08)


@pytest.mark.parametrize("current, judged", [("6e-08", False), ("1.5e-07", True)])
def test_start_up_current_is_not_judged(current, judged):
    table = TABLE.replace("1e-12               1e-15", f"{current}               1e-15")
    found = least_margins(read_show(table), ["xbias"])
    assert (found["xbias"][1] == "m.xf.xd.xbias.xst.ms") == judged
    assert found["xbias"][0] == pytest.approx(-0.07 if judged else 0.25)


def test_skip_leaves_a_device_out():
    found = least_margins(read_show(TABLE), ["xota"], skip=["xota.xsp"])
    assert found["xota"][0] == pytest.approx(0.4)


def test_block_with_no_device_fails():
    with pytest.raises(ValueError, match="xcmfb"):
        least_margins(read_show(TABLE), ["xota", "xcmfb"])


@pytest.mark.parametrize("text", ["", "nothing here\n", TABLE.replace("0.20", "abc"), TABLE.replace("        vds                  0.01               0.001\n", "")])
def test_missing_or_garbled_table_fails(text):
    with pytest.raises(ValueError):
        least_margins(read_show(text), ["xota"])


def test_main_prints_each_block(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(TABLE)
    main([str(log), "xota", "xbias"])
    out = capsys.readouterr().out
    assert "margin_ota_mv = 80.00" in out
    assert "least_mv = 80.00" in out


def test_main_fails_on_missing_log(tmp_path):
    with pytest.raises(SystemExit, match="error"):
        main([str(tmp_path / "absent.log"), "xota"])


# ------------------------------------------------------------------------------
# Series stacks
# ------------------------------------------------------------------------------

NETLIST = """\
* bias, extracted
.subckt bias IBP_LO IBP_RLD sinkgate VDD VSS
X1 lo1 sinkgate IBP_LO VSS sky130_fd_pr__nfet_01v8 w=2 l=8
X2 lo2 sinkgate lo1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8
X3 VSS sinkgate lo2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8
X4 IBP_RLD sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8
X5 sinkgate sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8
X6 mid sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8
X7 out other mid VSS sky130_fd_pr__nfet_01v8 w=2 l=8
Cw1 lo1 VSS 1e-17
.ends
"""

STACK_TABLE = """\
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xf.xd.xbias.x1.msky m.xf.xd.xbias.x2.msky m.xf.xd.xbias.x3.msky
      model xf.xd.xbias.x1:n xf.xd.xbias.x2:n xf.xd.xbias.x3:n
        vds                  0.60               -0.02               -0.01
      vdsat                  0.12                0.12                0.12
         id                 8e-08               8e-08               8e-08
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xf.xd.xbias.x4.msky m.xf.xd.xbias.x6.msky m.xf.xd.xbias.x7.msky
      model xf.xd.xbias.x4:n xf.xd.xbias.x6:n xf.xd.xbias.x7:n
        vds                  0.50                0.30                0.40
      vdsat                  0.10                0.12                0.10
         id                 2e-07               2e-07               2e-07
"""


def test_inner_stack_fingers_are_found_in_either_orientation():
    assert stack_skips(NETLIST, ["xbias"]) == ["xbias.x2.", "xbias.x3."]


def test_stack_judged_at_its_output_finger():
    skip = stack_skips(NETLIST, ["xbias"])
    found = least_margins(read_show(STACK_TABLE), ["xbias"], skip=skip)
    assert found["xbias"] == (pytest.approx(0.18), "m.xf.xd.xbias.x6.msky")
    without = least_margins(read_show(STACK_TABLE), ["xbias"])
    assert without["xbias"] == (pytest.approx(-0.11), "m.xf.xd.xbias.x3.msky")


def test_cascode_of_two_gates_is_not_a_stack():
    ports, devices = read_subckts(NETLIST)["bias"]
    assert "x6" not in stack_inner_devices(ports, devices)
    assert "x7" not in stack_inner_devices(ports, devices)


def test_net_on_a_port_or_a_third_terminal_ends_a_stack():
    on_port = NETLIST.replace(".subckt bias IBP_LO", ".subckt bias lo1 IBP_LO")
    assert stack_skips(on_port, ["xbias"]) == ["xbias.x3."]
    tapped = NETLIST.replace("X4 IBP_RLD sinkgate VSS", "X4 IBP_RLD lo2 VSS")
    assert stack_skips(tapped, ["xbias"]) == []


def test_block_missing_from_the_netlist_fails():
    with pytest.raises(ValueError, match="ota"):
        stack_skips(NETLIST, ["xbias", "xota"])


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt bias A\nX1 a b sky130_fd_pr__nfet_01v8\n.ends\n"])
def test_missing_or_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        stack_skips(text, ["xbias"])


def test_main_reads_the_netlist(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(STACK_TABLE)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    main([str(log), "xbias", "--netlist", str(netlist)])
    out = capsys.readouterr().out
    assert "margin_bias_mv = 180.00" in out
    assert "stack finger not judged: xbias.x3" in out


def test_main_fails_on_missing_netlist(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(STACK_TABLE)
    with pytest.raises(SystemExit, match="error"):
        main([str(log), "xbias", "--netlist", str(tmp_path / "absent.spice")])
