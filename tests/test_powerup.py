import re
from pathlib import Path

import pytest

from cureg import spice
from cureg.rules import ROOT
from cureg.study import macrohold, powerup

# Measurement lines of the together_fast run of
#   python -m cureg.study.powerup --corner typ --workers 4
# on build/extracted/cureg_reg8.spice, where the macro powered up storing 0xFF.
LOG = (ROOT / "tests" / "cases" / "powerup_typ.log").read_text()
VDD = 1.2


def levels(word, low=0.0, high=VDD, spread=0.0):
    """Measured figures of a word, Q[7] first, each Q from its level less to more spread."""
    found = {"vdd_v": VDD}
    for k in range(8):
        level = high if word[7 - k] == "1" else low
        found |= {f"q{k}_min": level - spread, f"q{k}_max": level + spread}
    return found


# LOG AND WORD

def test_log_of_the_typ_run():
    found = powerup.figure.parsed(LOG, powerup.NAMES, "typ log", powerup.PowerupError)
    assert powerup.word(found, "typ") == "11111111"


@pytest.mark.parametrize("old, new, says", [
    ("q3_max              =  1.200000e+00", "q3_max = 1.2O0000e+00", "no value for q3_max"),
    ("vdd_v               =  1.200000e+00 at=  2.995000e-08", "", "no value for vdd_v"),
    ("q5_min   ", "q5_min = 1.2\nq5_min   ", "q5_min printed twice")])
def test_garbled_log(old, new, says):
    assert old in LOG
    with pytest.raises(powerup.PowerupError, match=says):
        powerup.figure.parsed(LOG.replace(old, new, 1), powerup.NAMES, "log", powerup.PowerupError)


@pytest.mark.parametrize("word", ["10100101", "01011010"])
def test_word_is_read_q7_first(word):
    assert powerup.word(levels(word), "case") == word


# a Q just inside its rail's band holds it, one just past holds neither
@pytest.mark.parametrize("low, high, word", [
    (0.1 * VDD - 1e-4, VDD, "00000000"), (0.0, 0.9 * VDD + 1e-4, "11111111")])
def test_just_inside_the_band(low, high, word):
    found = levels(word, low, high)
    assert powerup.word(found, "case") == word


@pytest.mark.parametrize("found", [levels("00000000", low=0.1 * VDD + 1e-4),
                                   levels("11111111", high=0.9 * VDD - 1e-4),
                                   levels("00000000", spread=0.7)])
def test_a_q_between_the_bands_fails(found):
    with pytest.raises(powerup.PowerupError, match="holds neither rail"):
        powerup.word(found, "case")


# JUDGEMENT

@pytest.mark.parametrize("words, starts, count", [
    (["11111111"], {"cureg_bit_1": "x", "cureg_reg8": "xxxxxxxx"}, 0),
    (["11111111"], {"cureg_bit_1": "0", "cureg_reg8": "00000000"}, 16),
    (["00000000"], {"cureg_bit_1": "1", "cureg_reg8": "xxxxxxxx"}, 8),
    (["11100111", "00000000"], {"cureg_bit_1": "x", "cureg_reg8": "0000000z"}, 5),
    (["00000001"], {"cureg_bit_1": "x", "cureg_reg8": "10000000"}, 2)])
def test_mismatches(words, starts, count):
    assert powerup.mismatches(words, starts) == count


@pytest.mark.parametrize("text, says", [
    ("BIT = x\n", "no single MACRO line"),
    ("BIT = x\nMACRO = xxxxxxx\n", "no single MACRO line of 8 levels"),
    ("BIT = 2\nMACRO = xxxxxxxx\n", "no single BIT line"),
    ("BIT = x\nBIT = 0\nMACRO = xxxxxxxx\n", "no single BIT line")])
def test_garbled_model_output(text, says):
    with pytest.raises(powerup.PowerupError, match=says):
        powerup.read_starts(text)


