import math

import pytest

from cobias import loopgain
from conftest import CASES, errors, run_deck


def write(path, gain, start=1e-3, stop=1e9, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade))
    lines = []
    for index in range(count + 1):
        frequency = start * 10 ** (index / per_decade)
        value = gain(frequency)
        lines.append(f" {frequency:.10e} {value.real:.10e} {value.imag:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def two_pole(gain, first, second):
    return lambda frequency: gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def analytic_margin(gain, first, second):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(gain, first, second)(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


def test_two_pole_loop_matches_its_analytic_margin(tmp_path):
    expected, crossing = analytic_margin(1e4, 100, 2e6)
    worst, frequency, count = loopgain.margin(*loopgain.read(write(tmp_path / "t.txt", two_pole(1e4, 100, 2e6))))
    assert count == 1
    assert worst == pytest.approx(expected, abs=0.2)
    assert frequency == pytest.approx(crossing, rel=0.02)


def test_a_second_pole_twice_as_low_gives_a_smaller_margin(tmp_path):
    wide, _, _ = loopgain.margin(*loopgain.read(write(tmp_path / "a.txt", two_pole(1e4, 100, 2e6))))
    narrow, _, _ = loopgain.margin(*loopgain.read(write(tmp_path / "b.txt", two_pole(1e4, 100, 1e6))))
    assert narrow < wide - 5


def test_inverted_loop_fails(tmp_path):
    path = write(tmp_path / "t.txt", lambda f: -two_pole(1e4, 100, 2e6)(f))
    with pytest.raises(loopgain.LoopError, match="not negative"):
        loopgain.margin(*loopgain.read(path))


def high_passed(gain, corner, first, second, low_poles=0, low_pole=None):
    def loop(frequency):
        value = two_pole(gain, first, second)(frequency) * (1j * frequency / corner) / (1 + 1j * frequency / corner)
        for _ in range(low_poles):
            value *= (1j * frequency / low_pole) / (1 + 1j * frequency / low_pole)
        return value
    return loop


def test_worst_of_two_crossings_in_both_orders(tmp_path):
    # Upper crossing worse: the two-pole margin, about 50 degrees here, against about 90 at the lower one.
    upper_worse = write(tmp_path / "upper.txt", high_passed(10, 1e-2, 1e5, 1e6), start=1e-6)
    worst, frequency, count = loopgain.margin(*loopgain.read(upper_worse), starts_below=True)
    assert count == 2 and frequency > 1e4 and worst < 70
    # Lower crossing worse: two more high-pass corners there leave about 0 to 20 degrees.
    lower_worse = write(tmp_path / "lower.txt", high_passed(10, 1e-2, 1e7, 1e9, low_poles=2, low_pole=1e-2), start=1e-6, stop=1e11)
    worst, frequency, count = loopgain.margin(*loopgain.read(lower_worse), starts_below=True)
    assert count == 2 and frequency < 1 and worst < 45


def test_sweep_that_ends_above_unity_fails(tmp_path):
    with pytest.raises(loopgain.LoopError, match="where the sweep ends"):
        loopgain.margin(*loopgain.read(write(tmp_path / "t.txt", two_pole(1e4, 100, 2e6), stop=1e5)))


def test_gate_sweep_that_starts_above_unity_fails(tmp_path):
    path = write(tmp_path / "t.txt", high_passed(10, 1e-2, 1e5, 1e6), start=1)
    with pytest.raises(loopgain.LoopError, match="where the sweep starts"):
        loopgain.margin(*loopgain.read(path), starts_below=True)


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(loopgain.LoopError, match="missing"):
        loopgain.read(tmp_path / "none.txt")
    path = write(tmp_path / "t.txt", two_pole(1e4, 100, 2e6))
    lines = path.read_text().split("\n")
    (tmp_path / "short.txt").write_text("\n".join(lines[:5] + [lines[5][:20]] + lines[6:]))
    with pytest.raises(loopgain.LoopError, match="line 6"):
        loopgain.read(tmp_path / "short.txt")
    (tmp_path / "nan.txt").write_text(path.read_text().replace(lines[7].split()[1], "nan", 1))
    with pytest.raises(loopgain.LoopError, match="finite"):
        loopgain.read(tmp_path / "nan.txt")


def test_post_script_fails_without_its_files(tmp_path, capsys):
    assert loopgain.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error:")


def run_known(tmp_path, **params):
    log = run_deck(CASES / "tian_known.sp", tmp_path, **params)
    assert not errors(log), errors(log)[0]
    return [loopgain.margin(*loopgain.read(tmp_path / f"loop_{name}.txt"), starts_below=True) for name in ("tia", "gate")]


def test_tian_injection_on_a_known_loop(tmp_path):
    # One high-pass: the upper crossing (910 kHz, 65.59 deg) is the worse; two: the lower (31.6 mHz, 3.63 deg).
    (upper, upper_hz, upper_count), (lower, lower_hz, lower_count) = run_known(tmp_path)
    assert upper == pytest.approx(65.59, abs=0.1) and upper_hz == pytest.approx(910.18e3, rel=0.01) and upper_count == 2
    assert lower == pytest.approx(3.63, abs=0.1) and lower_hz == pytest.approx(31.64e-3, rel=0.01) and lower_count == 2


def test_tian_injection_sees_a_doubled_gain(tmp_path):
    (upper, upper_hz, _), _ = run_known(tmp_path, gain=6000)
    assert upper < 60 and upper_hz > 1.3e6
