"""Tests of the PGOOD edge count"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wake_post  # noqa: E402
from wake_post import WaveError, analyse, analyse_enables, edges, read_columns  # noqa: E402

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


def fine_time(stop, step=10e-9):
    return [index * step for index in range(int(round(stop / step)))]


def test_short_glitch_to_half_a_volt_counts():
    time = fine_time(30e-6)
    enable = square(time, 1e-6, 20e-6, 0.575)
    pgood = [max(a, b) for a, b in zip(square(time, 5e-6, 20.1e-6), square(time, 22e-6, 22.05e-6, 0.5))]
    _, _, glitches = analyse(time, enable, pgood, [1.08] * len(time))
    assert glitches == 1


def test_clean_fall_counts_nothing_whatever_vout_spikes_to():
    time = fine_time(30e-6)
    enable = square(time, 1e-6, 20e-6, 0.575)
    pgood = square(time, 5e-6, 20.1e-6)
    vout = [1.08 if 20e-6 <= moment < 21e-6 else 1.0 for moment in time]
    _, _, glitches = analyse(time, enable, pgood, vout)
    assert glitches == 0


def test_late_fall_counts():
    time = fine_time(30e-6)
    enable = square(time, 1e-6, 20e-6, 0.575)
    pgood = square(time, 5e-6, 21.5e-6)
    _, _, glitches = analyse(time, enable, pgood, [1.0] * len(time))
    assert glitches == 1


def test_glitch_below_the_level_is_not_counted():
    time = fine_time(30e-6)
    enable = square(time, 1e-6, 20e-6, 0.575)
    pgood = [max(a, b) for a, b in zip(square(time, 5e-6, 20.1e-6), square(time, 22e-6, 22.05e-6, 0.2))]
    _, _, glitches = analyse(time, enable, pgood, [1.0] * len(time))
    assert glitches == 0


def enables_case(first_dip, second_dip):
    """EN high 1-40 us and 45-90 us; PGOOD rises at 10 and 60 us; VOUT dips once in each enable."""
    time = fine_time(100e-6, 50e-9)
    enable = [0.575 if (1e-6 <= moment < 40e-6 or 45e-6 <= moment < 90e-6) else 0.0 for moment in time]
    pgood = [1.0 if (10e-6 <= moment < 40e-6 or 60e-6 <= moment < 90e-6) else 0.0 for moment in time]
    vout = []
    for moment in time:
        if moment < 40e-6:
            volts = min(1.0, 0.91 * moment / 10e-6)
        elif moment >= 45e-6:
            volts = min(1.0, 0.3 + 0.62 * (moment - 45e-6) / 15e-6)
        else:
            volts = 0.3
        if 20e-6 <= moment < 21e-6:
            volts = first_dip
        if 70e-6 <= moment < 71e-6:
            volts = second_dip
        vout.append(volts)
    return time, enable, pgood, vout


def test_vout_at_each_pgood_rise_and_lowest_while_high():
    vout_at_rises, lowest, missing = analyse_enables(*enables_case(0.86, 0.95))
    assert vout_at_rises == pytest.approx([0.91, 0.92], abs=0.005)
    assert lowest == pytest.approx(0.86)
    assert missing == 0


def test_lowest_vout_found_in_either_enable():
    _, lowest, _ = analyse_enables(*enables_case(0.95, 0.84))
    assert lowest == pytest.approx(0.84)


def test_enable_without_pgood_is_counted():
    time, enable, pgood, vout = enables_case(0.95, 0.95)
    pgood = [0.0 if moment >= 45e-6 else value for moment, value in zip(time, pgood)]
    vout_at_rises, _, missing = analyse_enables(time, enable, pgood, vout)
    assert len(vout_at_rises) == 1
    assert missing == 1


def test_false_rise_at_low_vout_is_reported():
    time, enable, pgood, vout = enables_case(0.95, 0.95)
    pgood = [1.0 if 47e-6 <= moment < 48e-6 else value for moment, value in zip(time, pgood)]
    vout_at_rises, lowest, _ = analyse_enables(time, enable, pgood, vout)
    assert min(vout_at_rises) < 0.4
    assert lowest < 0.4


def write_wave(path, time, vectors):
    """A wave file as wrdata writes it: time and value for each vector."""
    rows = [" ".join(f"{moment:e} {vector[index]:e}" for vector in vectors) for index, moment in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def test_reenable_mode_needs_a_pgood_rise(tmp_path):
    time = [0, 1e-6, 2e-6, 3e-6]
    enable, zero, high = [0, 0.575, 0.575, 0], [0.0] * 4, [1.0] * 4
    write_wave(tmp_path / "wake_wave.txt", time, [enable, zero, high, zero, high, high])
    with pytest.raises(WaveError, match="never rose"):
        wake_post.main(["wake_post", "reenable", str(tmp_path)])


def test_expected_edges_follow_the_enable_sequence():
    time, enable, _, _ = enables_case(0.95, 0.95)
    assert wake_post.expected_edges(time, enable) == 4
    still_high = [0.575 if moment >= 45e-6 else value for moment, value in zip(time, enable)]
    assert wake_post.expected_edges(time, still_high) == 3


def test_false_fall_and_rise_are_two_extra_edges(capsys):
    time, enable, pgood, vout = enables_case(0.95, 0.95)
    pgood = [0.0 if 30e-6 <= moment < 31e-6 else value for moment, value in zip(time, pgood)]
    wake_post.print_edges(time, enable, pgood, vout)
    printed = capsys.readouterr().out
    assert "pgood_edges = 6" in printed
    assert "pgood_edges_extra = 2" in printed


def test_missing_rise_gives_fewer_edges_than_expected(capsys):
    time, enable, pgood, vout = enables_case(0.95, 0.95)
    pgood = [0.0 if moment >= 45e-6 else value for moment, value in zip(time, pgood)]
    wake_post.print_edges(time, enable, pgood, vout)
    assert "pgood_edges_extra = -2" in capsys.readouterr().out


def test_vout_while_good_takes_both_ends_in_either_order():
    time, _, pgood, vout = enables_case(0.84, 1.07)
    assert wake_post.vout_while_good(time, pgood, vout) == pytest.approx((0.84, 1.07))
    time, _, pgood, vout = enables_case(1.07, 0.84)
    assert wake_post.vout_while_good(time, pgood, vout) == pytest.approx((0.84, 1.07))


def test_overshoot_while_pgood_is_low_is_not_counted():
    time, _, pgood, vout = enables_case(0.95, 0.95)
    vout = [1.2 if 50e-6 <= moment < 55e-6 else value for moment, value in zip(time, vout)]
    assert wake_post.vout_while_good(time, pgood, vout) == pytest.approx((0.91, 1.0), abs=0.005)


def test_noload_mode_counts_one_rise(tmp_path, capsys):
    time = [0, 1e-6, 2e-6, 4e-6, 5e-6]
    enable = [0, 0.575, 0.575, 0.575, 0.575]
    pgood = [1.0 * (moment > 3e-6) for moment in time]
    zero, high = [0.0] * 5, [1.0] * 5
    write_wave(tmp_path / "wake_wave.txt", time, [enable, pgood, high, zero, high, high])
    assert wake_post.main(["wake_post", "noload", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "pgood_edges = 1" in printed
    assert "pgood_edges_extra = 0" in printed


def test_noload_mode_without_a_rise_fails(tmp_path):
    time = [0, 1e-6, 2e-6, 4e-6]
    enable, zero, high = [0, 0.575, 0.575, 0.575], [0.0] * 4, [1.0] * 4
    write_wave(tmp_path / "wake_wave.txt", time, [enable, zero, high, zero, high, high])
    with pytest.raises(WaveError, match="never rose"):
        wake_post.main(["wake_post", "noload", str(tmp_path)])


def fill_case(release, edges_to_pgood, ready_at=None, invert=False, stop=20e-6):
    """EN high from 1 us; ckh at 1 MHz rising on every whole microsecond, high for 0.4 us; cmp rises at
    release (rdy too, or at ready_at); PGOOD rises 20 ns after the given rising edge after the release."""
    time = fine_time(stop)
    enable = [0.575 * (moment >= 1e-6) for moment in time]
    clock = [1.5 * ((moment % 1e-6 < 0.4e-6) != invert) for moment in time]
    compare = [1.5 * (moment >= release) for moment in time]
    ready = [1.5 * (moment >= (release if ready_at is None else ready_at)) for moment in time]
    rise = (math.floor(max(release, ready_at or 0) / 1e-6) + edges_to_pgood) * 1e-6 + 20e-9
    pgood = [1.0 * (moment >= rise) for moment in time]
    return time, enable, pgood, clock, compare, ready


def test_fill_of_four_edges():
    assert wake_post.fill_edges(*fill_case(8.7e-6, 4)) == [4]


def test_fill_of_five_edges():
    assert wake_post.fill_edges(*fill_case(8.7e-6, 5)) == [5]


def test_fill_counts_rising_edges_not_falling():
    time, enable, pgood, clock, compare, ready = fill_case(8.7e-6, 4)
    inverted = fill_case(8.7e-6, 4, invert=True)[3]
    assert wake_post.fill_edges(time, enable, pgood, inverted, compare, ready) == [3]


def test_fill_starts_when_both_cmp_and_rdy_are_high():
    assert wake_post.fill_edges(*fill_case(6.7e-6, 4, ready_at=8.7e-6)) == [4]
    time, enable, pgood, clock, compare, ready = fill_case(6.7e-6, 4, ready_at=8.7e-6)
    assert wake_post.fill_edges(time, enable, pgood, clock, ready, compare) == [4]


def test_fill_restarts_after_cmp_falls():
    time, enable, pgood, clock, compare, ready = fill_case(8.7e-6, 4)
    compare = [0.0 if 10.2e-6 <= moment < 10.5e-6 else value for moment, value in zip(time, compare)]
    assert wake_post.fill_edges(time, enable, pgood, clock, compare, ready) == [2]


def test_fill_without_pgood_counts_to_the_end_of_the_enable():
    time, enable, _, clock, compare, ready = fill_case(8.7e-6, 4)
    assert wake_post.fill_edges(time, enable, [0.0] * len(time), clock, compare, ready) == [11]


def two_enables(first, second):
    """EN high 1-19.5 us and 20-40 us, cmp and rdy clear while EN is low; fills of the given edges."""
    time = fine_time(40e-6)
    enable = [0.575 * (1e-6 <= moment < 19.5e-6 or 20e-6 <= moment) for moment in time]
    clock = [1.5 * (moment % 1e-6 < 0.4e-6) for moment in time]
    released = [1.5 * (5.7e-6 <= moment < 19.5e-6 or 25.7e-6 <= moment) for moment in time]
    rises = (5e-6 + first * 1e-6 + 20e-9, 25e-6 + second * 1e-6 + 20e-9)
    pgood = [1.0 * (rises[0] <= moment < 19.5e-6 or rises[1] <= moment) for moment in time]
    return time, enable, pgood, clock, released, released


def test_fill_printed_for_each_enable_in_order():
    assert wake_post.fill_edges(*two_enables(4, 5)) == [4, 5]
    assert wake_post.fill_edges(*two_enables(5, 4)) == [5, 4]


def test_fill_printed_by_each_mode(tmp_path, capsys):
    time, enable, pgood, clock, compare, ready = fill_case(8.7e-6, 5, stop=25e-6)
    enable = [0.0 if moment >= 22e-6 else value for moment, value in zip(time, enable)]
    pgood = [0.0 if moment >= 22e-6 else value for moment, value in zip(time, pgood)]
    vout = [1.0] * len(time)
    write_wave(tmp_path / "wake_wave.txt", time, [enable, pgood, vout, vout, vout, clock, compare, ready])
    assert wake_post.main(["wake_post", str(tmp_path)]) == 0
    assert "pgood_fill_edges = 5" in capsys.readouterr().out
    write_wave(tmp_path / "wake_wave.txt", time, [enable, pgood, vout, clock, compare, ready])
    for mode in ("noload", "reenable"):
        assert wake_post.main(["wake_post", mode, str(tmp_path)]) == 0
        assert "pgood_fill_edges = 5" in capsys.readouterr().out


def test_wave_without_the_clock_fails(tmp_path):
    time, enable, pgood, clock, compare, ready = fill_case(8.7e-6, 4)
    vout = [1.0] * len(time)
    write_wave(tmp_path / "wake_wave.txt", time, [enable, pgood, vout, vout, vout])
    with pytest.raises(WaveError, match="ckh"):
        wake_post.main(["wake_post", str(tmp_path)])
    write_wave(tmp_path / "wake_wave.txt", time, [enable, pgood, vout, compare, ready])
    with pytest.raises(WaveError, match="ckh"):
        wake_post.main(["wake_post", "reenable", str(tmp_path)])


def test_garbled_logic_vector_fails(tmp_path):
    (tmp_path / "wake_wave.txt").write_text((CASES / "wake_wave_fill_garbled.txt").read_text())
    with pytest.raises(WaveError, match="not a row of numbers"):
        wake_post.main(["wake_post", "noload", str(tmp_path)])
