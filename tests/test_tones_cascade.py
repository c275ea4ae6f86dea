import numpy as np
import pytest

from measure import tones
from measure.tones import MeasureError

VREF = 0.65
FIRST, PERIOD, COUNT = 8.048e-6, 100e-9, 200


def butterworth4(frequency, corner=500e3):
    return 1 / np.sqrt(1 + (frequency / corner) ** 8)


def cascade_run(gain=butterworth4, drop=None, stop=None):
    time = np.arange(0, 28.1e-6, 5e-9)
    vout = np.full_like(time, VREF)
    for tone, amplitude in tones.CASCADE_TONES.items():
        if tone == drop:
            continue
        level = gain(tone) if stop is None or tone != 2.5e6 else stop
        vout += amplitude * level * np.sin(2 * np.pi * tone * time + 0.3)
    return time, vout


def swing_run(time, peaks):
    columns = [time, np.full_like(time, VREF)]
    for peak in peaks:
        columns.append(VREF + peak * np.sin(2 * np.pi * 50e3 * time))
    return np.column_stack(columns)


def test_known_cascade():
    time, vout = cascade_run()
    result = tones.cascade_figures(time, vout, FIRST, PERIOD, COUNT)
    assert result["gain_50k_db"] == pytest.approx(0.0, abs=0.01)
    assert result["corner_khz"] == pytest.approx(500.0, abs=1.0)
    assert result["rejection_db"] == pytest.approx(-20 * np.log10(butterworth4(2.5e6)), abs=0.1)


def test_stopband_amplitude_is_the_larger_input():
    # the 2.5 MHz output of 0.2 mV against a 90 mV input is 53 dB down, against 25 mV it would be 42 dB
    time, vout = cascade_run(stop=10 ** (-53 / 20))
    result = tones.cascade_figures(time, vout, FIRST, PERIOD, COUNT)
    assert result["rejection_db"] == pytest.approx(53.0, abs=0.1)


def test_missing_stopband_tone_fails():
    time, vout = cascade_run(drop=2.5e6)
    with pytest.raises(MeasureError):
        tones.cascade_figures(time, vout, FIRST, PERIOD, COUNT)


@pytest.mark.parametrize("peaks", [(0.10, 0.25, 0.17, 0.05), (0.25, 0.10, 0.05, 0.17)])
def test_largest_swing_in_both_orders(peaks):
    time, vout = cascade_run()
    result = tones.cascade_figures(time, vout, FIRST, PERIOD, COUNT, swing_run(time, peaks))
    assert result["swing_v"] == pytest.approx(0.25, abs=1e-3)
    assert [result[f"swing_oa{k}_v"] for k in range(1, 5)] == pytest.approx(list(peaks), abs=1e-3)


def test_swing_outside_the_record_fails():
    time, vout = cascade_run()
    early = swing_run(time[time < 5e-6], (0.1, 0.1, 0.1, 0.1))
    with pytest.raises(MeasureError):
        tones.cascade_figures(time, vout, FIRST, PERIOD, COUNT, early)
