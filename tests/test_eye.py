import pytest

from helpers import sample_corners, write_columns
from sawrx_meas import eye
from sawrx_meas.waves import MeasureError, read_columns

INTERVAL, START, SETTLE, SWING = 2.5e-9, 5e-9, 20e-9, 1.2


def output(bits, rise_delay, fall_delay, low=0.0, high=SWING, weak=(), step=10e-12, edge=60e-12):
    """A receiver output that follows bit k from START + k UI plus its edge's delay.

    Bits listed in weak stop a third of the swing short of their level.
    """
    corners = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        level = high if bits[index] else low
        if index in weak:
            level = high - (high - low) / 3 if bits[index] else low + (high - low) / 3
        if level != corners[-1][1]:
            moment = START + index * INTERVAL + (rise_delay if level > corners[-1][1] else fall_delay)
            corners += [(moment - edge / 2, corners[-1][1]), (moment + edge / 2, level)]
    end = START + len(bits) * INTERVAL
    corners.append((end, corners[-1][1]))
    return sample_corners(corners, step)


def test_prbs7_has_period_127_and_64_ones():
    bits = eye.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:8] == [1, 1, 1, 1, 1, 1, 1, 0]


def test_equal_edges_give_no_jitter_and_a_full_eye():
    bits = eye.prbs7(127)
    time, values = output(bits, 0.9e-9, 0.9e-9)
    result = eye.measure_eye(time, values, SWING / 2, bits, START, INTERVAL, SETTLE)
    assert result["dj_ui"] == pytest.approx(0, abs=0.005)
    assert result["width_ui"] == pytest.approx(1, abs=0.005)
    assert result["height_v"] == pytest.approx(SWING, rel=1e-3)
    assert result["errors"] == 0
    assert result["latency"] == 0


@pytest.mark.parametrize("rise, fall", [(0.9e-9, 1.15e-9), (1.15e-9, 0.9e-9)])
def test_edge_delay_difference_is_the_jitter(rise, fall):
    bits = eye.prbs7(127)
    time, values = output(bits, rise, fall)
    result = eye.measure_eye(time, values, SWING / 2, bits, START, INTERVAL, SETTLE)
    assert result["dj_ui"] == pytest.approx(0.1, abs=0.005)
    assert result["width_ui"] == pytest.approx(0.9, abs=0.005)


def test_jitter_straddling_the_grid_is_not_wrapped():
    bits = eye.prbs7(127)
    time, values = output(bits, 2.45e-9, 2.6e-9)
    result = eye.measure_eye(time, values, SWING / 2, bits, START, INTERVAL, SETTLE)
    assert result["dj_ui"] == pytest.approx(0.06, abs=0.005)
    assert result["latency"] == 1


def test_weak_bits_close_the_height():
    bits = eye.prbs7(127)
    weak = [index for index in range(20, 120) if bits[index] != bits[index - 1]][:3]
    time, values = output(bits, 0.9e-9, 0.9e-9, weak=weak)
    result = eye.measure_eye(time, values, SWING / 2, bits, START, INTERVAL, SETTLE)
    assert result["height_v"] == pytest.approx(SWING / 3, rel=0.01)
    assert result["errors"] == 0


def test_a_wrong_bit_closes_the_eye():
    bits = eye.prbs7(127)
    sent = list(bits)
    sent[60] ^= 1
    time, values = output(sent, 0.9e-9, 0.9e-9)
    result = eye.measure_eye(time, values, SWING / 2, bits, START, INTERVAL, SETTLE)
    assert result["errors"] == 1
    assert result["height_v"] <= 0


@pytest.mark.parametrize("rise, fall", [(0.9e-9, 1.65e-9), (1.65e-9, 0.9e-9)])
def test_jitter_closes_the_height_before_a_bit_is_lost(rise, fall):
    bits = eye.prbs7(127)
    time, values = output(bits, rise, fall)
    result = eye.measure_eye(time, values, SWING / 2, bits, START, INTERVAL, SETTLE)
    assert result["dj_ui"] == pytest.approx(0.3, abs=0.005)
    assert result["errors"] == 0
    assert result["height_v"] <= 0
    assert eye.measure_eye(time, values, SWING / 2, bits, START, INTERVAL, SETTLE, window=0)["height_v"] == \
        pytest.approx(SWING, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(0.9e-9, 1.025e-9), (1.025e-9, 0.9e-9)])
