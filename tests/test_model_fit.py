# -----------------------------------------------------------------------------
# test_model_fit.py  Known-answer tests of the model's fit
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402
from fit import FitError  # noqa: E402


# -----------------------------------------------------------------------------
# Ring
# -----------------------------------------------------------------------------

def true_period(cb, fb):
    # period rises with the switched units, 2.4 ps a band unit and 3.5 fs a fine unit
    band_units, fine_units = 127 - np.asarray(cb), 1023 - np.asarray(fb)
    return 72e-12 + 2.4e-12 * band_units + 0.6e-12 * band_units ** 2 / 127 + 3.5e-15 * fine_units


POINTS = [(cb, 512) for cb in (127, 112, 96, 80, 64, 48, 32, 16, 0)] + [(92, 0), (92, 1023), (71, 0), (71, 1023)]


def test_ring_fit_known_surface():
    points = [(cb, fb, 1 / true_period(cb, fb)) for cb, fb in POINTS]
    ring = fit.fit_ring(points)
    for cb, fb in [(92, 300), (71, 900), (100, 512), (5, 1023)]:
        assert fit.ring_frequency_model(ring, cb, fb) == pytest.approx(1 / true_period(cb, fb), rel=1e-6)
    # fine step at band 92: 3.5 fs a unit on a 156 ps period is about 0.14 MHz a code
    step = (fit.ring_frequency_model(ring, 92, 768) - fit.ring_frequency_model(ring, 92, 256)) / 512
    expected = (1 / true_period(92, 768) - 1 / true_period(92, 256)) / 512
    assert step == pytest.approx(expected, rel=1e-4)
    assert step > 0


def test_band_for_target():
    ring = fit.fit_ring([(cb, fb, 1 / true_period(cb, fb)) for cb, fb in POINTS])
    cb, fb = fit.band_for(ring, 6.4e9)
    assert fit.ring_frequency_model(ring, cb, fb) == pytest.approx(6.4e9, rel=1e-6)
    assert 0 <= fb <= 1023


@pytest.mark.parametrize("points", [
    [(127, 512, 1e10)] * 5,
    [(cb, fb, -1e9) for cb, fb in POINTS],
    [(cb, fb, float("nan")) for cb, fb in POINTS],
    [(cb, 512, 1 / true_period(cb, 512 + 0 * cb)) for cb in range(0, 128, 16)],
], ids=["too-few", "negative", "nan", "no-fine-points"])
def test_ring_fit_rejects(points):
    with pytest.raises(FitError):
        fit.fit_ring(points)


def test_ring_fit_rejects_falling_fine():
    points = [(cb, fb, 1 / true_period(cb, 1023 - fb)) for cb, fb in POINTS]
    with pytest.raises(FitError):
        fit.fit_ring(points)


# -----------------------------------------------------------------------------
# DTC
# -----------------------------------------------------------------------------

WEIGHTS = 0.47e-12 * 2.0 ** np.arange(10) * (1 + 0.01 * np.arange(10))


def table(codes, t0=84e-12, bow=-3e-12):
    codes = np.asarray(codes)
    bits = np.stack([(codes >> bit) & 1 for bit in range(10)], axis=-1)
    return t0 + bits @ WEIGHTS + bow * (codes / 1023) ** 2


def test_dtc_fit_known_table():
    codes = np.array(fit.short_codes())
    dtc = fit.fit_dtc(codes, table(codes) * 1e12)
    np.testing.assert_allclose(dtc["weights"], WEIGHTS, rtol=1e-6)
    assert dtc["bow2"] == pytest.approx(-3e-12, rel=1e-6)
    assert dtc["residual_s"] < 1e-18
    assert fit.dtc_slope(dtc) == pytest.approx((table(1023) - table(0)) / 1023, rel=1e-9)


def test_dtc_slope_sign_of_inverted_table():
    codes = np.array(fit.short_codes())
    dtc = fit.fit_dtc(codes, table(1023 - codes) * 1e12)
    assert fit.dtc_slope(dtc) < 0


@pytest.mark.parametrize("codes, delays", [
    (np.arange(8), np.ones(8)),
    (np.arange(20), np.full(20, np.nan)),
    (np.arange(20) + 1010, np.ones(20)),
], ids=["too-few", "nan", "out-of-range"])
def test_dtc_fit_rejects(codes, delays):
    with pytest.raises(FitError):
        fit.fit_dtc(codes, delays)


