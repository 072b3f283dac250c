# ------------------------------------------------------------------------------
# test_margin.py : saturation margin from ngspice show tables
# ------------------------------------------------------------------------------

import pytest

from maplead.margin import least_margins, main, read_show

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
