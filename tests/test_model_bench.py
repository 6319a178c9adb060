import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np
import pytest

from rhinocal import model_bench
from rhinocal.model_bench import BenchError

CASES = Path(__file__).parent / "cases"
LINE_NAMES = [f"top_{side}" for side in "pn"] + [f"line_{side}{line}" for side in "pn" for line in range(38)]


def top_plates_log():
    return (CASES / "model_bench_top_plates.log").read_text()


def synthetic_log(parasitic_p, parasitic_n):
    """A top_plates log whose P lines are 10 fF + line fF and whose N lines are 1 fF less."""
    lines_p = [(10 + line) * 1e-15 for line in range(38)]
    lines_n = [value - 1e-15 for value in lines_p]
    text = [f"top_p = {sum(lines_p) + parasitic_p:.10e}", f"top_n = {sum(lines_n) + parasitic_n:.10e}"]
    for line in range(38):
        text += [f"line_p{line} = {lines_p[line]:.10e}", f"line_n{line} = {lines_n[line]:.10e}"]
    return "\n".join(text) + "\n", lines_p, lines_n


# top plates

def test_recorded_top_plates():
    # tt, extracted cdac: top_p 12.680328357 pF, lines 12.37733926 pF, so C_P is 302.98910 fF
    blocks = model_bench.top_plates(model_bench.read_figures(top_plates_log(), LINE_NAMES))
    assert blocks["top_parasitic_p"] == pytest.approx(302.98910e-15, abs=0.001e-15)
    assert blocks["top_parasitic_n"] == pytest.approx(302.98906e-15, abs=0.001e-15)
    assert blocks["line_cap_p"][0] == pytest.approx(383.3528e-15, rel=1e-9, abs=0)
    assert blocks["line_cap_p"][36] == pytest.approx(12.3768e-15, rel=1e-9, abs=0)
    assert sum(blocks["line_cap_n"]) == pytest.approx(12.37733926e-12, rel=1e-9, abs=0)
    assert len(blocks["line_cap_p"]) == len(blocks["line_cap_n"]) == 38


@pytest.mark.parametrize("parasitic_p, parasitic_n", [(300e-15, 340e-15), (340e-15, 300e-15)])
def test_sides_and_lines_keep_their_order(parasitic_p, parasitic_n):
    text, lines_p, lines_n = synthetic_log(parasitic_p, parasitic_n)
    blocks = model_bench.top_plates(model_bench.read_figures(text, LINE_NAMES))
    assert blocks["top_parasitic_p"] == pytest.approx(parasitic_p, abs=1e-19)
    assert blocks["top_parasitic_n"] == pytest.approx(parasitic_n, abs=1e-19)
    assert blocks["line_cap_p"] == pytest.approx(lines_p, abs=1e-21)
    assert blocks["line_cap_n"] == pytest.approx(lines_n, abs=1e-21)


def test_missing_line_fails():
    text = "\n".join(line for line in top_plates_log().splitlines() if not line.startswith("line_n17 "))
    with pytest.raises(BenchError, match="line_n17"):
        model_bench.read_figures(text, LINE_NAMES)


@pytest.mark.parametrize("garbled", ["3.8335280000e-1#", "3.83.35e-13", "nan", ""])
def test_garbled_line_fails(garbled):
    text = top_plates_log().replace("line_p0 = 3.8335280000e-13", f"line_p0 = {garbled}")
    with pytest.raises(BenchError, match="line_p0"):
        model_bench.read_figures(text, LINE_NAMES)


def test_figure_printed_twice_fails():
    text = top_plates_log() + "top_p = 1.2e-11\n"
    with pytest.raises(BenchError, match="twice"):
        model_bench.read_figures(text, LINE_NAMES)


@pytest.mark.parametrize("message", ["Error: unknown subckt: xcdacp", "doAnalyses: TRAN:  Timestep too small",
                                     "tran simulation(s) aborted"])
def test_simulator_failure_fails(message):
    with pytest.raises(BenchError, match="log:"):
        model_bench.read_figures(top_plates_log() + message + "\n", LINE_NAMES)


def test_parasitic_below_zero_fails():
    text, _, _ = synthetic_log(-5e-15, 300e-15)
    with pytest.raises(BenchError, match="top plate p"):
        model_bench.top_plates(model_bench.read_figures(text, LINE_NAMES))


# comparator

def test_recorded_noise():
    figures = model_bench.read_figures((CASES / "model_bench_noise.log").read_text(), ["noise_mv"])
    assert model_bench.comparator_noise(figures) == pytest.approx(0.175596e-3, rel=1e-9)


