from pathlib import Path

import pytest

from helpers import sample_corners, write_columns
from sawrx_meas import edges
from sawrx_meas.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SWING, EDGE, STEP = 1.2, 50e-12, 5e-12
EXPECTED = [(5e-9, 1), (10e-9, -1), (15e-9, 1)]


def output(levels, end=20e-9):
    """OUT through (time, high) steps, each edge 50 ps long and starting at its time."""
    corners = [(0.0, SWING if levels[0][1] else 0.0)]
    for moment, high in levels[1:]:
        corners += [(moment, corners[-1][1]), (moment + EDGE, SWING if high else 0.0)]
    corners.append((end, corners[-1][1]))
    return sample_corners(corners, STEP)


def follow(delays):
    """OUT that follows EXPECTED with these delays."""
    steps = [(0.0, False)] + [(moment + delay, direction > 0) for (moment, direction), delay in zip(EXPECTED, delays)]
    return output(steps)


# MATCHING
def test_clean_output_has_no_extra_edge():
    time, out = follow([1e-9, 1.2e-9, 0.9e-9])
    extra, counts, firsts = edges.match_edges(time, out, 0.6, 1e-9, EXPECTED)
    assert (extra, counts) == (0, [1, 1, 1])
    assert firsts == pytest.approx([6.025e-9, 11.225e-9, 15.925e-9], abs=1e-12)


def test_chatter_counts_every_crossing():
    time, out = output([(0.0, False), (6e-9, True), (6.3e-9, False), (6.6e-9, True), (11e-9, False), (16e-9, True)])
    extra, counts, _ = edges.match_edges(time, out, 0.6, 1e-9, EXPECTED)
    assert (extra, counts) == (2, [3, 1, 1])


def test_glitch_before_the_first_input_edge_is_extra():
    time, out = output([(0.0, False), (2e-9, True), (2.5e-9, False), (6e-9, True), (11e-9, False), (16e-9, True)])
    assert edges.match_edges(time, out, 0.6, 1e-9, EXPECTED)[0] == 2


def test_glitch_while_held_is_extra():
    time, out = output([(0.0, False), (6e-9, True), (8e-9, False), (8.4e-9, True), (11e-9, False), (16e-9, True)])
    extra, counts, _ = edges.match_edges(time, out, 0.6, 1e-9, EXPECTED)
    assert (extra, counts) == (2, [3, 1, 1])


def test_glitch_before_settle_is_not_judged():
    time, out = output([(0.0, False), (0.3e-9, True), (0.6e-9, False), (6e-9, True), (11e-9, False), (16e-9, True)])
    assert edges.match_edges(time, out, 0.6, 1e-9, EXPECTED)[0] == 0


def test_stuck_output_fails():
    time, out = output([(0.0, False), (6e-9, True)])
    with pytest.raises(MeasureError, match="no edge"):
        edges.match_edges(time, out, 0.6, 1e-9, EXPECTED)


def test_inverted_output_fails():
    time, out = output([(0.0, True), (6e-9, False), (11e-9, True), (16e-9, False)])
    with pytest.raises(MeasureError, match="high"):
        edges.match_edges(time, out, 0.6, 1e-9, EXPECTED)


def test_swapped_edge_fails():
    time, out = output([(0.0, False), (6e-9, True), (7e-9, False), (11e-9, True), (16e-9, False)])
    with pytest.raises(MeasureError, match="does not follow"):
        edges.match_edges(time, out, 0.6, 1e-9, EXPECTED)


def test_edge_later_than_its_window_fails():
    time, out = follow([1e-9, 5.5e-9, 0.9e-9])
    with pytest.raises(MeasureError):
        edges.match_edges(time, out, 0.6, 1e-9, EXPECTED)


def test_record_shorter_than_the_edges_fails():
    time, out = follow([1e-9, 1e-9, 1e-9])
    with pytest.raises(MeasureError, match="record ends"):
        edges.match_edges(time[:2000], out[:2000], 0.6, 1e-9, EXPECTED)


# SHIFT
@pytest.mark.parametrize("order", [1, -1])
def test_largest_shift_in_either_order(order):
    firsts = [6e-9, 11e-9, 16e-9]
    others = [first + offset for first, offset in zip(firsts, [5e-12, -30e-12, 10e-12][::order])]
    assert edges.largest_shift(firsts, others) == pytest.approx(30e-12, abs=1e-15)


def test_shift_of_simulated_edges():
    time, out = follow([1e-9, 1e-9, 1e-9])
    other_time, other = follow([1e-9, 1.02e-9, 1e-9])
    firsts = edges.match_edges(time, out, 0.6, 1e-9, EXPECTED)[2]
    others = edges.match_edges(other_time, other, 0.6, 1e-9, EXPECTED)[2]
    assert edges.largest_shift(firsts, others) == pytest.approx(20e-12, abs=0.5e-12)