def test_seed_fit_keeps_unset_bits():
    codes = np.array(fit.short_codes())
    nominal = fit.fit_dtc(codes, table(codes) * 1e12)
    seed_codes = np.array(fit.mc_codes(332))
    seed = fit.fit_dtc_with_prior(seed_codes, (table(seed_codes) + 0.5e-12) * 1e12, nominal)
    assert seed["weights"][9] == pytest.approx(nominal["weights"][9], rel=1e-9)
    assert fit.dtc_delay(seed, 200) - fit.dtc_delay(nominal, 200) == pytest.approx(0.5e-12, abs=0.05e-12)


# -----------------------------------------------------------------------------
# 1/64 tone and the worst seed
# -----------------------------------------------------------------------------

def test_tone_known_amplitude():
    gain = 332.0
    codes = np.arange(0, 400, dtype=float)
    # INL as a cosine over the visited span, one period across g codes and 0.3 ps peak,
    # which the least-squares line leaves whole
    delays = 0.47e-12 * codes + 0.3e-12 * np.cos(2 * np.pi * codes / gain)
    assert fit.tone_component(codes, delays, gain) == pytest.approx(0.3e-12, rel=0.02)
    # a straight table leaves only the rounding of the codes, under a tenth of an LSB
    assert fit.tone_component(codes, 0.47e-12 * codes, gain) < 0.05e-12


def test_tone_rejects_short_or_garbled_table():
    with pytest.raises(FitError):
        fit.tone_component(np.arange(0, 100.0), np.zeros(100), 332.0)
    with pytest.raises(FitError):
        fit.tone_component(np.array([0.0, 200, 100, 400]), np.zeros(4), 332.0)


@pytest.mark.parametrize("order", [(3, 7), (7, 3)], ids=["small-first", "large-first"])
def test_worst_seed_both_orders(order):
    codes = np.arange(0, 400, dtype=float)
    amplitudes = {3: 0.1e-12, 7: 0.4e-12}
    tables = {seed: (codes, 0.47e-12 * codes + amplitudes[seed] * np.cos(2 * np.pi * codes / 332))
              for seed in order}
    seed, tone, tones = fit.worst_by_tone(tables, 332.0)
    assert seed == 7
    assert tone == pytest.approx(0.4e-12, rel=0.02)
    with pytest.raises(FitError):
        fit.worst_by_tone({}, 332.0)


NETLIST = ".subckt dtc ckref ckdtc vdd vss\nNmpre ckb ckref vss vss nmos_lvt l=20n nfin=8\n.ends dtc\n"


class SeedRun:
    def __init__(self, folder):
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(NETLIST)


class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


@pytest.mark.parametrize("order", [(1, 2, 3, 4, 5), (5, 4, 3, 2, 1)], ids=["rising", "falling"])
def test_held_reruns_take_the_largest_first_edge_tones(monkeypatch, tmp_path, order):
    # First-edge tones rise with the seed number, held tones are largest for seed 3,
    # so seeds 5, 4 and 3 are rerun and seed 3 is the worst whatever the order.
    codes = np.arange(0, 400, dtype=float)

    def tabled(amplitude):
        return codes, 0.47e-12 * codes + amplitude * np.cos(2 * np.pi * codes / 332)

    held_amplitude = {1: 0.9e-12, 2: 0.9e-12, 3: 0.5e-12, 4: 0.2e-12, 5: 0.3e-12}
    rerun = []

    def held_table(run, netlist_text, names, seed_codes, seed, held):
        assert held and names == ["Nmpre"]
        rerun.append(seed)
        return tabled(held_amplitude[seed])

    monkeypatch.setattr(fit, "seed_table", held_table)
    screened = {seed: tabled(0.1e-12 * seed) for seed in order}
    seed, tone, tones, first, table = fit.held_worst_seed(
        SeedRun(tmp_path), screened, 332.0, lambda call, *args: Done(call(*args)))
    assert sorted(rerun) == [3, 4, 5] and sorted(tones) == [3, 4, 5] and len(first) == 5
    assert seed == 3 and tone == pytest.approx(0.5e-12, rel=0.02)
    assert first[5] == pytest.approx(0.5e-12, rel=0.02)
    assert np.allclose(table[1], tabled(0.5e-12)[1])


