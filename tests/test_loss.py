# ==============================================================================
# test_loss.py    Extraction loss: capacitance sums, decks and failed runs
# ==============================================================================

import re
from pathlib import Path

import pytest

from alymixsizer import loss, measure, ngspice
from alymixsizer.cli import main
from alymixsizer.loss import LossError, Outcome

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loss"
BENCH = ROOT / "benches" / "gain.sp"
CELLS = ROOT / "cells"

SS = ("ss", 1.08)
TT = ("tt", 1.0)


def figures(vcg_db):
    return {"vcg_db": vcg_db, "source_db": vcg_db - 3.6, "idd_ma": 1.38}


def results(gains, corner="ss", vdd=1.08):
    """Outcomes by key from the gain at the pins of each variant, None for a failed run."""
    return {(variant, corner, vdd): Outcome(figures(value)) if value is not None else Outcome(reason="no log")
            for variant, value in gains.items()}


# ------------------------------------------------------------------------------
# Capacitance by net pair
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("out_p__label3xt4", "out_p"),
    ("vloc__w_n2082_8942t14", "vloc"),
    ("vss", "vss"),
    ("net_6_70_12", "net_6_70_12"),
    ("if_p__a__b", "if_p"),
    ("VSS__label5xt3", "vss"),
])
def test_piece_names_map_to_their_net(name, expected):
    assert loss.net(name) == expected


def test_pair_order_is_normalised():
    assert loss.pair("vss__label5xt3", "out_p__label3xt4") == ("out_p", "vss")
    assert loss.pair("out_p", "vss") == loss.pair("vss", "out_p")


def test_pairs_are_classified():
    assert loss.kind(("out_p", "vss")) == "ground"
    assert loss.kind(("vdd", "vloc")) == "supply"
    assert loss.kind(("vdd", "vss")) == "supply"
    assert loss.kind(("out_p", "rf_n")) == "net to net"


def test_sums_with_the_larger_pair_first():
    found = loss.capacitance(CASES / "pairs_larger_first.spice")

    # 2f + 1.5e-15 for out_p to rf_n, 4e-16 + 0.5f for out_p to vss; the R lines are not summed
    assert found.pairs.keys() == {("out_p", "rf_n"), ("out_p", "vss")}
    assert found.pairs[("out_p", "rf_n")] == pytest.approx(3.5e-15, rel=1e-12)
    assert found.pairs[("out_p", "vss")] == pytest.approx(0.9e-15, rel=1e-12)
    assert found.within == pytest.approx(0.25e-15, rel=1e-12)
    assert found.total == pytest.approx(4.4e-15, rel=1e-12)
    assert [nets for nets, _ in found.largest()] == [("out_p", "rf_n"), ("out_p", "vss")]
    assert found.largest(1)[0][0] == ("out_p", "rf_n")
    assert found.by_kind() == pytest.approx({"ground": 0.9e-15, "supply": 0.0, "net to net": 3.5e-15}, rel=1e-12)


def test_sums_with_the_larger_pair_later():
    found = loss.capacitance(CASES / "pairs_larger_later.spice", "cell")

    # 6.656e-17 + 3.30475e-17 for out_n to vloc, 9.3898e-16 + 1.2f for vloc to vss, 0.3f for vdd to vss
    assert found.pairs[("out_n", "vloc")] == pytest.approx(9.96075e-17, rel=1e-12)
    assert found.pairs[("vloc", "vss")] == pytest.approx(2.13898e-15, rel=1e-12)
    assert found.pairs[("vdd", "vss")] == pytest.approx(0.3e-15, rel=1e-12)
    assert found.within == 0.0
    assert found.total == pytest.approx(2.5385875e-15, rel=1e-12)
    assert [nets for nets, _ in found.largest()] == [("vloc", "vss"), ("vdd", "vss"), ("out_n", "vloc")]
    assert found.largest(1)[0][0] == ("vloc", "vss")


