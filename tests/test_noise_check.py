import math
import re

import numpy as np
import pytest

from kotsa import cli, noise, spice
from kotsa.noise import Comparison
from kotsa.table_check import CheckError
from tests.simulate import ROOT

FIGURES = {"noise_threshold_v": 0.4966, "noise_band_low_hz": 1.122e6, "noise_band_high_hz": 2.239e8,
           "noise_density_nv": 26.67, "noise_output_mv": 2.089, "noise_step_ps": 558, "noise_sigma_mv": 0.7984,
           "transient_length_us": 17.83}
# half the update rate over the band's upper edge, as the bench sets it
FACTOR = 4


def output(figures=FIGURES):
    return "\n".join(f"{name} = {value}" for name, value in figures.items()) + "\n"


def result(corner, ratio):
    return dict(FIGURES), Comparison(corner, ratio * 1e-3, 1e-3)


@pytest.mark.parametrize("ratio, passed", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_ratio_limit_edges(ratio, passed):
    assert Comparison("tt", ratio * 2e-4, 2e-4).passed is passed
    assert noise.report([result("tt", ratio)])[1] is passed


@pytest.mark.parametrize("first, second", [(("tt", 1.02), ("ss_cold", 1.2)), (("ss_cold", 1.2), ("tt", 1.02))])
def test_the_worst_corner_decides_in_either_order(first, second):
    text, passed = noise.report([result(*first), result(*second)])
    assert not passed
    assert "worst ratio 1.200 at ss_cold" in text


@pytest.mark.parametrize("first, second", [(("tt", 0.9), ("ss_cold", 1.05)), (("ss_cold", 1.05), ("tt", 0.9))])
def test_the_worst_passing_ratio_is_named(first, second):
    text, passed = noise.report([result(*first), result(*second)])
    assert passed
    assert "worst ratio 0.900 at tt" in text


def test_no_corner_and_a_nan_fail():
    assert not noise.report([])[1]
    assert not Comparison("tt", math.nan, 1e-3).passed
    assert not Comparison("tt", 1e-3, 0.0).passed
    assert not noise.report([result("tt", math.nan)])[1]


def test_every_printed_figure_is_read():
    assert noise.read_figures(output(), "tt") == FIGURES


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_a_missing_figure_fails(name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(CheckError, match=f"printed no {name}"):
        noise.read_figures(output(figures), "tt")


@pytest.mark.parametrize("line", ["noise_output_mv = nan", "noise_output_mv = 4.8.3", "noise_output_mv = inf"])
def test_a_garbled_figure_fails(line):
    text = output({key: value for key, value in FIGURES.items() if key != "noise_output_mv"}) + line + "\n"
    with pytest.raises(CheckError, match="noise_output_mv|garbled"):
        noise.read_figures(text, "tt")


@pytest.mark.parametrize("low, high", [(2.239e8, 1.122e6), (2.239e8, 2.239e8), (0.0, 2.239e8)])
def test_an_empty_band_fails(low, high):
    with pytest.raises(CheckError, match="empty"):
        noise.read_figures(output({**FIGURES, "noise_band_low_hz": low, "noise_band_high_hz": high}), "tt")


@pytest.mark.parametrize("step", [0.0, -2.0])
def test_a_step_of_no_length_fails(step):
    with pytest.raises(CheckError, match="source step"):
        noise.read_figures(output({**FIGURES, "noise_step_ps": step}), "tt")


def test_band_rms_of_a_tone_inside_and_outside_the_band():
    # a 1 mV tone at 30 MHz carries 0.707 mV RMS; one at 500 kHz lies below 1.12 to 224 MHz
    time = np.arange(0, 20e-6, 0.25e-9)
    inside = 1e-3 * np.sin(2 * np.pi * 3e7 * time)
    outside = 1e-3 * np.sin(2 * np.pi * 5e5 * time)
    assert noise.band_rms(time, inside, 1.12e6, 2.24e8, 0.25e-9) == pytest.approx(1e-3 / math.sqrt(2), rel=0.02)
    assert noise.band_rms(time, outside, 1.12e6, 2.24e8, 0.25e-9) < 1e-5


def test_band_rms_of_a_held_random_sequence_matches_its_density():
    # values held for TS with deviation s have the one-sided density 2 s^2 TS well below 1 / TS
    generator = np.random.default_rng(1)
    step, sigma, count = 558e-12, 1e-3, 40000
    held = np.repeat(generator.normal(0, sigma, count), 2)
    time = np.arange(len(held)) * step / 2
    band = 2 * sigma ** 2 * step * (2.24e7 - 1.12e6)
    assert noise.band_rms(time, held, 1.12e6, 2.24e7, step / 2) == pytest.approx(math.sqrt(band), rel=0.05)


def test_band_rms_refuses_a_short_or_disordered_transient():
    time = np.arange(0, 1e-6, 1e-10)
    with pytest.raises(CheckError, match="does not resolve"):
        noise.band_rms(time, np.zeros_like(time), 5e5, 2.24e8, 1e-10)
    with pytest.raises(CheckError, match="does not resolve"):
        noise.band_rms(time, np.zeros_like(time), 2e6, 2.24e8, 5e-9)
    with pytest.raises(CheckError, match="time order"):
        noise.band_rms(time[::-1], np.zeros_like(time), 2e6, 2.24e8, 1e-10)
    with pytest.raises(CheckError, match="finite"):
        noise.band_rms(time, np.full_like(time, math.nan), 2e6, 2.24e8, 1e-10)


def fake_run(text, table):
    def run(deck, folder, timeout=600):
        folder.mkdir(parents=True, exist_ok=True)
        if table is not None:
            (folder / noise.TABLE).write_text(table)
        return text
    return run


def test_a_garbled_transient_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(output(), "0 0.6 0 0.1\n1e-12 zero 1e-12 0.2\n"))
    with pytest.raises(CheckError, match="unreadable transient table"):
        noise.simulate("tt", "tt", 27, 1.2, "library", tmp_path / "tt")


def test_a_missing_transient_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(output(), None))
    with pytest.raises(spice.SimulationError, match="no waveform table"):
        noise.simulate("tt", "tt", 27, 1.2, "library", tmp_path / "tt")


