"""Tests of the brown-out measurement"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import brownout_post  # noqa: E402
from brownout_post import analyse, fade_times, read_pgood  # noqa: E402
from wake_post import WaveError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
US = 1e-6


def fade_run(pgood_rule, fade=90, back=131, stop=241):
    """A run a microsecond a sample: VOUT regulated at 1 V, down to 0.2 V from 95 to 125 us, back from
    150 us at 1.0 V; PGOOD from pgood_rule(t, vout)."""
    time = [index * US for index in range(stop + 1)]
    rect = [0.40 if fade <= index < back else 0.55 for index in range(stop + 1)]
    vout = []
    for index in range(stop + 1):
        if index < 95:
            vout.append(1.0)
        elif index < 125:
            vout.append(1.0 - 0.8 * (index - 95) / 30)
        elif index < 150:
            vout.append(0.2 + 0.8 * (index - 125) / 25)
        else:
            vout.append(1.0)
    pgood = [pgood_rule(index, volts) for index, volts in zip(range(stop + 1), vout)]
    return time, rect, pgood, vout


def test_pgood_that_falls_at_0_9_v_and_returns():
    def rule(index, volts):
        return volts if (index < 98 or index >= 160) else 0.0
    time, rect, pgood, vout = fade_run(rule)
    lowest, count, recover, held = analyse(time, rect, pgood, vout)
    # VOUT at 97 us is 1 - 0.8 * 2 / 30
    assert lowest == pytest.approx(1.0 - 0.8 * 2 / 30)
    assert count == 2
    assert recover == pytest.approx(29 * US)
    assert held == (pytest.approx(1.0), pytest.approx(1.0))


def test_pgood_that_follows_vout_down_is_caught():
    def rule(index, volts):
        return volts
    time, rect, pgood, vout = fade_run(rule)
    lowest, count, recover, held = analyse(time, rect, pgood, vout)
    assert lowest == pytest.approx(0.2)
    assert count == 0
    assert recover == 0.0


def test_pgood_low_at_the_end_fails_recovery():
    def rule(index, volts):
        return volts if index < 98 else 0.0
    time, rect, pgood, vout = fade_run(rule)
    lowest, count, recover, held = analyse(time, rect, pgood, vout)
    assert count == 1
    assert held is None
    assert recover == pytest.approx((241 - 131) * US)


def test_an_extra_edge_is_counted():
    def rule(index, volts):
        return volts if (index < 98 or 110 <= index < 112 or index >= 160) else 0.0
    time, rect, pgood, vout = fade_run(rule)
    _, count, _, _ = analyse(time, rect, pgood, vout)
    assert count == 4


def test_pgood_must_be_high_before_the_fade():
    def rule(index, volts):
        return 0.0 if index < 100 else volts
    time, rect, pgood, vout = fade_run(rule)
    with pytest.raises(WaveError, match="not high"):
        analyse(time, rect, pgood, vout)


def test_receiver_reads_half_of_vout_with_hysteresis():
    states = read_pgood([1.0, 0.55, 0.45, 0.35, 0.55, 0.65], [1.0] * 6)
    assert states == [True, True, True, False, False, True]
    # near the ground a PGOOD that follows VOUT reads low
    assert read_pgood([0.03], [0.03]) == [False]


def test_fade_times_in_order():
    time = [index * US for index in range(10)]
    fade, back = fade_times(time, [0.55, 0.55, 0.4, 0.4, 0.4, 0.55, 0.55, 0.55, 0.55, 0.55])
    assert (fade, back) == (pytest.approx(2 * US), pytest.approx(5 * US))
    with pytest.raises(WaveError, match="does not fade"):
        fade_times(time, [0.55] * 10)
    with pytest.raises(WaveError, match="does not return"):
        fade_times(time, [0.55, 0.55] + [0.4] * 8)


def test_garbled_and_missing_files_fail(tmp_path):
    (tmp_path / "brownout_wave.txt").write_text((CASES / "wake_wave_garbled.txt").read_text())
    with pytest.raises(WaveError):
        brownout_post.main(["brownout_post", str(tmp_path)])
    with pytest.raises(OSError):
        brownout_post.main(["brownout_post", str(tmp_path / "nothing")])


def test_main_prints_the_figures(tmp_path, capsys):
    def rule(index, volts):
        return volts if (index < 98 or index >= 160) else 0.0
    time, rect, pgood, vout = fade_run(rule)
    rows = [f"{t:.6e} {r} {t:.6e} {p} {t:.6e} {v}" for t, r, p, v in zip(time, rect, pgood, vout)]
    (tmp_path / "brownout_wave.txt").write_text("\n".join(rows) + "\n")
    assert brownout_post.main(["brownout_post", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "pgood_edges = 2" in out
    assert "recover_us = 29" in out
