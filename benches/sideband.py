import math

import numpy as np

import measure


def tone(t, x, frequency):
    """Complex amplitude c of x = offset + slope t + Re(c exp(j 2 pi f t)), by least squares.

    The fit takes the last whole number of periods of the record, so that a settling start
    weighs as little as the record allows."""
    t, x = measure._series(t, x)
    frequency = measure._positive("frequency", frequency)
    periods = math.floor((t[-1] - t[0]) * frequency * (1 + 1e-9))
    if periods < 2:
        raise ValueError(f"record of {t[-1] - t[0]:.4g} s holds fewer than 2 periods of {frequency:.4g} Hz")
    keep = t >= t[-1] - periods / frequency * (1 + 1e-9)
    t, x = t[keep], x[keep]
    if t.size < 8 * periods:
        raise ValueError(f"{t.size} samples over {periods} periods, at least 8 a period are needed")

    omega = 2 * math.pi * frequency
    middle = 0.5 * (t[0] + t[-1])
    basis = np.column_stack([np.ones_like(t), t - middle, np.cos(omega * t), np.sin(omega * t)])
    solution, _, rank, _ = np.linalg.lstsq(basis, x, rcond=None)
    if rank < 4:
        raise ValueError("samples do not resolve the tone")
    return complex(solution[2], -solution[3])


def sidebands_dbc(phase, am):
    """(upper, lower) sideband in dBc of A (1 + Re(am e^jwt)) cos(w0 t + Re(phase e^jwt)).

    phase is the complex phase deviation in rad and am the complex AM index. Each sideband is
    half the phasor sum of its AM and FM parts, which is within 0.3 dB of the Bessel terms up
    to 0.5 rad."""
    phase = complex(phase)
    am = complex(am)
    if not (math.isfinite(abs(phase)) and math.isfinite(abs(am))):
        raise ValueError(f"phase {phase!r} or am {am!r} is not finite")
    if abs(phase) > 0.5 or abs(am) > 0.5:
        raise ValueError(f"phase {abs(phase):.3g} rad or am {abs(am):.3g} is too large for the small-signal sidebands")
    upper = abs(am + 1j * phase) / 2
    lower = abs(am - 1j * phase) / 2
    if upper == 0 and lower == 0:
        raise ValueError("no modulation was found, so no sideband can be given")
    floor = 1e-12
    return 20 * math.log10(max(upper, floor)), 20 * math.log10(max(lower, floor))


def demodulate(t, v, start):
    """Excess phase and amplitude of an LO waveform, one sample a carrier cycle after start.

    Phase comes from rising zero crossings against the straight line of a fixed carrier, and
    amplitude from half the peak-to-peak value of each whole cycle."""
    t, v = measure._series(t, v)
    start = measure._number("start", start)
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start!r} is outside the data ({t[0]!r} to {t[-1]!r})")
    crossings = measure._crossings(t, v, 0.0)
    crossings = crossings[crossings >= start]
    if crossings.size < 20:
        raise ValueError(f"{crossings.size} rising crossings after {start!r}, at least 20 are needed")

    cycles = np.arange(crossings.size)
    slope, intercept = np.polyfit(cycles, crossings, 1)
    phase = -2 * math.pi * (crossings - (intercept + slope * cycles)) / slope

    times, amplitudes = [], []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        inside = np.nonzero((t > begin) & (t < end))[0]
        if inside.size < 2:
            raise ValueError(f"cycle from {begin:.6g} s holds {inside.size} samples, too few for its peaks")
        _, high = measure._extreme(t, v, inside[np.argmax(v[inside])])
        _, low = measure._extreme(t, v, inside[np.argmin(v[inside])])
        times.append(0.5 * (begin + end))
        amplitudes.append(0.5 * (high - low))
    return crossings, phase, np.array(times), np.array(amplitudes)


def waveform_sidebands(t, v, frequency, start):
    """(upper, lower, phase, am) of the modulation at frequency on an LO waveform after start."""
    crossing_times, phase, cycle_times, amplitudes = demodulate(t, v, start)
    phase_tone = tone(crossing_times, phase, frequency)
    am_tone = tone(cycle_times, amplitudes, frequency) / float(np.mean(amplitudes))
    upper, lower = sidebands_dbc(phase_tone, am_tone)
    return upper, lower, phase_tone, am_tone


def waveform_spur_dbc(t, v, frequency, start):
    """The larger sideband of the modulation at frequency, in dBc."""
    upper, lower, _, _ = waveform_sidebands(t, v, frequency, start)
    return max(upper, lower)