def test_mc_codes_span_the_pattern():
    codes = fit.mc_codes(332)
    assert codes[0] == 0 and codes[-1] == 332 and 5 in codes
    assert fit.visited_codes(332)[:3].tolist() == [332, 327, 322]


@pytest.mark.parametrize("gain", [332.0, 628.0, 787.0])
def test_mc_codes_set_every_bit_apart(gain):
    codes = set(fit.mc_codes(gain))
    width = int(gain) - int(fit.visited_codes(gain).min())
    for bit in range(10):
        pairs = [code for code in codes if code ^ (1 << bit) in codes]
        assert bool(pairs) == ((1 << bit) <= width), bit


@pytest.mark.parametrize("gain, bit", [(332.0, 2), (628.0, 2), (628.0, 9), (787.0, 5)])
def test_seed_fit_recovers_one_bit_weight(gain, bit):
    # A seed whose only change is 0.3 ps more on one bit. The fit must put it on that
    # bit, and its 1/64 tone must follow the seed's own delays, not a traded weight.
    codes = np.array(fit.short_codes())
    nominal = fit.fit_dtc(codes, table(codes) * 1e12)
    seed_codes = np.array(fit.mc_codes(gain))
    shifted = table(seed_codes) + 0.3e-12 * ((seed_codes >> bit) & 1)
    seed = fit.fit_dtc_with_prior(seed_codes, shifted * 1e12, nominal)
    change = seed["weights"] - nominal["weights"]
    assert change[bit] == pytest.approx(0.3e-12, abs=0.03e-12)
    assert np.max(np.abs(np.delete(change, bit))) < 0.05e-12
    every = np.arange(0, 1024)
    truth = table(every) + 0.3e-12 * ((every >> bit) & 1)
    assert fit.tone_component(every, fit.dtc_delay(seed, every), gain) == pytest.approx(
        fit.tone_component(every, truth, gain), abs=0.02e-12)


# -----------------------------------------------------------------------------
# Shortened bench decks
# -----------------------------------------------------------------------------

DTC_DECK = """* dtc
let edge = 0.9*vsup
* codes 0 to 6, then both ends of every 8-code block (262 codes)
let k = 0
while k < 262
  let k = k + 1
end

* supply power
"""


def test_short_dtc_deck():
    deck = fit.short_dtc_deck(DTC_DECK, [0, 5, 1023])
    assert "foreach c 0 5 1023" in deck and "while k < 262" not in deck
    assert "* supply power" in deck
    assert "stop when time > 4.1n when v(ckdtc) > $&edge" in deck and "tran 1p 6.1n" in deck
    assert "rise=2" in deck and "rise=1" not in deck and "tstop" not in deck
    with pytest.raises(FitError):
        fit.short_dtc_deck(DTC_DECK.replace("* codes 0 to 6", "* sweep"), [0])
    with pytest.raises(FitError):
        fit.short_dtc_deck(DTC_DECK.replace("let edge", "let level"), [0])


def test_short_dtc_deck_of_the_bench():
    bench = (Path(__file__).resolve().parents[1] / "benches" / "dtc.sp").read_text()
    deck = fit.short_dtc_deck(bench, [0, 512, 1023])
    assert "foreach c 0 512 1023" in deck and "while k < 262" not in deck
    assert deck.count("when v(ckdtc) > $&edge") == 1 and "power_mw" in deck
    assert deck.count("rise=2") == 2


BBPD_DECK = "let nbisect = 12\nlet polrun = first + nbisect\nwhile run le pwrrun\n  run\nend\n"


def test_short_bbpd_deck():
    deck = fit.short_bbpd_deck(BBPD_DECK, 6)
    assert "let nbisect = 6" in deck and "while run lt polrun" in deck


@pytest.mark.parametrize("broken", [
    BBPD_DECK.replace("while run le pwrrun", "while run le 9"),
    BBPD_DECK.replace("let nbisect = 12\n", ""),
    BBPD_DECK + "let nbisect = 5\n",
])
def test_short_bbpd_deck_refuses(broken):
    with pytest.raises(FitError):
        fit.short_bbpd_deck(broken, 6)


def test_short_bbpd_deck_of_the_bench():
    deck = fit.short_bbpd_deck((fit.ROOT / "benches" / "bbpd.sp").read_text(), 5)
    assert "let nbisect = 5" in deck and "while run lt polrun" in deck