def test_noise_without_window_fails():
    text = (CASES / "model_bench_noise.log").read_text().replace("noise_mv = 0.175596", "error: no integration window found")
    with pytest.raises(BenchError, match="no integration window"):
        model_bench.read_figures(text, ["noise_mv"])


def test_offset_takes_the_models_sign():
    # the recorded search turns at INP - INN = -2.542115 mV, so the model adds +2.542115 mV to VP - VN
    assert model_bench.comparator_offset(CASES / "offset_trials.txt") == pytest.approx(2.542115e-3, abs=1e-8)


def test_garbled_offset_search_fails():
    with pytest.raises(BenchError, match="offset"):
        model_bench.comparator_offset(CASES / "offset_trials_garbled.txt")


# sampler

def record(gain=0.998, cubic=0.0, amplitude=1.0696, count=9, cycles=4, delay=6e-9):
    """Columns of a sampler run: SAMPLE falls at 0.47 us + k us, the top plates hold the sampled value."""
    time = np.arange(0, count * 1e-6 - 0.2e-6, 0.5e-9)
    frequency = cycles / count * 1e6
    source = amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    sample = np.where((time % 1e-6 > 0.126e-6) & (time % 1e-6 < 0.47e-6), 1.8, 0.0)
    falls = np.arange(count) * 1e-6 + 0.47e-6
    held = np.zeros_like(time)
    for fall in falls:
        x = np.interp(fall - delay, time, source)
        held[(time >= fall) & (time < fall + 0.6e-6)] = gain * (x + cubic * x**3)
    return {"time": time, "topp": 0.9 + held / 2, "topn": 0.9 - held / 2, "sample": sample,
            "vinp_src": 0.9 + source / 2, "vinn_src": 0.9 - source / 2}


def test_sampler_known_gain_and_third_harmonic():
    # x - 0.01 x^3 at 1.0696 V: third harmonic 0.01 A^3 / 4 over A (1 - 0.0075 A^2), -51.54 dBc
    amplitude = 1.0696
    gain, hd3, measured = model_bench.sampler(*model_bench.held_samples(record(0.998, -0.01, amplitude), 0.9))
    fundamental = 1 - 0.0075 * amplitude**2
    assert measured == pytest.approx(amplitude, rel=1e-4)
    assert gain == pytest.approx(0.998 * fundamental, rel=2e-4)
    assert hd3 == pytest.approx(20 * np.log10(0.0025 * amplitude**2 / fundamental), abs=0.05)


def test_sampler_reads_gain_below_one():
    gain, _, _ = model_bench.sampler(*model_bench.held_samples(record(0.5, -1e-4), 0.9))
    assert gain == pytest.approx(0.5, rel=1e-3)


def test_sampler_with_a_missing_conversion_fails():
    with pytest.raises(BenchError, match="sampling edges"):
        model_bench.held_samples(record(count=8), 0.9)


def test_sampler_record_cut_short_fails():
    columns = record()
    keep = columns["time"] < 8.48e-6
    with pytest.raises(BenchError, match="record ends"):
        model_bench.held_samples({name: values[keep] for name, values in columns.items()}, 0.9)


def test_sampler_without_a_vector_fails():
    columns = record()
    del columns["vinn_src"]
    with pytest.raises(BenchError, match="vinn_src"):
        model_bench.held_samples(columns, 0.9)


def test_render_places_the_run_files():
    text = model_bench.render(".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n", "/run/h.spice", "/run/c.spice")
    assert text == ".include /run/h.spice\n.include /run/c.spice\n"
    with pytest.raises(BenchError):
        model_bench.render(".include $SIGNOFF_HEADER\n", "/run/h.spice", "/run/c.spice")


def test_trip_input_placed_with_its_sign():
    assert model_bench.at_trip("vin vdiff 0 dc $COMPARATOR_TRIP ac 1", -0.0125) == "vin vdiff 0 dc -0.0125 ac 1"
    assert model_bench.at_trip("vin vdiff 0 dc $COMPARATOR_TRIP ac 1", 0.0125) == "vin vdiff 0 dc 0.0125 ac 1"


def test_trip_without_its_token_or_value_fails():
    with pytest.raises(BenchError, match="COMPARATOR_TRIP"):
        model_bench.at_trip("vin vdiff 0 dc 0 ac 1", 0.01)
    with pytest.raises(BenchError, match="trip"):
        model_bench.at_trip("vin vdiff 0 dc $COMPARATOR_TRIP ac 1", float("nan"))
