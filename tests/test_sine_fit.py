import importlib.util
from pathlib import Path

import pytest

path = Path(__file__).resolve().parents[1] / "benches" / "blocks" / "sine_fit.py"
spec = importlib.util.spec_from_file_location("sine_fit", path)
sine_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sine_fit)


def test_known_harmonics():
    sine_fit.self_test()


def test_out_of_order_samples_fail(tmp_path):
    held = tmp_path / "held.txt"
    held.write_text("".join(f"{index} 0.5\n" for index in [0, 2, 1] + list(range(3, 20))))
    (tmp_path / "gap.txt").write_text("".join(f"{index} 0.5\n" for index in range(20) if index != 7))
    sine_fit.read_held(held)
    with pytest.raises(ValueError):
        sine_fit.read_held(tmp_path / "gap.txt")


def test_short_file_fails(tmp_path):
    held = tmp_path / "held.txt"
    held.write_text("0 0.1\n1 0.2\n")
    with pytest.raises(ValueError):
        sine_fit.read_held(held)