def test_shift_of_unequal_records_fails():
    with pytest.raises(MeasureError):
        edges.largest_shift([1e-9, 2e-9], [1e-9])


# INPUT EDGES
def test_edges_are_parsed():
    assert edges.parse_edges(["rise@5e-9", "fall@2.5e-8"]) == [(5e-9, 1), (2.5e-8, -1)]


@pytest.mark.parametrize("words", [["up@5e-9"], ["rise@x"], ["rise5e-9"], ["rise@5e-9", "fall@4e-9"], []])
def test_garbled_edges_fail(words):
    with pytest.raises(MeasureError):
        edges.parse_edges(words)


# NOISY EDGE
def test_noisy_edge_is_fixed_and_bounded():
    corners = edges.noisy_edge()
    assert corners == edges.noisy_edge()
    assert corners != edges.noisy_edge(edges.SEED + 1)
    assert len(corners) == 81
    ramp = corners[10:31]
    assert ramp[0][1] == pytest.approx(-0.1, abs=0.0151) and ramp[-1][1] == pytest.approx(0.1, abs=0.0151)
    assert corners[40][1] == pytest.approx(0.1, abs=0.0151)
    noise = [level - (-0.1 + 0.02e9 * (moment - 5e-9)) for moment, level in ramp]
    assert max(map(abs, noise)) <= 0.015
    assert max(noise) - min(noise) > 0.02


def test_noisy_edge_crosses_vref_three_times_on_each_ramp():
    corners = edges.noisy_edge()
    changes = [corners[index][0] for index in range(1, len(corners))
               if (corners[index - 1][1] < 0) != (corners[index][1] < 0)]
    assert len([moment for moment in changes if moment < 20e-9]) == 3
    assert len([moment for moment in changes if moment > 20e-9]) == 3


def test_committed_stimulus_is_current():
    assert (ROOT / "bench" / "hysnoise_pattern.sp").read_text() == edges.pwl_text(edges.noisy_edge())


def test_pwl_file_is_written(tmp_path):
    target = tmp_path / "noise.sp"
    assert edges.main(["--pwl", str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* Generated by")
    assert "vdata data_source 0 pwl(" in text and "{vref-0.0" in text


# COMMAND LINE
ARGUMENTS = ["--settle", "1e-9", "--edges", "rise@5e-9", "fall@10e-9", "rise@15e-9"]


def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path


def test_main_counts_and_shifts(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, monkeypatch)
    time, out = output([(0.0, False), (6e-9, True), (6.3e-9, False), (6.6e-9, True), (11e-9, False), (16e-9, True)])
    _, plain = follow([1e-9, 1e-9, 1e-9])
    write_columns(folder / "toggle.txt", ["time", "v(out)", "v(plain)"], [time, out, plain[:len(time)]])
    other_time, other = follow([1e-9, 1e-9, 1.04e-9])
    write_columns(folder / "still.txt", ["time", "v(out)"], [other_time, other])
    status = edges.main(["--file", "toggle.txt", *ARGUMENTS, "--count", "extra_edges=out",
                         "--count", "plain_edges=v(plain)", "--shift", "shift_ps=still.txt"])
    printed = capsys.readouterr().out
    assert status == 0
    assert "extra_edges = 2\n" in printed and "plain_edges = 0\n" in printed
    assert "shift_ps = 40" in printed


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch)
    assert edges.main(["--file", "none.txt", *ARGUMENTS, "--count", "extra_edges=v(out)"]) == 1


def test_main_fails_without_its_column(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    time, out = follow([1e-9, 1e-9, 1e-9])
    write_columns(folder / "edges.txt", ["time", "v(out)"], [time, out])
    assert edges.main([*ARGUMENTS, "--count", "extra_edges=v(outplain)"]) == 1


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    (folder / "edges.txt").write_text("time v(out)\n0 0\n1e-9 x\n2e-9 1.2\n")
    assert edges.main([*ARGUMENTS, "--count", "extra_edges=v(out)"]) == 1


def test_main_fails_without_its_still_record(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    time, out = follow([1e-9, 1e-9, 1e-9])
    write_columns(folder / "edges.txt", ["time", "v(out)"], [time, out])
    assert edges.main([*ARGUMENTS, "--count", "extra_edges=v(out)", "--shift", "shift_ps=still.txt"]) == 1


def test_main_fails_without_a_supply(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_VDD")
    time, out = follow([1e-9, 1e-9, 1e-9])
    write_columns(folder / "edges.txt", ["time", "v(out)"], [time, out])
    assert edges.main([*ARGUMENTS, "--count", "extra_edges=v(out)"]) == 1


def test_main_fails_without_a_count(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch)
    assert edges.main(ARGUMENTS) == 1