def test_small_jitter_keeps_the_eye_open(rise, fall):
    bits = eye.prbs7(127)
    time, values = output(bits, rise, fall)
    result = eye.measure_eye(time, values, SWING / 2, bits, START, INTERVAL, SETTLE)
    assert result["dj_ui"] == pytest.approx(0.05, abs=0.005)
    assert result["height_v"] == pytest.approx(SWING, rel=1e-3)


def test_slow_edges_close_the_height_at_the_window_ends():
    # Edges of 0.5 UI reach 70 % of their swing 0.1 UI past the crossing, where the window ends.
    bits = eye.prbs7(127)
    time, values = output(bits, 0.9e-9, 0.9e-9, edge=0.5 * INTERVAL)
    result = eye.measure_eye(time, values, SWING / 2, bits, START, INTERVAL, SETTLE)
    assert result["height_v"] == pytest.approx(0.4 * SWING, rel=0.02)
    assert result["errors"] == 0


@pytest.mark.parametrize("window", [-0.1, 0.5])
def test_a_window_outside_the_bit_fails(window):
    bits = eye.prbs7(127)
    time, values = output(bits, 0.9e-9, 0.9e-9)
    with pytest.raises(MeasureError):
        eye.measure_eye(time, values, SWING / 2, bits, START, INTERVAL, SETTLE, window=window)


def test_a_flat_output_fails():
    time = [index * 1e-11 for index in range(40000)]
    with pytest.raises(MeasureError):
        eye.measure_eye(time, [0.0] * len(time), SWING / 2, eye.prbs7(127), START, INTERVAL, SETTLE)


def test_fold_places_crossings_at_half_and_one_and_a_half_ui():
    bits = eye.prbs7(127)
    time, values = output(bits, 0.9e-9, 0.9e-9)
    result = eye.measure_eye(time, values, SWING / 2, bits, START, INTERVAL, SETTLE)
    folded = eye.fold(time, values, START, INTERVAL, SETTLE, result["phase_s"])
    near_half = [level for position, level in folded if abs(position - 0.5) < 0.01]
    centre = [level for position, level in folded if abs(position - 1.0) < 0.02]
    assert all(0.2 * SWING < level < 0.8 * SWING for level in near_half if level not in (0.0, SWING))
    assert all(level in (0.0, SWING) for level in centre)


def test_traces_fold_the_edges_onto_the_crossings():
    # Rising edges 0.05 UI early and falling edges 0.05 UI late about the mean crossing
    bits = eye.prbs7(127)
    time, values = output(bits, 0.9e-9, 1.15e-9)
    result = eye.measure_eye(time, values, SWING / 2, bits, START, INTERVAL, SETTLE)
    folded = eye.traces(time, values, START, INTERVAL, SETTLE, result["phase_s"])
    assert len(folded) == 59  # 2 UI each from 24.8 ns, the first start past SETTLE, to the record's end
    rising, falling = [], []
    for trace in folded:
        assert trace[0][0] == 0.0 and trace[-1][0] == 2.0
        assert all(later[0] > earlier[0] for earlier, later in zip(trace, trace[1:]))
        for (position, level), (_, following) in zip(trace, trace[1:]):
            if level < SWING / 2 <= following:
                rising.append(position % 1)
            elif level >= SWING / 2 > following:
                falling.append(position % 1)
    for earlier, later in zip(folded, folded[1:]):
        assert earlier[-1][1] == pytest.approx(later[0][1])
    assert rising and falling
    assert all(abs(position - 0.45) < 0.01 for position in rising)
    assert all(abs(position - 0.55) < 0.01 for position in falling)


def test_traces_fail_past_the_record():
    time, values = output(eye.prbs7(127), 0.9e-9, 0.9e-9)
    with pytest.raises(MeasureError):
        eye.traces(time, values, START, INTERVAL, time[-1] + 1e-9, 0.0)


def test_post_script_reports_the_eye(tmp_path, monkeypatch, capsys):
    bits = eye.prbs7(127)
    time, values = output(bits, 0.9e-9, 1.15e-9)
    write_columns(tmp_path / "eye.txt", ["time", "v(out)"], [time, values])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert eye.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dj_ui"]) == pytest.approx(0.1, abs=0.005)
    assert float(printed["height_pct"]) == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("text", [None, "time v(out)\n0 0\n", "time v(out)\n0 0\n1e-9 oops\n2e-9 0\n"])
def test_post_script_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch, text):
    if text is not None:
        (tmp_path / "eye.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert eye.main([]) == 1
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "eye.txt", ["time", "v(out)"])
