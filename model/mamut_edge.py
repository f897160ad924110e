import math
from dataclasses import dataclass

import numpy as np

LIGHT_SPEED = 299_792_458.0


@dataclass(frozen=True)
class Parameters:
    vdd: float              # V
    pulse_energy: float     # J, Eap: a one's bit period less a zero's
    clock_energy: float     # J, E_ck: a zero's bit period
    sleep_current: float    # A, power manager and core asleep

    @property
    def sleep_power(self):
        return self.vdd * self.sleep_current


# power

def mean_power(parameters, rate, clock):
    """P = Eap * rate + E_ck * f_ck + P_sleep, with rate the pulses and f_ck the clock edges a second."""
    return parameters.pulse_energy * np.asarray(rate, float) \
        + parameters.clock_energy * np.asarray(clock, float) + parameters.sleep_power


def power_error_pct(model, measured):
    if not measured > 0:
        raise ValueError(f"measured mean power {measured!r} W is not positive")
    return 100.0 * abs(model - measured) / measured


# trim

def trim_parameters(record, code):
    """Parameters at one TRIM code from a model bench record: that code's Eap and sleep current, E_ck shared."""
    codes = record.get("codes")
    entry = codes.get(code) if isinstance(codes, dict) else None
    if not isinstance(entry, dict):
        raise ValueError(f"no model data for trim code {code!r}")
    values = {"vdd": record.get("vdd"), "pulse_energy": entry.get("pulse_energy"),
              "clock_energy": record.get("clock_energy"), "sleep_current": entry.get("sleep_current")}
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"trim code {code}: {key} = {value!r} is not a number")
    if values["vdd"] <= 0 or values["pulse_energy"] <= 0 or values["clock_energy"] < 0 or values["sleep_current"] < 0:
        raise ValueError(f"trim code {code}: a supply, energy or current of the wrong sign")
    return Parameters(**values)


# link

def received_power(distance, eirp=4.0, frequency=915e6, gain=1.0):
    """Friis, free space, for a tag antenna of the given gain."""
    distance = np.asarray(distance, float)
    if np.any(distance <= 0):
        raise ValueError("range must be positive")
    wavelength = LIGHT_SPEED / frequency
    return eirp * gain * (wavelength / (4 * math.pi * distance)) ** 2


def rate_at_range(parameters, distance, efficiency=0.15, eirp=4.0, frequency=915e6, gain=1.0):
    """Highest bit rate, every bit a one, that the harvested downlink pays for; zero where sleep alone is not paid."""
    harvested = efficiency * received_power(distance, eirp, frequency, gain)
    per_bit = parameters.pulse_energy + parameters.clock_energy
    return np.maximum((harvested - parameters.sleep_power) / per_bit, 0.0)


# pulse shape

def output_pulse(time, drive_current, frequency, transimpedance, step=1e-12, length=40e-9):
    """RFOUT from the current into the ladder, through the ladder's transimpedance V(RFOUT)/I.

    The current is sampled on a uniform grid from its first point and padded to length, and the
    transimpedance is taken as zero outside the frequencies it was computed at.
    """
    time = np.asarray(time, float)
    drive_current = np.asarray(drive_current, float)
    frequency = np.asarray(frequency, float)
    transimpedance = np.asarray(transimpedance, complex)
    if time.size < 2 or time.size != drive_current.size:
        raise ValueError("drive current waveform too short or unequal vectors")
    if frequency.size < 2 or frequency.size != transimpedance.size or np.any(np.diff(frequency) <= 0):
        raise ValueError("transimpedance needs rising frequencies, one value each")

    points = int(round(length / step))
    grid = time[0] + step * np.arange(points)
    samples = np.interp(grid, time, drive_current, right=0.0)
    bins = np.fft.rfftfreq(points, step)
    inside = (bins >= frequency[0]) & (bins <= frequency[-1])
    response = np.zeros(bins.size, complex)
    response[inside] = np.interp(bins[inside], frequency, transimpedance.real) \
        + 1j * np.interp(bins[inside], frequency, transimpedance.imag)
    return grid, np.fft.irfft(np.fft.rfft(samples) * response, n=points)


# jitter

def jitter_rms(noise_rms, slopes):
    """Stages add in power: each stage's output noise over its edge's slope at the crossing."""
    noise_rms = np.asarray(noise_rms, float)
    slopes = np.abs(np.asarray(slopes, float))
    if noise_rms.size == 0 or noise_rms.size != slopes.size:
        raise ValueError("one noise figure and one slope a stage")
    if np.any(slopes == 0) or np.any(noise_rms < 0):
        raise ValueError("a stage has a flat edge or a negative noise figure")
    return float(np.sqrt(np.sum((noise_rms / slopes) ** 2)))


# keying

def sequence_spectrum(time, pulses, bits, polarities, period, frequency):
    """Energy spectral density (V^2 s^2) of one pass of a bit sequence, each one sent as the pulse of its
    polarity (pulses[0] for POL low, pulses[1] for POL high) one period after the last bit.

    A pulse's transform is summed with the delay of its bit, so a 64 us sequence needs no 64 us grid."""
    time = np.asarray(time, float)
    frequency = np.asarray(frequency, float)
    if len(bits) != len(polarities):
        raise ValueError(f"{len(polarities)} polarities for {len(bits)} bits")
    if len(pulses) != 2 or any(np.asarray(pulse).shape != time.shape for pulse in pulses):
        raise ValueError("one pulse of each polarity on the time grid is needed")
    step = time[1] - time[0]
    kernel = np.exp(-2j * np.pi * np.outer(frequency, time))
    transforms = [kernel @ np.asarray(pulse, float) * step for pulse in pulses]
    total = np.zeros(frequency.size, complex)
    for index, (bit, polarity) in enumerate(zip(bits, polarities)):
        if bit:
            total += transforms[polarity] * np.exp(-2j * np.pi * frequency * index * period)
    return np.abs(total) ** 2
