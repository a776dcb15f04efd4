import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_margin  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "loop_margin"
WINDOW = 800e-9
TIME = numpy.linspace(0, WINDOW, 3201)
VOLTAGE_BINS = [2, 4, 6, 8, 10, 12, 14, 16, 19, 23, 27, 32, 38, 45, 54, 64, 76]
CURRENT_BINS = [3, 5, 7, 9, 11, 13, 15, 17, 21, 25, 30, 35, 42, 50, 59, 70, 83]


class Loop:
    """Return side A(s) behind Z_r driving a forward side Z_f, the model of Middlebrook's injection."""

    def __init__(self, gain=6000, first=3e3, second=20e6, sign=1, forward_c=0.3e-12, return_r=2e3, return_c=0.6e-12):
        self.gain, self.first, self.second, self.sign = gain, first, second, sign
        self.forward_c, self.return_r, self.return_c = forward_c, return_r, return_c

    def parts(self, frequency):
        s = 2j * numpy.pi * numpy.asarray(frequency)
        amplifier = self.sign * self.gain / ((1 + s / (2 * numpy.pi * self.first)) * (1 + s / (2 * numpy.pi * self.second)))
        return amplifier, 1 / (s * self.forward_c), self.return_r + 1 / (s * self.return_c)

    def true_gain(self, frequency):
        amplifier, forward, back = self.parts(frequency)
        return amplifier * forward / (forward + back)

    def true_margin(self):
        frequency = numpy.logspace(5, 9, 200001)
        gain = self.true_gain(frequency)
        k = numpy.nonzero(numpy.abs(gain) < 1)[0][0]
        return 180 + numpy.degrees(numpy.angle(gain[k])), frequency[k]


def record(loop, drift=(2e-3, -1e-3)):
    """Waveforms of both injections, with a slow drift on every node voltage."""
    waves = {name: numpy.zeros_like(TIME) for name in loop_margin.COLUMNS[1:]}
    rng = numpy.random.default_rng(5)
    for k in VOLTAGE_BINS:
        amplifier, forward, back = loop.parts(k / WINDOW)
        forward_v = 1e-3 / (1 + amplifier + back / forward)
        phasors = {"forward_v": forward_v, "return_v": forward_v - 1e-3, "forward_i": forward_v / forward, "return_i": -forward_v / forward}
        phase = numpy.exp(1j * (2 * numpy.pi * k * TIME / WINDOW + rng.uniform(0, 2 * numpy.pi)))
        for name, phasor in phasors.items():
            waves[name] += numpy.real(phasor * phase)
    for k in CURRENT_BINS:
        amplifier, forward, back = loop.parts(k / WINDOW)
        node = 0.2e-6 / (1 / forward + (1 + amplifier) / back)
        phasors = {"forward_v": node, "return_v": node, "forward_i": node / forward, "return_i": node * (1 + amplifier) / back}
        phase = numpy.exp(1j * (2 * numpy.pi * k * TIME / WINDOW + rng.uniform(0, 2 * numpy.pi)))
        for name, phasor in phasors.items():
            waves[name] += numpy.real(phasor * phase)
    position = TIME / WINDOW
    for name in ("forward_v", "return_v"):
        waves[name] += 0.85 + drift[0] * position + drift[1] * position**2
    return {"time": TIME, **waves}