def test_largest_keeps_the_count(tmp_path):
    path = tmp_path / "many.spice"
    lines = [".subckt many"] + [f"C{index} n{index} vss {index + 1}f" for index in range(15)] + [".ends many"]
    path.write_text("\n".join(lines) + "\n")
    shown = loss.capacitance(path).largest()
    assert len(shown) == loss.LARGEST == 12
    assert shown[0] == (("n14", "vss"), pytest.approx(15e-15))
    assert shown[-1][0] == ("n3", "vss")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LossError, match=rf"{re.escape(str(tmp_path / 'absent.spice'))}: cannot be read"):
        loss.capacitance(tmp_path / "absent.spice")


def test_empty_netlist_fails_at_line_one(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(LossError, match=rf"{re.escape(str(path))}: line 1: empty"):
        loss.capacitance(path)


def test_netlist_without_subckt_fails():
    with pytest.raises(LossError, match=r"no_subckt\.spice: line 3: the file ends with no \.subckt"):
        loss.capacitance(CASES / "no_subckt.spice")


def test_capacitor_without_value_fails():
    with pytest.raises(LossError, match=r"capacitor_fields\.spice: line 4: a capacitor has 3 fields"):
        loss.capacitance(CASES / "capacitor_fields.spice")


def test_capacitor_value_that_is_no_number_fails():
    with pytest.raises(LossError, match=r"capacitor_value\.spice: line 5: capacitor value 'one' is not a number"):
        loss.capacitance(CASES / "capacitor_value.spice")


def test_zero_capacitor_passes_and_a_negative_one_fails(tmp_path):
    path = tmp_path / "sign.spice"
    path.write_text(".subckt cell a b\nC0 a b 0\n.ends cell\n")
    assert loss.capacitance(path).pairs == {("a", "b"): 0.0}
    path.write_text(".subckt cell a b\nC0 a b 1f\nC1 a b -1e-21\n.ends cell\n")
    with pytest.raises(LossError, match=r"sign\.spice: line 3: .* negative"):
        loss.capacitance(path)


def test_continuation_with_no_card_fails(tmp_path):
    path = tmp_path / "lead.spice"
    path.write_text("* lead\n+ l=1u\n.subckt cell\n.ends cell\n")
    with pytest.raises(LossError, match=r"lead\.spice: line 2: a continuation line"):
        loss.capacitance(path)


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

WRITER = 'while [ "$1" != --to ]; do shift; done; for cell in mixer_gm mixer_switch mixer_load mixer; do ' \
         'echo "* $cell" > "$2/$cell.spice"; done'


def test_extract_returns_the_four_netlists(tmp_path):
    paths = loss.extract(tmp_path / "extracted", command=("sh", "-c", WRITER, "extractor"))
    assert list(paths) == ["mixer_gm", "mixer_switch", "mixer_load", "mixer"]
    assert all(path.read_text() == f"* {cell}\n" for cell, path in paths.items())


def test_extract_that_fails_is_an_error(tmp_path):
    with pytest.raises(LossError, match="exited with 1"):
        loss.extract(tmp_path, command=("false",))


def test_extract_that_writes_nothing_is_an_error_even_with_old_netlists(tmp_path):
    (tmp_path / "mixer_gm.spice").write_text("* left by an earlier run\n")
    with pytest.raises(LossError, match=r"wrote no .*mixer_gm\.spice"):
        loss.extract(tmp_path, command=("true",))
    assert not (tmp_path / "mixer_gm.spice").exists()


def test_extract_with_no_tool_fails(tmp_path):
    with pytest.raises(LossError, match="cannot be run"):
        loss.extract(tmp_path, command=("alymixsizer-no-such-extractor",))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_variants_swap_their_cells():
    extracted = Path("/x")
    schematic = Path("/s")
    assert loss.variant_cells("schematic", schematic, extracted) == [
        schematic / "mixer.spice", schematic / "mixer_gm.spice", schematic / "mixer_switch.spice",
        schematic / "mixer_load.spice"]
    assert loss.variant_cells("mixer_switch", schematic, extracted) == [
        schematic / "mixer.spice", schematic / "mixer_gm.spice", extracted / "mixer_switch.spice",
        schematic / "mixer_load.spice"]
    assert loss.variant_cells("three cells", schematic, extracted) == [
        schematic / "mixer.spice", extracted / "mixer_gm.spice", extracted / "mixer_switch.spice",
        extracted / "mixer_load.spice"]
    assert loss.variant_cells("whole top cell", schematic, extracted) == [extracted / "mixer.spice"]
    with pytest.raises(LossError, match="unknown variant 'mixer_lo'"):
        loss.variant_cells("mixer_lo", schematic, extracted)


def test_run_folders_have_no_spaces():
    assert loss.run_name("three cells", "ss", 1.08) == "three_cells_ss_1.08"
    assert loss.run_name("whole top cell", "tt", 1.0) == "whole_top_cell_tt_1"


def test_probes_of_inner_nets_are_flattened():
    text = "set waves = ( i(vdd) v(if_p) v(xdut.gm_p) v(xdut.xgm.vloc) V(XDUT.XSW.XA.D) v(xother.a.b) )"
    assert loss.flat_probes(text) == ("set waves = ( i(vdd) v(if_p) v(xdut.gm_p) v(xdut.xgm_vloc) "
                                      "V(XDUT.XSW_XA_D) v(xother.a.b) )")


def test_include_of_the_bench_is_inlined(tmp_path):
    (tmp_path / "probes.inc").write_text("* probes.inc    waves\n.control\nset waves = ( v(xdut.xgm.vloc) )\n.endc\n")
    (tmp_path / "cell.spice").write_text(".subckt mixer\n.ends mixer\n")
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench.sp    with probes\n.include probes.inc\n.include absent.inc\n")
    assert loss.bench_includes(bench) == [(tmp_path / "probes.inc").resolve()]

    deck = f"* bench.sp\n.include {tmp_path / 'cell.spice'}\n.include {tmp_path / 'probes.inc'}\n.end\n"
    text = loss.flat_probes(loss.inlined(deck, loss.bench_includes(bench)))
    assert text == (f"* bench.sp\n.include {tmp_path / 'cell.spice'}\n* probes.inc    waves\n.control\n"
                    "set waves = ( v(xdut.xgm_vloc) )\n.endc\n.end\n")
    with pytest.raises(LossError, match=r"no \.include of .*probes\.inc"):
        loss.inlined("* bench.sp\n.end\n", [tmp_path / "probes.inc"])


def test_whole_top_deck_carries_the_probes_flattened(tmp_path):
    drive = (ROOT / "benches" / "drive.inc").resolve()
    whole = loss.deck("whole top cell", *SS, CELLS, tmp_path, BENCH)
    assert f".include {(tmp_path / 'mixer.spice').resolve()}" in whole
    assert "v(xdut.xgm_vloc)" in whole and "xgm.vloc" not in whole
    assert f".include {drive}" not in whole
    assert ngspice.ONE_THREAD.search(whole)

    schematic = loss.deck("schematic", *SS, CELLS, tmp_path, BENCH)
    assert f".include {drive.as_posix()}" in schematic
    assert f".include {(CELLS / 'mixer_gm.spice').resolve()}" in schematic
    assert "xgm_vloc" not in schematic


# ------------------------------------------------------------------------------
# Losses and their agreement
# ------------------------------------------------------------------------------

GAINS = {"schematic": 12.0, "mixer_gm": 11.0, "mixer_switch": 11.5, "mixer_load": 12.0}


@pytest.mark.parametrize("three, agrees", [(10.21, True), (10.19, False), (10.79, True), (10.81, False)])
def test_cell_losses_agree_within_the_limit(three, agrees):
    # The single-cell losses sum to 1.5 dB, so three cells at 10.5 dB give no difference
    found = loss.agreement(results(dict(GAINS, **{"three cells": three})), *SS)
    assert found["sum_db"] == pytest.approx(1.5)
    assert found["difference_db"] == pytest.approx(12.0 - three - 1.5)
    assert found["agrees"] is agrees
    assert loss.AGREEMENT_DB == 0.3


def test_failed_run_gives_no_loss():
    found = results(dict(GAINS, **{"three cells": 10.5, "mixer_switch": None}))
    assert loss.loss(found, "mixer_gm", *SS) == pytest.approx(1.0)
    assert loss.loss(found, "mixer_switch", *SS) is None
    assert loss.agreement(found, *SS) is None

    reference = results(dict(GAINS, **{"three cells": 10.5, "schematic": None}))
    assert all(loss.loss(reference, variant, *SS) is None for variant in loss.CELLS + ("three cells",))


# ------------------------------------------------------------------------------
# Runs through the pool, with the runner replaced
# ------------------------------------------------------------------------------

RUN_GAINS = {"schematic": 11.883, "mixer_gm": 10.436, "mixer_switch": 11.319, "mixer_load": 11.907,
             "three cells": 9.884, "whole top cell": 9.047}


def runner(failing):
    seen = []

    def run(text, folder, corner, vdd):
        name = Path(folder).name
        seen.append((name, text))
        if name in failing:
            raise failing[name]
        variant = {loss.run_name(variant, corner, vdd): variant for variant in loss.VARIANTS}[name]
        return figures(RUN_GAINS[variant] - (0.45 if corner == "tt" else 0.0))

    return run, seen


def test_failed_runs_are_reported_failed_and_never_as_a_gain(tmp_path):
    run, seen = runner({
        "mixer_gm_ss_1.08": measure.MeasureError("tran.txt: v(xdut.gm_n) moved 2.000 mV; the bias has not settled"),
        "schematic_tt_1":   ngspice.SimulationError("run.sp: ngspice exited with 1"),
    })
    found = loss.gains(CELLS, tmp_path / "extracted", tmp_path / "runs", jobs=2, run=run, bench=BENCH)

    assert len(seen) == 12
    assert list(found) == [(variant, corner, vdd) for corner, vdd in loss.POINTS for variant in loss.VARIANTS]
    assert sorted(key[0] + " " + key[1] for key in loss.failures(found)) == ["mixer_gm ss", "schematic tt"]
    assert found[("mixer_gm", *SS)].reason.endswith("the bias has not settled")
    assert found[("mixer_switch", *SS)].figures["vcg_db"] == 11.319

    table = loss.gain_table(found).splitlines()
    gm = next(line for line in table if line.startswith("| ss 1.08 V | mixer_gm |"))
    assert gm.startswith("| ss 1.08 V | mixer_gm | failed | failed | failed | failed | failed: ")
    assert "the bias has not settled" in gm
    for line in (line for line in table if line.startswith("| tt 1 V |")):
        assert line.split(" | ")[5] == "failed"
        assert "0.000" not in line

    agreement = loss.agreement_table(found).splitlines()
    assert agreement[2] == "| ss 1.08 V | failed | failed | failed | failed |"
    assert agreement[3] == "| tt 1 V | failed | failed | failed | failed |"

    text = loss.report(found, [loss.capacitance(CASES / "pairs_larger_later.spice", "mixer_load")], "abc1234")
    assert "| ss 1.08 V | mixer_gm | failed |" in text
    assert "failed: run.sp: ngspice exited with 1" in text
    assert "| ss 1.08 V | mixer_switch | 11.319 | 7.719 | 1.380 | 0.564 | done |" in text


def test_whole_top_run_gets_the_flat_probes(tmp_path):
    run, seen = runner({})
    loss.gains(CELLS, tmp_path, tmp_path / "runs", points=[SS], variants=["whole top cell"], jobs=1, run=run,
               bench=BENCH)
    assert [name for name, _ in seen] == ["whole_top_cell_ss_1.08"]
    assert "v(xdut.xgm_vloc)" in seen[0][1]


# ------------------------------------------------------------------------------
# Report and command
# ------------------------------------------------------------------------------

def test_report_names_command_commit_and_sections():
    found = {}
    for point in loss.POINTS:
        found.update(results(dict(GAINS, **{"three cells": 10.19, "whole top cell": 9.0}), *point))
    capacitances = [loss.capacitance(CASES / "pairs_larger_first.spice", "mixer_gm")]
    text = loss.report(found, capacitances, "abc1234 with uncommitted changes")
    lines = text.splitlines()
    assert lines[0] == "# Gain lost to the extracted layout"
    assert lines[2].startswith("Generated by `alymixsizer loss` (make loss) at commit abc1234 with uncommitted "
                               "changes; edit")
    assert [line for line in lines if line.startswith("## ")] == [
        "## 1 Conversion gain", "## 2 Sum of the cell losses", "## 3 Extracted capacitance"]
    assert "| ss 1.08 V | 1.500 | 1.810 | +0.310 | no |" in lines
    assert "| out_p to rf_n | net to net | 3.500 |" in lines
    assert "| out_p to vss | ground | 0.900 |" in lines
    assert "holds 4.40 fF between distinct nets" in text
    assert "Between pieces of one net it holds 0.25 fF." in text


def test_revision_outside_a_repository_fails(tmp_path):
    with pytest.raises(LossError, match="git rev-parse"):
        loss.revision(tmp_path)
    assert re.fullmatch(r"[0-9a-f]{7,}( with uncommitted changes)?", loss.revision(ROOT))


def _extracted(folder):
    folder.mkdir()
    for cell in loss.CELLS + (loss.TOP,):
        (folder / f"{cell}.spice").write_text((CASES / "pairs_larger_later.spice").read_text())
    return folder


def outcome(argv, capsys):
    code = main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_command_writes_the_report_and_fails_on_a_failed_run(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    run, _ = runner({"three_cells_tt_1": ngspice.SimulationError("run.sp: ngspice exited with 1")})
    monkeypatch.setattr(loss, "conversion", run)
    extracted = _extracted(tmp_path / "extracted")
    out = tmp_path / "loss.md"

    code, stdout, stderr = outcome(["loss", "--extracted", str(extracted), "--folder", str(tmp_path / "build"),
                                    "--out", str(out), "--jobs", "2"], capsys)
    assert code == 1
    assert "1 of 12 gain runs failed" in stderr
    assert "| tt 1 V | three cells | failed | failed | failed | failed | failed: run.sp: ngspice exited with 1 |" \
        in stdout
    assert stdout.endswith(f"wrote {out}\n")
    text = out.read_text()
    assert f"`alymixsizer loss --extracted {extracted}` (make loss)" in text
    assert "| tt 1 V | failed | failed | failed | failed |" in text


def test_command_passes_when_every_run_does(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(loss, "conversion", runner({})[0])
    code, stdout, stderr = outcome(["loss", "--extracted", str(_extracted(tmp_path / "extracted")),
                                    "--folder", str(tmp_path / "build"), "--out", str(tmp_path / "loss.md")], capsys)
    assert code == 0
    assert stderr == ""
    assert "| ss 1.08 V | whole top cell | 9.047 | 5.447 | 1.380 | 2.836 | done |" in stdout


def test_command_with_a_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    extracted = _extracted(tmp_path / "extracted")
    (extracted / "mixer_switch.spice").unlink()
    code, _, stderr = outcome(["loss", "--extracted", str(extracted), "--out", str(tmp_path / "loss.md")], capsys)
    assert code == 2
    assert f"{extracted / 'mixer_switch.spice'}: cannot be read" in stderr
    assert not (tmp_path / "loss.md").exists()
