"""The balanced decks are their single-ended twins with the device under test and its output changed."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Whole-line changes from a single-ended deck to its balanced twin
LINES = {
    "xdut rf_in rf_out iref bias_en pre vdd vss 0 lna_rf": "xdut rf_in out_p out_n ct iref bias_en pre vdd vss 0 lna_rf_bal",
    "xdut rf_in out iref bias_en pre vdd vss 0 lna_rf": "xdut rf_in out_p out_n ct iref bias_en pre vdd vss 0 lna_rf_bal",
    "xdut rf_in out iref clk en rst_n rdy vdd vss 0 selkie_lna":
        "xdut rf_in out_p out_n ct iref clk en rst_n rdy vdd vss 0 selkie_lna_bal",
    "xmix rf_out vdd_mix vss mixer_load": "xmix out_p out_n ct vdd_mix vss mixer_load_bal",
    "xmix out vdd_mix vss mixer_load": "xmix out_p out_n ct vdd_mix vss mixer_load_bal",
    ".include ../../spice/lna_rf.spice": ".include ../../spice/lna_rf_bal.spice",
    ".include ../../spice/selkie_lna.spice": ".include ../../spice/selkie_lna_bal.spice",
    ".include ../common/mixer_load.spice": ".include ../common/mixer_load_bal.spice",
    "noise v(rf_out) vemf lin 176 0.5e9 4e9": "noise v(out_p,out_n) vemf lin 176 0.5e9 4e9",
}
# Changes inside a line
WORDS = {
    "v(rf_out)/v(emf)": "(v(out_p)-v(out_n))/v(emf)",
    " v(out) ": " v(out_p) v(out_n) ",
    "xrf.xl2.lcoil": "xrf.xbalun.lpri",
}

TWINS = [("compress/compress.sp", "compress.sp"), ("supply/supply.sp", "supply.sp"),
         ("model/model_ac.sp", "model_ac.sp"), ("model/model_ramp.sp", "model_ramp.sp"),
         ("model/model_wake.sp", "model_wake.sp")]


def balanced_twin(text):
    lines = text.splitlines()
    first = lines[0].replace("selkie-lna ", "selkie-lna balanced ", 1)
    out = [first]
    for line in lines[1:]:
        line = LINES.get(line, line)
        for old, new in WORDS.items():
            line = line.replace(old, new)
        out.append(line)
    return out


@pytest.mark.parametrize("single, balanced", TWINS)
def test_balanced_deck_follows_its_twin(single, balanced):
    expected = balanced_twin((ROOT / "benches" / single).read_text())
    got = (ROOT / "benches" / "balanced" / balanced).read_text().splitlines()
    assert got == expected


def test_a_step_changed_in_one_deck_is_seen():
    text = (ROOT / "benches" / "compress" / "compress.sp").read_text()
    assert balanced_twin(text.replace("63.2456m", "63.2457m")) != \
        (ROOT / "benches" / "balanced" / "compress.sp").read_text().splitlines()
