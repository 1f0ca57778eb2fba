"""Spectrum figure tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spectrum  # noqa: E402


def tone(n, cycles, amplitude=1.0, phase=0.3):
    t = np.arange(n)
    return amplitude * np.sin(2 * np.pi * cycles * t / n + phase)


def dbc_amplitude(dbc):
    return 10 ** (dbc / 20)


def test_third_harmonic_at_minus_70_dbc_gives_70_db():
    print("sine in bin 31 of 64 with its third harmonic at -70 dBc")
    record = tone(64, 31) + tone(64, 93, dbc_amplitude(-70), 1.1)
    assert spectrum.sfdr_db(record) == pytest.approx(70.0, abs=0.1)


def test_harmonic_folds_to_the_expected_bin():
    print("third harmonic of bin 31 in 64 points folds to bin 29")
    assert spectrum.harmonic_bins(31, 64, 3) == [2, 29]
    power = spectrum.power_spectrum(tone(64, 31) + tone(64, 93, 1e-3))
    assert int(np.argsort(power)[-2]) == 29


def test_long_record_and_amplitude_scale():
    print("4096 points, tone of 0.5 V amplitude reads 0.125 V^2 in its bin")
    record = 0.5 * tone(4096, 1901) + tone(4096, 3 * 1901, 0.5 * dbc_amplitude(-80))
    power = spectrum.power_spectrum(record)
    assert power[1901] == pytest.approx(0.125, rel=1e-9)
    assert spectrum.sfdr_db(record) == pytest.approx(80.0, abs=0.1)


def test_worst_spur_is_picked_in_either_order():
    print("spurs at -70 and -80 dBc, placed both ways round")
    first = tone(64, 31) + tone(64, 5, dbc_amplitude(-70)) + tone(64, 11, dbc_amplitude(-80))
    second = tone(64, 31) + tone(64, 5, dbc_amplitude(-80)) + tone(64, 11, dbc_amplitude(-70))
    assert spectrum.sfdr_db(first) == pytest.approx(70.0, abs=0.1)
    assert spectrum.sfdr_db(second) == pytest.approx(70.0, abs=0.1)


def test_nyquist_spur_is_not_doubled():
    print("spur in the Nyquist bin of an even record")
    n = 64
    alternating = 1e-3 * (-1.0) ** np.arange(n)
    record = tone(n, 31) + alternating
    expected = 10 * np.log10(0.5 / 1e-6)
    assert spectrum.sfdr_db(record) == pytest.approx(expected, abs=0.01)


def test_offset_is_ignored():
    print("a DC offset changes neither figure")
    record = tone(64, 31) + tone(64, 93, dbc_amplitude(-70))
    assert spectrum.sfdr_db(record + 0.4) == pytest.approx(spectrum.sfdr_db(record), abs=1e-9)
    assert spectrum.sndr_db(record + 0.4) == pytest.approx(spectrum.sndr_db(record), abs=1e-9)


def test_sndr_of_added_noise():
    print("fixed-seed noise scaled to 50 dB below the tone")
    n = 4096
    cycles = 1901
    signal = tone(n, cycles, 0.9)
    noise = np.random.default_rng(7).standard_normal(n)
    noise -= noise.mean()
    basis = np.exp(2j * np.pi * cycles * np.arange(n) / n)
    noise -= 2 * np.real(basis * np.vdot(basis, noise)) / n
    target = 0.9**2 / 2 / 10 ** (50 / 10)
    noise *= np.sqrt(target / np.mean(noise**2))
    sndr = spectrum.sndr_db(signal + noise, cycles)
    assert sndr == pytest.approx(50.0, abs=0.01)
    assert spectrum.enob(sndr) == pytest.approx((50.0 - 1.76) / 6.02, abs=1e-3)
    assert spectrum.sfdr_db(signal + noise, cycles) > sndr


def test_sfdr_sign_and_named_bin():
    print("figures are positive and follow a named signal bin")
    record = tone(64, 31) + tone(64, 9, 0.1)
    assert spectrum.sfdr_db(record) == pytest.approx(20.0, abs=0.01)
    assert spectrum.sfdr_db(record, 9) == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("bad", [
    [1.0, 2.0, 3.0],
    np.append(tone(63, 31), np.nan),
    np.append(tone(63, 31), np.inf),
    np.ones((8, 8)),
    ["a"] * 64,
])
def test_bad_records_fail(bad):
    print("a record that is short, not finite, not flat or not numeric")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr_db(bad)


def test_signal_bin_out_of_range_fails():
    print("a named signal bin at DC or past Nyquist")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr_db(tone(64, 31), 0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(64, 31), 40)
