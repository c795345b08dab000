"""The lna_core_look bench's figures held to a hand calculation on a stand-in cell.

The stand-in puts a known load on RFIN (300 ohm in parallel with switched
capacitors), a known gain and offset on LNAOUT, and a known resistor on VDD,
so every figure the bench prints can be worked out here with complex numbers.
The switches are level 1 MOS of 0.014 ohm, which the hand calculation leaves
out. ngspice's own sw element is no use here, because AC analysis saw it open
whatever its control voltage was.
"""
import math
import re
import subprocess

import numpy as np
import pytest

from baflin.design import ROOT

DECK = ROOT / "benches" / "lna_core_look.sp"
GRID = np.arange(470e6, 880e6 + 1, 10e6)

# bench's source side, as written in the deck
SOURCE = {"block": 100e-9, "lg": 22e-9, "lg_r": 1.73, "bond": 1e-9, "bond_r": 0.1, "pad": 100e-15}
STUB = {"r": 300.0, "c0": 1.0e-12, "gain": 3.0, "offset": 0.5, "iref_r": 10e3, "load": 1200.0}


def stand_in(c1, c2):
    return f"""
.subckt lna_core VDD VSS RFIN LNAOUT SW1 SW2 IREF
RIN RFIN VSS {STUB['r']}
C0 RFIN VSS {STUB['c0']}
C1 RFIN A1 {c1}
M1 A1 SW1 VSS VSS switch W=100m L=1u
C2 RFIN A2 {c2}
M2 A2 SW2 VSS VSS switch W=100m L=1u
RIREF IREF RFIN {STUB['iref_r']}
EGAIN AMP VSS RFIN VSS {STUB['gain']}
VOFFSET LNAOUT AMP {STUB['offset']}
RLOAD VDD VSS {STUB['load']}
.model switch nmos level=1 vto=0.5 kp=1m
.ends lna_core
"""


def run_deck(tmp_path, cell_text):
    text = DECK.read_text().replace("{vdd}", "1.2")
    title, rest = text.split("\n", 1)
    deck = tmp_path / "look.sp"
    deck.write_text(title + "\n" + cell_text + rest)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^([a-z0-9_]+) = (\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return run, figures


def hand_s11(c_total):
    w = 2 * math.pi * GRID
    load = 1 / (1 / STUB["r"] + 1j * w * (c_total + SOURCE["pad"]))
    zin = (1 / (1j * w * SOURCE["block"]) + 1j * w * (SOURCE["lg"] + SOURCE["bond"])
           + SOURCE["lg_r"] + SOURCE["bond_r"] + load)
    return 20 * np.log10(np.abs((zin - 50) / (zin + 50))), load


def band(s11):
    deepest = int(np.argmin(s11))
    if s11[deepest] > -10:
        return None
    low = high = deepest
    while low > 0 and s11[low - 1] <= -10:
        low -= 1
    while high < len(s11) - 1 and s11[high + 1] <= -10:
        high += 1
    return GRID[low] / 1e6, GRID[high] / 1e6


def expected(c1, c2):
    settings = {"low": STUB["c0"] + c1 + c2, "mid": STUB["c0"] + c1, "high": STUB["c0"]}
    curves = {name: hand_s11(c)[0] for name, c in settings.items()}
    best = np.minimum.reduce(list(curves.values()))
    worst = int(np.argmax(best))
    _, load_low = hand_s11(settings["low"])
    w = 2 * math.pi * GRID
    divider = load_low / (50 + 1 / (1j * w * SOURCE["block"]) + 1j * w * (SOURCE["lg"] + SOURCE["bond"])
                          + SOURCE["lg_r"] + SOURCE["bond_r"] + load_low)
    gain_500 = 20 * math.log10(STUB["gain"] * abs(divider[3]))
    rfin_dc = 20e-6 * STUB["r"]
    return curves, best[worst], GRID[worst] / 1e6, gain_500, rfin_dc


def same_reflection(printed_db, hand_db):
    """Compared as |S11| rather than dB, because dB runs away near a perfect match."""
    return abs(10 ** (printed_db / 20) - 10 ** (hand_db / 20)) < 2e-3


@pytest.mark.parametrize("c1, c2", [(0.5e-12, 1.0e-12), (1.0e-12, 0.5e-12)])
def test_figures_match_the_hand_calculation(tmp_path, c1, c2):
    run, figures = run_deck(tmp_path, stand_in(c1, c2))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    curves, worst_db, worst_mhz, gain_500, rfin_dc = expected(c1, c2)

    for name, curve in curves.items():
        for spot in (470, 550, 630, 700, 760, 800, 880):
            index = int(round((spot - 470) / 10))
            assert same_reflection(figures[f"s11_{name}_{spot}"], curve[index]), (name, spot)
        edges = band(curve)
        if edges is None:
            assert f"s11_{name}_band_low_mhz" not in figures
        else:
            assert figures[f"s11_{name}_band_low_mhz"] == edges[0]
            assert figures[f"s11_{name}_band_high_mhz"] == edges[1]

    assert same_reflection(figures["s11_best_worst_db"], worst_db)
    assert figures["s11_best_worst_mhz"] == worst_mhz
    assert figures["av_500_db"] == pytest.approx(gain_500, abs=0.02)
    assert figures["rfin_v"] == pytest.approx(rfin_dc, rel=1e-3)
    assert figures["lnaout_v"] == pytest.approx(STUB["offset"] + STUB["gain"] * rfin_dc, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(1.2 / STUB["load"] * 1e3 + 0.02, rel=1e-3)


def test_stand_in_has_bands_in_both_orders():
    # the two orders must pick different settings as best somewhere, or the swap tests nothing
    first, _, _, _, _ = expected(0.5e-12, 1.0e-12)
    second, _, _, _, _ = expected(1.0e-12, 0.5e-12)
    assert band(first["mid"]) != band(second["mid"])
    assert all(band(curve) is not None for curve in first.values())


def test_missing_cell_fails(tmp_path):
    run, figures = run_deck(tmp_path, "")
    failed = run.returncode != 0 or re.search(r"error", run.stdout + run.stderr, re.IGNORECASE)
    assert failed
    assert "av_500_db" not in figures or math.isnan(figures["av_500_db"]) or run.returncode != 0