def test_a_missing_figure_in_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run("no figures here\n", "0 0.6 0 0.1\n"))
    with pytest.raises(CheckError, match="printed no"):
        noise.simulate("tt", "tt", 27, 1.2, "library", tmp_path / "tt")


def test_the_command_fails_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    monkeypatch.setattr(noise, "RUNS", tmp_path)
    assert cli.main(["check-noise"]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_the_command_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(noise, "RUNS", tmp_path)

    def failed(deck, folder, timeout=600):
        raise spice.SimulationError(f"ngspice failed in {folder}, see run.log")
    monkeypatch.setattr(spice, "run", failed)
    assert cli.main(["check-noise"]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_the_command_fails_without_the_discriminator(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(noise, "DISCRIMINATOR", tmp_path / "discriminator.spice")
    assert cli.main(["check-noise"]) == 1
    assert "no discriminator netlist" in capsys.readouterr().err


def sizing_lines(text):
    """The lines from the .noise run to the source's deviation, without comments, blank lines, the
    bench's spot density and its note of the plot."""
    block = text[text.index("noise v("):text.index('echo "noise_sigma_mv')]
    return [line.strip() for line in block.splitlines()
            if line.strip() and not line.startswith("*") and "spot" not in line and "noise_plot" not in line]


def test_the_check_sizes_its_sources_as_the_jitter_bench_does():
    bench_text = (ROOT / "benches" / "jitter.sp").read_text()
    check_text = (ROOT / "templates" / "noise_check.sp.j2").read_text()
    bench, check = sizing_lines(bench_text), sizing_lines(check_text)
    assert len(check) == 31
    assert check[0] == "noise v(detect_b) vstatic dec 40 1meg 100g"
    assert bench[0] == "noise v(static_detect_b) vstatic dec 40 1meg 100g"
    assert check[1:] == bench[1:]
    for text in (bench_text, check_text):
        assert "trrandom(2 {noise_step} " in text
        assert re.search(r"^alter @vunit\[trrandom\] = \[ 2 \$step \S+ 1 0 \]$", text, re.MULTILINE)


def test_a_real_run_at_tt(noise_run_at_tt):
    [(values, comparison)] = noise_run_at_tt
    print(noise.report([(values, comparison)])[0])
    low, high, step = values["noise_band_low_hz"], values["noise_band_high_hz"], values["noise_step_ps"] * 1e-12
    assert 1e6 <= low < high <= 1e11
    assert values["noise_step_ps"] == round(values["noise_step_ps"]) and round(values["noise_step_ps"]) % 2 == 0
    assert 1 / (2 * step) >= FACTOR * high
    assert values["noise_sigma_mv"] * 1e-3 == pytest.approx(
        math.sqrt((values["noise_density_nv"] * 1e-9) ** 2 / (2 * step)), rel=1e-4)
    assert values["transient_length_us"] * 1e-6 == pytest.approx(noise.PERIODS / low, rel=1e-4)
    assert comparison.passed, comparison