def test_model_starts_of_a_made_up_model(tmp_path):
    bit = tmp_path / "bit.v"
    bit.write_text("module cureg_bit_1 (D, CLK, ISO, Q, CTRL);\n  input D, CLK, ISO;\n  output Q, CTRL;\n"
                   "  reg state;\n  initial state = 1'b1;\n  assign Q = state;\n  assign CTRL = state & !ISO;\n"
                   "endmodule\n")
    macro = tmp_path / "macro.v"
    macro.write_text("module cureg_reg8 (D, CLK, ISO, Q, CTRL);\n  input [7:0] D;\n  input CLK, ISO;\n"
                     "  output [7:0] Q, CTRL;\n  reg [7:0] state;\n  initial state = 8'b10100000;\n"
                     "  assign Q = state;\n  assign CTRL = state;\nendmodule\n")
    starts = powerup.model_starts(tmp_path / "run", {"cureg_bit_1": bit, "cureg_reg8": macro})
    assert starts == {"cureg_bit_1": "1", "cureg_reg8": "10100000"}


def test_a_model_that_does_not_compile_fails(tmp_path):
    bit = tmp_path / "bit.v"
    bit.write_text("module cureg_bit_1 (D, CLK, ISO, Q, CTRL);\n")
    with pytest.raises(powerup.PowerupError, match="iverilog exited"):
        powerup.model_starts(tmp_path / "run", {"cureg_bit_1": bit, "cureg_reg8": powerup.MODELS["cureg_reg8"]})
    with pytest.raises(powerup.PowerupError, match="none.v: missing"):
        powerup.model_starts(tmp_path / "run", {"cureg_bit_1": tmp_path / "none.v",
                                                "cureg_reg8": powerup.MODELS["cureg_reg8"]})


# DECKS

@pytest.mark.parametrize("order, vdd, vddh", [
    ("together", "PWL(0 0 10n {vdd})", "PWL(0 0 10n {vddh})"),
    ("vddh_first", "PWL(0 0 10n 0 20n {vdd})", "PWL(0 0 10n {vddh})"),
    ("vdd_first", "PWL(0 0 10n {vdd})", "PWL(0 0 10n 0 20n {vddh})")])
def test_supplies_ramp_from_zero_in_order(order, vdd, vddh):
    case = powerup.Case("fast", order)
    text = powerup.deck(case, "* header", "macro.spice")
    assert f"VDD vdd 0 {vdd}" in text and f"VDDH vddh 0 {vddh}" in text
    assert "RISO vddh iso 1000" in text and "X0 0 0 0 0 0 0 0 0 0 iso q0 " in text
    stop = case.stop
    assert stop == (40 if order != "together" else 30)
    assert re.search(rf"\.meas tran q7_min min v\(q7\) from={stop - 5:.4f}n to={stop:.4f}n", text)
    assert len(powerup.CASES) == 6


# COMMAND LINE

def fake_macro(tmp_path):
    lines = [f".subckt cureg_reg8 {' '.join(macrohold.PORTS)}", "C1 xb0_qf VSS 1f", ".ends"]
    path = tmp_path / "macro.spice"
    path.write_text("\n".join(lines) + "\n")
    return ["--corner", "typ", "--folder", str(tmp_path), "--netlist", str(path)]


def test_main_compares_every_case_with_the_models(tmp_path, monkeypatch, capsys):
    def run(text, folder, expect):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.log").write_text(LOG)
        return {}
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(powerup, "model_starts", lambda folder: {"cureg_bit_1": "0", "cureg_reg8": "0xxxxxxx"})
    assert powerup.main(fake_macro(tmp_path) + ["--workers", "2"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "mismatches = 54" and out[1].startswith("core_s = ")
    assert all(line.startswith("* ") for line in out[2:])
    assert sum("powered up storing 11111111" in line for line in out) == 6


def test_main_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    def failed(text, folder, expect):
        raise spice.SpiceError("ngspice exited with 1; see run.log")
    monkeypatch.setattr(spice, "run", failed)
    monkeypatch.setattr(powerup, "model_starts", lambda folder: {"cureg_bit_1": "x", "cureg_reg8": "xxxxxxxx"})
    assert powerup.main(fake_macro(tmp_path)) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_main_fails_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", None)
    assert powerup.main(["--corner", "typ", "--folder", str(tmp_path), "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert powerup.main(["--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
