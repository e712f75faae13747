import math

import pytest

from dibsize import spice

from benches import built

SUPPLY = {"vdd": 3.3}
LOADS = ["10u", "1m"]
BAND = (10.0, 100e3)


def spectrum(path):
    """Frequencies and output noise densities from a wrdata file of onoise_spectrum, checked to span the band."""
    if not path.is_file():
        raise ValueError(f"{path}: no spectrum was written")
    frequencies, densities = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            frequency, density = map(float, words)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a frequency and a density: {line.strip()!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(density) and density >= 0):
            raise ValueError(f"{path}:{number}: not a finite frequency and density: {line.strip()!r}")
        if frequencies and frequency <= frequencies[-1]:
            raise ValueError(f"{path}:{number}: the frequency {frequency:g} Hz does not rise")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 2 or not all(math.isclose(ends, edge, rel_tol=1e-6)
                                       for ends, edge in zip((frequencies[0], frequencies[-1]), BAND)):
        raise ValueError(f"{path}: the spectrum does not span {BAND[0]:g} Hz to {BAND[1]:g} Hz")
    return frequencies, densities


def integrated_uvrms(path):
    frequencies, densities = spectrum(path)
    power = sum((high - low) * (first ** 2 + second ** 2) / 2
                for low, high, first, second in zip(frequencies, frequencies[1:], densities, densities[1:]))
    return math.sqrt(power) * 1e6


@pytest.fixture(scope="module")
def bench(root, tmp_path_factory):
    return spice.run(built(root, "build/benches/noise.spice"), tmp_path_factory.mktemp("noise"),
                     ["vn_uvrms", "bandgap_uvrms"], params=SUPPLY, counts={"vn_uvrms": len(LOADS)})


@pytest.fixture(scope="module")
def spectra(root, tmp_path_factory):
    built(root, "build/netlist/ldo.spice")
    folder = tmp_path_factory.mktemp("spectra")
    spice.run(root / "tests" / "cases" / "regulator_noise_spectrum.spice", folder, [], params=SUPPLY)
    return folder


# second check of the bench's integrated noise, tt, 27 C, 3.3 V

def test_integrated_noise_against_the_written_spectrum(bench, spectra):
    integrated = [integrated_uvrms(spectra / f"spectrum_{load}") for load in LOADS]
    assert bench["vn_uvrms"] == pytest.approx(integrated, rel=0.02)


def test_bandgap_share_stays_under_the_total(bench):
    assert 0 < bench["bandgap_uvrms"] < min(bench["vn_uvrms"])


# reading the written spectrum

def test_flat_spectrum_integrates_exactly(tmp_path):
    path = tmp_path / "flat"
    path.write_text("".join(f" {frequency:e}  1.000000e-08\n" for frequency in (10.0, 100.0, 1e3, 1e4, 1e5)))
    assert integrated_uvrms(path) == pytest.approx(1e-8 * math.sqrt(BAND[1] - BAND[0]) * 1e6, rel=1e-9)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(ValueError, match="no spectrum was written"):
        integrated_uvrms(tmp_path / "spectrum_10u")


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "spectrum_10u"
    path.write_text(" 1.000000e+01  3.341807e-05\n 1.584893e+01  3.3418x7e-05\n")
    with pytest.raises(ValueError, match=":2: not a frequency and a density"):
        integrated_uvrms(path)


def test_non_finite_spectrum_fails(tmp_path):
    path = tmp_path / "spectrum_10u"
    path.write_text(" 1.000000e+01  nan\n 1.000000e+05  3.341807e-05\n")
    with pytest.raises(ValueError, match=":1: not a finite frequency and density"):
        integrated_uvrms(path)


def test_short_spectrum_fails(tmp_path):
    path = tmp_path / "spectrum_10u"
    path.write_text(" 1.000000e+01  3.341807e-05\n 1.000000e+04  1.000000e-06\n")
    with pytest.raises(ValueError, match="does not span"):
        integrated_uvrms(path)


def test_empty_spectrum_fails(tmp_path):
    path = tmp_path / "spectrum_10u"
    path.write_text("")
    with pytest.raises(ValueError, match="does not span"):
        integrated_uvrms(path)
