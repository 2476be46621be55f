"""Tests of the PGOOD edge count"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wake_post  # noqa: E402
from wake_post import WaveError, analyse, edges, read_columns  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(times, rise, fall, high=1.0):
    return [high if rise <= moment < fall else 0.0 for moment in times]


def test_edges_in_order_with_signs():
    time = [index / 1e6 for index in range(100)]
    found = edges(time, square(time, 20e-6, 60e-6), 1.0)
    assert [sign for _, sign in found] == [+1, -1]
    assert [moment for moment, _ in found] == pytest.approx([20e-6, 60e-6])


def test_clean_power_down_has_no_glitch():
    time = [index / 1e6 for index in range(120)]
    enable = square(time, 5e-6, 100e-6, 0.575)
    pgood = square(time, 30e-6, 100e-6)
    vout = [0.5 + 0.5 * (moment > 25e-6) for moment in time]
    found, vout_first, glitches = analyse(time, enable, pgood, vout)
    assert glitches == 0
    assert [sign for _, sign in found] == [+1, -1]
    assert vout_first == pytest.approx(1.0)


def test_rise_after_enable_falls_is_counted():
    time = [index / 1e6 for index in range(120)]
    enable = square(time, 5e-6, 100e-6, 0.575)
    pgood = [max(a, b) for a, b in zip(square(time, 30e-6, 100e-6), square(time, 104e-6, 106e-6))]
    _, _, glitches = analyse(time, enable, pgood, [1.0] * len(time))
    assert glitches == 1


def test_rise_before_enable_falls_is_not_a_glitch():
    time = [index / 1e6 for index in range(120)]
    enable = square(time, 5e-6, 100e-6, 0.575)
    pgood = [max(a, b) for a, b in zip(square(time, 30e-6, 50e-6), square(time, 60e-6, 100e-6))]
    found, _, glitches = analyse(time, enable, pgood, [1.0] * len(time))
    assert glitches == 0
    assert len(found) == 4


def test_enable_that_never_falls_fails():
    time = [index / 1e6 for index in range(50)]
    with pytest.raises(WaveError, match="EN"):
        analyse(time, square(time, 5e-6, 1.0, 0.575), square(time, 30e-6, 1.0), [1.0] * 50)


def test_wrdata_file_read(tmp_path):
    rows = [f"{t:e} {e:e} {t:e} {p:e} {t:e} {v:e}" for t, e, p, v in [(0, 0, 0, 0), (1e-6, 0.5, 0, 0.2), (2e-6, 0.5, 1, 1)]]
    (tmp_path / "wake_wave.txt").write_text("\n".join(rows) + "\n")
    time, columns = read_columns(tmp_path / "wake_wave.txt")
    assert time == [0, 1e-6, 2e-6]
    assert columns[1] == [0, 0, 1]


def test_garbled_file_fails():
    with pytest.raises(WaveError, match="not a row of numbers"):
        read_columns(CASES / "wake_wave_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        wake_post.main(["wake_post", str(tmp_path)])