def write(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


def run(arguments, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status = loop_margin.main(arguments)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    return status, figures


# loop gain and margin

def test_known_margin():
    loop = Loop()
    degrees, crossing = loop.true_margin()
    found, frequency = loop_margin.margin(*loop_margin.loop_gain(record(loop)))
    assert 50 < degrees < 75
    assert found == pytest.approx(degrees, abs=0.3)
    assert frequency == pytest.approx(crossing, rel=0.02)


def test_voltage_injection_alone_reads_high():
    loop = Loop()
    frequency = numpy.array([k / WINDOW for k in VOLTAGE_BINS])
    amplifier, forward, back = loop.parts(frequency)
    alone, _ = loop_margin.margin(frequency, amplifier + back / forward)
    assert alone - loop.true_margin()[0] > 3


def test_second_pole_moves_margin():
    near, far = Loop(second=15e6), Loop(second=120e6)
    first = loop_margin.margin(*loop_margin.loop_gain(record(near)))[0]
    second = loop_margin.margin(*loop_margin.loop_gain(record(far)))[0]
    assert first == pytest.approx(near.true_margin()[0], abs=0.3)
    assert second == pytest.approx(far.true_margin()[0], abs=0.3)
    assert second - first > 10


def test_wrong_sign_fails():
    with pytest.raises(loop_margin.LoopError):
        loop_margin.margin(*loop_margin.loop_gain(record(Loop(sign=-1))))


def test_no_gain_at_lowest_tone_fails():
    with pytest.raises(loop_margin.LoopError):
        loop_margin.margin(*loop_margin.loop_gain(record(Loop(gain=2))))


def test_gain_above_one_at_highest_tone_fails():
    with pytest.raises(loop_margin.LoopError):
        loop_margin.margin(*loop_margin.loop_gain(record(Loop(gain=3e6, second=3e9))))


def test_worst_crossing_in_both_orders():
    frequency = numpy.array([1, 2, 3, 4, 5, 6, 7]) * 1e6
    magnitude = numpy.array([4, 2, 0.5, 2, 0.5, 0.4, 0.3])
    early = numpy.array([-90, -95, -100, -150, -160, -165, -170])
    late = numpy.array([-90, -140, -150, -100, -110, -115, -120])
    for phase, least in ((early, 25), (late, 35)):
        gain = magnitude * numpy.exp(1j * numpy.radians(phase))
        forward = loop_margin.margin(frequency, gain)
        backward = loop_margin.margin(frequency[::-1], gain[::-1])
        assert forward == backward
        assert forward[0] == pytest.approx(least, abs=1e-9)


def test_rising_crossing_counts():
    frequency = numpy.array([1, 2, 3, 4]) * 1e6
    gain = numpy.array([2, 0.5, 2, 0.5]) * numpy.exp(1j * numpy.radians([-90, -150, -170, -100]))
    degrees, crossing = loop_margin.margin(frequency, gain)
    assert degrees == pytest.approx(20, abs=1e-9)
    assert 2e6 < crossing < 3e6


# records and command line

def test_worst_record_in_both_orders(tmp_path, monkeypatch, capsys):
    write(tmp_path / "near.txt", record(Loop(second=15e6)))
    write(tmp_path / "far.txt", record(Loop(second=120e6)))
    least = Loop(second=15e6).true_margin()[0]
    _, first = run(["p1=near.txt,far.txt"], tmp_path, monkeypatch, capsys)
    _, second = run(["p1=far.txt,near.txt"], tmp_path, monkeypatch, capsys)
    assert first["pm_p1_deg"] == second["pm_p1_deg"] == first["pm_deg"]
    assert first["pm_p1_deg"][0] == pytest.approx(least, abs=0.3)


def test_every_label_printed(tmp_path, monkeypatch, capsys):
    write(tmp_path / "near.txt", record(Loop(second=30e6)))
    write(tmp_path / "far.txt", record(Loop(second=120e6)))
    status, figures = run(["hold=near.txt", "amplify=far.txt"], tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["pm_deg"] == figures["pm_hold_deg"] + figures["pm_amplify_deg"]
    assert set(figures) == {"pm_hold_deg", "fc_hold_mhz", "pm_amplify_deg", "fc_amplify_mhz", "pm_deg"}


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    status, figures = run(["hold=absent.txt"], tmp_path, monkeypatch, capsys)
    assert status == 1
    assert not figures


@pytest.mark.parametrize("case", ["garbled_value.txt", "missing_column.txt", "short_line.txt"])
def test_garbled_record_fails(case, monkeypatch, capsys):
    status, figures = run([f"hold={case}"], CASES, monkeypatch, capsys)
    assert status == 1
    assert not figures


def test_uneven_time_fails(tmp_path, monkeypatch, capsys):
    columns = record(Loop())
    columns["time"] = TIME.copy()
    columns["time"][100] += 0.1e-9
    write(tmp_path / "uneven.txt", columns)
    status, figures = run(["hold=uneven.txt"], tmp_path, monkeypatch, capsys)
    assert status == 1
    assert not figures


def test_no_record_fails(tmp_path, monkeypatch, capsys):
    assert run([], tmp_path, monkeypatch, capsys)[0] == 1


# common-mode refresh

def refresh_record(levels):
    """Common mode that reads levels[k] just before the k-th refresh, p1 and p2 with 10 ns gaps."""
    half, gap, first = 416.667e-9, 10e-9, 300e-9
    time = numpy.arange(0, first + gap + half * (len(levels) - 1) + 5e-9, 0.5e-9)
    phase = numpy.floor((time - first) / half)
    inside = (time - first) - phase * half
    p1 = numpy.where((phase >= 0) & (phase % 2 == 1) & (inside > gap), 1.8, 0.0)
    p2 = numpy.where((phase >= 0) & (phase % 2 == 0) & (inside > gap), 1.8, 0.0)
    p1[time < first] = 1.8
    common = numpy.full_like(time, levels[0])
    for k, start in enumerate(first + gap + half * numpy.arange(len(levels) - 1)):
        common[time >= start] = levels[k + 1]
    return {"time": time, "common": common, "p1": p1, "p2": p2}


def decaying(ratio, kick=0.0, step=0.03, count=7):
    """Levels after a step that each refresh scales by ratio, with a kick that p2's refreshes alone add."""
    error, levels = step, []
    for k in range(count):
        levels.append(0.85 + error + (kick if k % 2 else 0.0))
        error *= ratio
    return levels


def test_refresh_known_decay():
    decay, change = loop_margin.refresh_decay(refresh_record(decaying(0.6)), 0.9, 20e-9, 1e-3)
    assert decay == pytest.approx(0.6, abs=1e-6)
    assert change == pytest.approx(0.03 * (0.36 - 1), abs=1e-9)


def test_refresh_kick_of_one_phase_cancels():
    decay, _ = loop_margin.refresh_decay(refresh_record(decaying(0.4, kick=-0.2)), 0.9, 20e-9, 1e-3)
    assert decay == pytest.approx(0.4, abs=1e-6)


def test_refresh_overshoot_counts():
    assert loop_margin.refresh_decay(refresh_record(decaying(-0.8)), 0.9, 20e-9, 1e-3)[0] == pytest.approx(0.8, abs=1e-6)


def test_refresh_growth_reads_above_one():
    assert loop_margin.refresh_decay(refresh_record(decaying(1.2)), 0.9, 20e-9, 1e-3)[0] == pytest.approx(1.2, abs=1e-6)


def test_refresh_worst_in_both_orders():
    slow = [0.0, 10.0, 1.0, 11.0, 1.49, 11.25]
    fast = [0.0, 10.0, 1.0, 11.0, 1.25, 11.49]
    assert loop_margin.refresh_decay(refresh_record(slow), 0.9, 20e-9, 1e-3)[0] == pytest.approx(0.7, abs=1e-9)
    assert loop_margin.refresh_decay(refresh_record(fast), 0.9, 20e-9, 1e-3)[0] == pytest.approx(0.7, abs=1e-9)


def test_refresh_without_step_fails():
    with pytest.raises(loop_margin.LoopError):
        loop_margin.refresh_decay(refresh_record(decaying(0.6, step=1e-5)), 0.9, 20e-9, 1e-3)


def test_refresh_too_short_fails():
    with pytest.raises(loop_margin.LoopError):
        loop_margin.refresh_decay(refresh_record(decaying(0.6, count=5)), 0.9, 20e-9, 1e-3)


def test_refresh_printed(tmp_path, monkeypatch, capsys):
    write(tmp_path / "refresh.txt", refresh_record(decaying(0.6)))
    status, figures = run(["--refresh", "refresh.txt"], tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["refresh_decay"] == [pytest.approx(0.6, abs=1e-4)]
    assert figures["refresh_step_mv"] == [pytest.approx(30 * (0.36 - 1), abs=1e-3)]
