# ------------------------------------------------------------------------------
# test_logic_bench.py : summary reader and run of the logic bench
# ------------------------------------------------------------------------------

import pytest

from maplead import logic_bench
from maplead.logic_bench import RTL, read_summary

CLEAN = "vectors=512 checks=11776 failures=0 reset_vectors=6561 reset_checks=150903 reset_unknowns=0 reset_wrong=0"


def log(fields=CLEAN, mismatches=0, unknowns=0, wrong=0):
    vector = "sdn={0} fr={0} test={1} rld_en={0} atb_sel={0}{0} lo_p={0} lo_n={0}"
    lines = ["mismatch rst_n=1 " + vector.format("0", "1") + ": cm = 0, expected 1"] * mismatches
    lines += ["reset unknown rst_n=0 " + vector.format("x", "x") + ": cm = x"] * unknowns
    lines += ["reset wrong rst_n=0 " + vector.format("0", "1") + ": cm = 1"] * wrong
    return "\n".join(lines + [f"logic_summary {fields}", "test_control_tb.sv:180: $finish called at 113000 (1ps)"])


def figure(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " = "))
    return int(line.split("=")[1].split()[0])


# ------------------------------------------------------------------------------
# read_summary
# ------------------------------------------------------------------------------

def test_clean_summary():
    counts = read_summary(log())
    assert counts["failures"] == 0 and counts["reset_unknowns"] == 0 and counts["reset_wrong"] == 0


def test_counts_are_read_with_their_detail_lines():
    fields = CLEAN.replace("failures=0", "failures=3").replace("reset_unknowns=0", "reset_unknowns=2")
    fields = fields.replace("reset_wrong=0", "reset_wrong=1")
    counts = read_summary(log(fields, mismatches=3, unknowns=2, wrong=1))
    assert (counts["failures"], counts["reset_unknowns"], counts["reset_wrong"]) == (3, 2, 1)


@pytest.mark.parametrize("text, message", [
    ("", "found 0"),
    ("mismatch rst_n=1: el = 0, expected 1", "found 0"),
    (log() + "\n" + log(), "found 2"),
    (log(CLEAN.replace("failures=0", "failures=zero")), "NAME=COUNT"),
    (log(CLEAN.replace("failures=0", "failures=-1")), "NAME=COUNT"),
    (log(CLEAN.replace("failures=0", "failures 0")), "NAME=COUNT"),
    (log(CLEAN + " failures=0"), "repeated"),
    (log(CLEAN.replace(" reset_wrong=0", "")), "fields"),
    (log(CLEAN + " extra=1"), "fields"),
    (log(CLEAN.replace("vectors=512", "vectors=511", 1)), "512"),
    (log(CLEAN.replace("checks=11776", "checks=5888", 1)), "11776"),
    (log(CLEAN.replace("reset_vectors=6561", "reset_vectors=256")), "6561"),
    (log(CLEAN.replace("reset_checks=150903", "reset_checks=75451")), "150903"),
    (log(CLEAN.replace("failures=0", "failures=11777")), "failures in"),
    (log(CLEAN.replace("reset_unknowns=0", "reset_unknowns=150904")), "reset failures"),
    (log(CLEAN, mismatches=1), "failures=0 but the log has 1"),
    (log(CLEAN.replace("reset_unknowns=0", "reset_unknowns=2"), unknowns=1), "reset_unknowns=2 but the log has 1"),
    (log(CLEAN, wrong=2), "reset_wrong=0 but the log has 2"),
])
def test_garbled_or_inconsistent_summary_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read_summary(text)


# ------------------------------------------------------------------------------
# Bench run in Icarus
# ------------------------------------------------------------------------------

def test_bench_passes_on_the_rtl(capsys, tmp_path):
    assert logic_bench.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "failures") == 0
    assert figure(out, "reset_unknowns") == 0


def test_bench_counts_an_ungated_output(capsys, tmp_path):
    text = RTL.read_text()
    assert "assign cm      =  test_on;" in text
    broken = tmp_path / "test_control.sv"
    broken.write_text(text.replace("assign cm      =  test_on;", "assign cm      =  test;"))

    assert logic_bench.main(["--dir", str(tmp_path), "--rtl", str(broken)]) == 0
    out = capsys.readouterr().out
    # cm is wrong in the 192 vectors with TEST at 1 under reset or in
    # shutdown, and unknown or wrong in the 4374 reset-test vectors with TEST
    # at x or 1
    assert figure(out, "failures") == 192
    assert figure(out, "reset_unknowns") == 4374


def test_missing_simulator_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main(["--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert "failures" not in captured.out and "iverilog" in captured.err


def test_missing_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_counts_lod_in_test_mode(capsys, tmp_path):
    text = RTL.read_text()
    gated = "assign lod          =  modes_on & ~test & (lo_p | lo_n);"
    assert gated in text
    broken = tmp_path / "test_control.sv"
    broken.write_text(text.replace(gated, "assign lod          =  modes_on & (lo_p | lo_n);"))

    assert logic_bench.main(["--dir", str(tmp_path), "--rtl", str(broken)]) == 0
    out = capsys.readouterr().out
    # running, RLD_EN and TEST at 1 and a comparator set: 2 x 4 x 3 vectors
    assert figure(out, "failures") == 24
    assert figure(out, "reset_unknowns") == 0
