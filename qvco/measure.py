"""Oscillator waveform measurements"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

MIN_PERIODS = 20
SETTLE_LOW_V = 0.3
SETTLE_HIGH_V = 0.5
CODE_THRESHOLD_V = 0.4
HYSTERESIS = 0.1
BAND_LOW_GHZ = 9.7
BAND_HIGH_GHZ = 10.3
# A supply step below 1 % of nominal means that the pushing deck's supply scale did not take.
MIN_SUPPLY_STEP = 0.01

# An amplitude after a supply and temperature move counts as settled once the two halves of
# its reading window agree within 0.5 %. The held run still creeps down by about 0.1 % in 5 ns
# as nbias recovers from the units switched on at enable.
SETTLED_FRACTION = 0.005
SUPPLY_NODE = "supply"
TEMPERATURE_SLACK = 0.01
SUPPLY_SLACK = 1e-3
BAND_DRIVES = ("band_drive0", "band_drive1", "band_drive2", "band_drive3")

SYSTEM_COLUMNS = [
    "time", "ip", "in", "qp", "qn", "oip", "oin", "oqp", "oqn",
    "tisw", "ticpl", "tqsw", "tqcpl", "idd", "en", "b0", "b1", "b2", "b3", "b4",
    "bip", "bin", "bqp", "bqn",
]
BITS = ("b0", "b1", "b2", "b3", "b4")
BIT_GROUP_GAP = 1e-9
VCE_PAIRS = [
    ("ip", "tisw"), ("in", "tisw"), ("ip", "ticpl"), ("in", "ticpl"),
    ("qp", "tqsw"), ("qn", "tqsw"), ("qp", "tqcpl"), ("qn", "tqcpl"),
]
# buffer input bases against the collectors that they pull down
BUFFER_BC_PAIRS = [("bip", "oin"), ("bin", "oip"), ("bqp", "oqn"), ("bqn", "oqp")]


class MeasureError(Exception):
    pass


class NotSettledError(MeasureError):
    pass


def progress(message):
    print(f"measure: {message}", file=sys.stderr, flush=True)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def load_table(path, columns=None):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames) into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: data file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: data file is empty")

    # Name the columns, accepting v(node) for node
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name
             for name in lines[0].split()]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is '{names[0]}', expected 'time' "
                           "(write with set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: repeated columns {', '.join(repeated)} "
                           "(write with set wr_singlescale)")
    if columns is not None:
        missing = [name for name in columns if name not in names]
        if missing:
            raise MeasureError(f"{path}: missing columns {', '.join(missing)} "
                               f"(has {', '.join(names)})")

    # Parse the rows
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 3:
        raise MeasureError(f"{path}: table is short, {len(rows)} data rows")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"expected {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        number, field = next((number, field) for number, fields in enumerate(rows, start=2)
                             for field in fields if not is_number(field))
        raise MeasureError(f"{path}: line {number} holds '{field}', not a number") from None
    if not np.all(np.isfinite(data)):
        number = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise MeasureError(f"{path}: line {number} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        number = int(np.argmax(np.diff(data[:, 0]) < 0)) + 3
        raise MeasureError(f"{path}: time runs backwards at line {number}")

    wanted = names if columns is None else columns
    return {name: data[:, names.index(name)] for name in wanted}


def window_mask(time, t0, t1):
    if not t0 < t1:
        raise MeasureError(f"window {t0:g} to {t1:g} s is empty")

    # Allow for rounding of the window ends given in ns
    slack = 1e-9 * (time[-1] - time[0])
    if t0 < time[0] - slack or t1 > time[-1] + slack:
        raise MeasureError(f"window {t0:g} to {t1:g} s lies outside the record "
                           f"({time[0]:g} to {time[-1]:g} s)")
    mask = (time >= t0) & (time <= t1)
    if mask.sum() < 2:
        raise MeasureError(f"window {t0:g} to {t1:g} s holds fewer than 2 samples")
    return mask


def rising_crossings(time, signal, t0, t1, hysteresis=HYSTERESIS):
    """Interpolated times at which the signal rises through zero within [t0, t1].

    A crossing counts only once the signal has gone below -h and then above +h,
    where h is the hysteresis fraction of the peak in the window, so that noise
    near zero adds no crossings.
    """
    mask = window_mask(time, t0, t1)
    t = time[mask]
    s = signal[mask]
    band = hysteresis * 0.5 * (s.max() - s.min())

    # Find the zero crossings
    zero = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    if zero.size == 0 or band <= 0:
        return np.array([])

    # Keep those armed by a swing below -h and completed above +h
    state = np.where(s > band, 1, np.where(s < -band, -1, 0))
    outside = np.flatnonzero(state)
    last_outside = np.searchsorted(outside, np.arange(s.size), "right") - 1
    filled = np.where(last_outside >= 0, state[outside[np.maximum(last_outside, 0)]], 0)
    completed = np.flatnonzero((filled[:-1] == -1) & (filled[1:] == 1)) + 1
    last = np.searchsorted(zero, completed, "left") - 1
    chosen = zero[last[last >= 0]]

    # Interpolate each crossing
    fraction = -s[chosen] / (s[chosen + 1] - s[chosen])
    return t[chosen] + fraction * (t[chosen + 1] - t[chosen])


def frequency(time, signal, t0, t1, min_periods=MIN_PERIODS):
    """Frequency in Hz from the rising zero crossings in [t0, t1]."""
    crossings = rising_crossings(time, signal, t0, t1)
    periods = crossings.size - 1
    if periods < min_periods:
        raise MeasureError(f"{max(periods, 0)} periods in the window {t0:g} to {t1:g} s, "
                           f"at least {min_periods} needed")
    return periods / (crossings[-1] - crossings[0])


def peak_amplitude(time, signal, t0, t1):
    """Differential peak amplitude, half of max minus min over [t0, t1]."""
    s = signal[window_mask(time, t0, t1)]
    return 0.5 * (s.max() - s.min())


def envelope(time, signal, start, period):
    """Peak amplitude in consecutive one-period blocks from start to the end of the record.

    Returns the block start times and half of max minus min in each block. Any
    block of one full period holds both extremes of a steady sine, whatever its
    phase. A partial last block is dropped.
    """
    if period <= 0:
        raise MeasureError(f"period {period:g} s is not positive")
    count = int(np.floor((time[-1] - start) / period))
    if start < time[0] or count < 1:
        raise MeasureError(f"no full period between {start:g} s and the end of the record")
    starts = start + period * np.arange(count)
    edges = np.searchsorted(time, np.append(starts, starts[-1] + period), "left")
    if np.any(np.diff(edges) < 2):
        raise MeasureError("record is sampled too coarsely for one value a period")
    highs = np.maximum.reduceat(signal, edges[:-1])
    lows = np.minimum.reduceat(signal, edges[:-1])

    # Trim reduceat's open last block back to one period
    final = slice(edges[-2], edges[-1])
    highs[-1] = signal[final].max()
    lows[-1] = signal[final].min()
    return starts, 0.5 * (highs - lows)


def settle_time(time, signal, enable, period, low=SETTLE_LOW_V, high=SETTLE_HIGH_V):
    """Time from enable until the per-period amplitude stays within [low, high].

    Raises NotSettledError when the last full period of the record is outside
    the band, because no finite figure would be honest there.
    """
    starts, amplitude = envelope(time, signal, enable, period)
    outside = np.flatnonzero((amplitude < low) | (amplitude > high))
    if outside.size and outside[-1] == amplitude.size - 1:
        raise NotSettledError(f"amplitude {amplitude[-1]:.3f} V in the last period is "
                              f"outside {low:g} to {high:g} V, never settles")
    if outside.size == 0:
        return 0.0
    return starts[outside[-1]] + period - enable


def wrap_degrees(angle):
    """Wrap an angle in degrees to (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def iq_lag(time, i_signal, q_signal, t0, t1):
    """Mean phase in degrees by which Q lags I, from rising crossings in [t0, t1].

    Each I crossing is paired with the next Q crossing. The per-cycle lags are
    averaged on the circle, so that lags either side of the wrap do not cancel.
    """
    f = frequency(time, i_signal, t0, t1)
    i_crossings = rising_crossings(time, i_signal, t0, t1)
    q_crossings = rising_crossings(time, q_signal, t0, time[-1])
    following = np.searchsorted(q_crossings, i_crossings, "right")
    paired = following < q_crossings.size
    if paired.sum() < MIN_PERIODS:
        raise MeasureError(f"{paired.sum()} I crossings have a following Q crossing, "
                           f"at least {MIN_PERIODS} needed")
    delay = q_crossings[following[paired]] - i_crossings[paired]
    if np.any(delay * f > 1.5):
        raise MeasureError("Q misses crossings within the window")
    lag = np.radians(360.0 * f * delay)
    return float(wrap_degrees(np.degrees(np.angle(np.mean(np.exp(1j * lag))))))


def iq_error(lag):
    """Quadrature error in degrees."""
    return abs(lag - 90.0)


def lowest_code_reaching(amplitudes, threshold=CODE_THRESHOLD_V):
    """Lowest code whose amplitude reaches the threshold, or None."""
    reaching = [code for code, amplitude in amplitudes.items() if amplitude >= threshold]
    return min(reaching) if reaching else None


def held_code_error(held, amplitudes, threshold=CODE_THRESHOLD_V):
    """Held code less the lowest code reaching the threshold, in LSB.

    amplitudes maps each code from held-2 to held+1 (those within 0 to 31) to
    its amplitude. The result is +2 when even held-2 reaches the threshold and
    -2 when not even held+1 does.
    """
    expected = {code for code in range(held - 2, held + 2) if 0 <= code <= 31}
    if set(amplitudes) != expected:
        raise MeasureError(f"amplitudes are for codes {sorted(amplitudes)}, "
                           f"expected {sorted(expected)}")
    lowest = lowest_code_reaching(amplitudes, threshold)
    if lowest is None:
        return -2
    return held - lowest


def vce_peak(table, pairs=VCE_PAIRS, t0=None):
    """Peak collector-emitter voltage over time from t0 on and over (collector, emitter) pairs."""
    return peak_difference(table, pairs, t0)


def peak_difference(table, pairs, t0=None):
    """Peak of first minus second over time from t0 on and over the pairs."""
    time = table["time"]
    mask = np.ones(time.size, bool) if t0 is None else window_mask(time, t0, time[-1])
    return max(float(np.max(table[a][mask] - table[b][mask])) for a, b in pairs)


def level_crossings(time, signal, level):
    """Interpolated times and directions (+1 rising, -1 falling) at which the signal crosses level."""
    above = signal >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def logic_transitions(time, signal, high, t0):
    """Mid-swing time and 10 to 90 % edge of every full transition after t0.

    A transition counts only when the signal passes the 10 % and the 90 % level between its
    neighbouring mid-swing crossings, so glitches that stay inside the swing are left out.
    """
    mids, directions = level_crossings(time, signal, 0.5 * high)
    levels = {level: level_crossings(time, signal, level * high) for level in (0.1, 0.9)}
    bounds = np.concatenate([[-np.inf], mids, [np.inf]])
    transitions = []
    for number, (mid, direction) in enumerate(zip(mids, directions)):
        if mid <= t0:
            continue
        start_level, finish_level = (0.1, 0.9) if direction > 0 else (0.9, 0.1)
        starts, start_directions = levels[start_level]
        finishes, finish_directions = levels[finish_level]
        before = starts[(starts > bounds[number]) & (starts <= mid) & (start_directions == direction)]
        after = finishes[(finishes >= mid) & (finishes < bounds[number + 2])
                         & (finish_directions == direction)]
        if before.size and after.size:
            transitions.append((mid, after[0] - before[-1]))
    return transitions


def bit_timing(table, enable, bits=BITS, gap=BIT_GROUP_GAP):
    """Largest skew between bits that switch together, and the slowest 10 to 90 % edge, after enable.

    Transitions of different bits within gap of each other form one code step. Both figures
    are in seconds.
    """
    high = float(np.max(table["en"]))
    if high <= 0:
        raise MeasureError("en never rises, so the logic level is unknown")
    events = sorted((mid, edge, name) for name in bits
                    for mid, edge in logic_transitions(table["time"], table[name], high, enable))
    if not events:
        raise MeasureError("no bit switches after enable")

    # Group the transitions into code steps
    steps, current = [], [events[0]]
    for event in events[1:]:
        if event[0] - current[-1][0] > gap:
            steps.append(current)
            current = []
        current.append(event)
    steps.append(current)
    shared = [step for step in steps if len({name for _, _, name in step}) > 1]
    if not shared:
        raise MeasureError("no code step switches two bits together")
    skew = max(max(mid for mid, _, _ in step) - min(mid for mid, _, _ in step) for step in shared)
    return skew, max(edge for _, edge, _ in events)


def supply_current_ma(time, idd, t0, t1):
    """Time-weighted mean of the supply current over [t0, t1], in mA."""
    mask = window_mask(time, t0, t1)
    t = time[mask]
    i = idd[mask]
    return 1e3 * np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (t[-1] - t[0])


def code_from_bits(table, bits=BITS):
    """Code read from the DAC bits at the end of the record, threshold half the en high level."""
    half = 0.5 * float(np.max(table["en"]))
    return sum(1 << k for k, name in enumerate(bits) if table[name][-1] > half)


def system_figures(table, enable, t0, t1):
    time = table["time"]
    i_tank = table["ip"] - table["in"]
    q_tank = table["qp"] - table["qn"]
    i_out = table["oip"] - table["oin"]
    q_out = table["oqp"] - table["oqn"]

    # Measure the steady figures
    f = frequency(time, i_out, t0, t1)
    lag = iq_lag(time, i_out, q_out, t0, t1)
    figures = [
        ("amp_v", peak_amplitude(time, i_tank, t0, t1)),
        ("amp_v", peak_amplitude(time, q_tank, t0, t1)),
        ("idd_ma", supply_current_ma(time, table["idd"], t0, t1)),
        ("lag_deg", lag),
        ("iq_error_deg", iq_error(lag)),
        ("vce_peak_v", vce_peak(table, t0=enable)),
        ("f_ghz", f * 1e-9),
        ("code", code_from_bits(table)),
    ]
    skew, edge = bit_timing(table, enable)
    figures += [
        ("bit_skew_ns", skew * 1e9),
        ("bit_edge_ns", edge * 1e9),
        ("buffer_vbc_v", peak_difference(table, BUFFER_BC_PAIRS, t0=enable)),
    ]

    # Time the later of the two tanks, and print a failed figure where one never settles
    try:
        settle = max(settle_time(time, i_tank, enable, 1.0 / f),
                     settle_time(time, q_tank, enable, 1.0 / f))
    except NotSettledError as error:
        progress(f"settle time failed: {error}")
        return [("settle_ns", None)] + figures
    return [("settle_ns", settle * 1e9)] + figures


def iq_figures(table, t0, t1):
    lag = iq_lag(table["time"], table["oip"] - table["oin"], table["oqp"] - table["oqn"], t0, t1)
    return [("iq_error_deg", iq_error(lag)), ("lag_deg", lag)]


def core_figures(table, t0, t1):
    """Lag, frequency and amplitudes at the tank nodes."""
    time = table["time"]
    i_tank = table["ip"] - table["in"]
    q_tank = table["qp"] - table["qn"]
    lag = iq_lag(time, i_tank, q_tank, t0, t1)
    return [
        ("lag_deg", lag),
        ("iq_error_deg", iq_error(lag)),
        ("f_ghz", frequency(time, i_tank, t0, t1) * 1e-9),
        ("amp_v", peak_amplitude(time, i_tank, t0, t1)),
        ("amp_v", peak_amplitude(time, q_tank, t0, t1)),
    ]


def local_gains(levels, frequencies):
    """Slope of frequency against control at each point, from its neighbours on both sides.

    The end points take the one segment that they have. Levels must rise.
    """
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.size < 2 or levels.size != frequencies.size:
        raise MeasureError(f"{levels.size} control levels against {frequencies.size} frequencies")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("a control level or frequency is not finite")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("control levels do not rise")
    before = np.r_[0, np.arange(levels.size - 1)]
    after = np.r_[np.arange(1, levels.size), levels.size - 1]
    return (frequencies[after] - frequencies[before]) / (levels[after] - levels[before])


def gain_ratio(levels, frequencies, low=BAND_LOW_GHZ, high=BAND_HIGH_GHZ):
    """Largest over smallest local gain among the points whose frequency lies within low to high.

    Every segment that touches such a point must rise as well, because a central gain spans two
    segments and stays positive across a dip in one of them.
    """
    gains = local_gains(levels, frequencies)
    frequencies = np.asarray(frequencies, dtype=float)
    inside = (frequencies >= low) & (frequencies <= high)
    if inside.sum() < 2:
        raise MeasureError(f"{inside.sum()} control points within {low} to {high} GHz, at least 2 needed")
    touching = inside[:-1] | inside[1:]
    chosen = gains[inside]
    if np.any(chosen <= 0) or np.any(np.diff(frequencies)[touching] <= 0):
        raise MeasureError("the frequency does not rise with the control within the band")
    return chosen.max() / chosen.min()


def band_margins(f_min, f_max, low=BAND_LOW_GHZ, high=BAND_HIGH_GHZ):
    """Per cent by which the band reaches past the required range, below and above."""
    if not (np.isfinite(f_min) and np.isfinite(f_max)):
        raise MeasureError("a band end is not finite")
    if f_min > f_max:
        raise MeasureError(f"band's lower end {f_min:g} GHz lies above its upper end {f_max:g} GHz")
    return 100 * (low - f_min) / low, 100 * (f_max - high) / high


def band_frequencies(measured, bands):
    """Every band's frequency from band 0, each bit alone and the top band, in the units given.

    The bits' capacitances add, so 1/f^2 of a band is that of band 0 plus each of its bits' own
    steps. Measured bands keep their measured frequency. Returns the frequencies and the per cent by
    which the sum misses the measured top band.
    """
    top = bands - 1
    bits = top.bit_length()
    needed = [0, top] + [1 << bit for bit in range(bits)]
    missing = [band for band in needed if band not in measured]
    if missing:
        raise MeasureError(f"band sum needs bands {missing}")
    values = np.array([measured[band] for band in needed], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("a measured band frequency is not a positive number")
    base = measured[0] ** -2
    steps = [measured[1 << bit] ** -2 - base for bit in range(bits)]

    def summed(band):
        return (base + sum(step for bit, step in enumerate(steps) if band >> bit & 1)) ** -0.5

    if not all(base + sum(steps[bit] for bit in range(bits) if band >> bit & 1) > 0 for band in range(bands)):
        raise MeasureError("the band steps sum to a capacitance below zero")
    frequencies = [measured.get(band, summed(band)) for band in range(bands)]
    check = 100 * (summed(top) / measured[top] - 1)
    return frequencies, check


def nearest_band(frequencies, target):
    """Index of the band whose frequency lies nearest the target; the lower band on a tie."""
    if not len(frequencies):
        raise MeasureError("no band frequencies")
    if not np.all(np.isfinite(frequencies)):
        raise MeasureError("a band frequency is not finite")
    errors = [abs(f - target) for f in frequencies]
    return int(np.argmin(errors))


def tune_figures(table, windows):
    """Frequency, control and both tank amplitudes in each window, then the band's ends, margins and gains."""
    time = table["time"]
    figures, frequencies, levels = [], [], []
    for t0, t1 in windows:
        f = frequency(time, table["oip"] - table["oin"], t0, t1) * 1e-9
        level = float(table["vt"][window_mask(time, t0, t1)].mean())
        frequencies.append(f)
        levels.append(level)
        figures += [
            ("vtune_v", level),
            ("f_ghz", f),
            ("amp_v", peak_amplitude(time, table["ip"] - table["in"], t0, t1)),
            ("amp_v", peak_amplitude(time, table["qp"] - table["qn"], t0, t1)),
        ]
    figures += [("gain_ghz_per_v", gain) for gain in local_gains(levels, frequencies)]
    f_min, f_max = min(frequencies), max(frequencies)
    below, above = band_margins(f_min, f_max)
    return figures + [("f_min_ghz", f_min), ("f_max_ghz", f_max), ("margin_low_pct", below),
                      ("margin_high_pct", above), ("gain_ratio", gain_ratio(levels, frequencies))]


def supply_slopes(frequencies, supplies):
    """Signed frequency change per volt of supply from the first point to each other point."""
    frequencies = np.asarray(frequencies, dtype=float)
    supplies = np.asarray(supplies, dtype=float)
    if frequencies.size < 2 or frequencies.size != supplies.size:
        raise MeasureError(f"{frequencies.size} frequencies against {supplies.size} supplies")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(supplies))):
        raise MeasureError("a frequency or supply is not finite")
    steps = supplies[1:] - supplies[0]
    if np.any(steps == 0):
        raise MeasureError("a supply step of zero")
    return (frequencies[1:] - frequencies[0]) / steps


def pushing(frequencies, supplies):
    """Magnitude of the largest frequency change per volt of supply from the first point to each other point.

    The magnitude is returned because the pushing row has a lone max, which a negative slope would meet.
    """
    return float(np.max(np.abs(supply_slopes(frequencies, supplies))))


def pushing_figures(tables, window):
    """Frequency at the nominal, high and low supply, the slopes either way and the pushing.

    Each table is one run at one supply, read over the same window. The first run is at the
    nominal supply; the other two are told apart by their supply.
    """
    if len(tables) != 3:
        raise MeasureError(f"{len(tables)} runs, expected 3 (nominal, then the two steps)")
    t0, t1 = window
    frequencies, supplies = [], []
    for table in tables:
        time = table["time"]
        frequencies.append(frequency(time, table["oip"] - table["oin"], t0, t1) * 1e-9)
        supplies.append(float(table["vdd"][window_mask(time, t0, t1)].mean()))
    progress("supply " + ", ".join(f"{v:.4f} V" for v in supplies))

    # Tell the high step from the low one
    nominal = supplies[0]
    if min(abs(v - nominal) for v in supplies[1:]) < MIN_SUPPLY_STEP * abs(nominal):
        raise MeasureError(f"the supply steps by less than {100 * MIN_SUPPLY_STEP:g} % of "
                           f"{nominal:.4f} V between the runs")
    if (supplies[1] > nominal) == (supplies[2] > nominal):
        raise MeasureError("the supply steps the same way in both runs")
    high, low = (1, 2) if supplies[1] > nominal else (2, 1)
    slopes = supply_slopes(frequencies, supplies)
    return [
        ("f_nominal_ghz", frequencies[0]),
        ("f_high_ghz", frequencies[high]),
        ("f_low_ghz", frequencies[low]),
        ("push_up_ghz_per_v", slopes[high - 1]),
        ("push_down_ghz_per_v", slopes[low - 1]),
        ("pushing_ghz_per_v", pushing(frequencies, supplies)),
    ]


def settled_amplitude(time, signal, t0, t1, fraction=SETTLED_FRACTION):
    """Peak amplitude over [t0, t1], once the halves of the window agree within the fraction.

    Raises NotSettledError while the amplitude still grows or falls across the window.
    """
    middle = 0.5 * (t0 + t1)
    first = peak_amplitude(time, signal, t0, middle)
    second = peak_amplitude(time, signal, middle, t1)
    if abs(second - first) > fraction * max(first, second):
        raise NotSettledError(f"amplitude moves from {first:.4f} V to {second:.4f} V within "
                              f"{t0:g} to {t1:g} s")
    return peak_amplitude(time, signal, t0, t1)


def logged_conditions(text, supply_node=SUPPLY_NODE):
    """Temperature and supply of one ngspice run, as its log reports them.

    The temperature is that of every "Doing analysis at TEMP" line and the supply that of the
    supply node in the initial transient solution. Both must be found and agree within the run.
    """
    temperatures = {float(value) for value in re.findall(r"(?m)^\s*Doing analysis at TEMP = (\S+)", text)}
    supplies = {float(value) for value in re.findall(rf"(?m)^\s*{re.escape(supply_node)}\s+(\S+)\s*$", text)
                if is_number(value)}
    if not temperatures:
        raise MeasureError("the log reports no analysis temperature")
    if not supplies:
        raise MeasureError(f"the log holds no initial value of the {supply_node} node")
    if len(temperatures) > 1 or len(supplies) > 1:
        raise MeasureError(f"the log reports several conditions, {sorted(temperatures)} C "
                           f"and {sorted(supplies)} V")
    return temperatures.pop(), supplies.pop()


def check_conditions(found, wanted, temperature_slack=TEMPERATURE_SLACK, supply_slack=SUPPLY_SLACK):
    """Fail unless the logged temperature and supply are the wanted ones."""
    (temperature, supply), (wanted_temperature, wanted_supply) = found, wanted
    if abs(temperature - wanted_temperature) > temperature_slack or abs(supply - wanted_supply) > supply_slack:
        raise MeasureError(f"the run used {temperature:g} C and {supply:g} V, "
                           f"not {wanted_temperature:g} C and {wanted_supply:g} V")


def band_from_drives(table, high, drives=BAND_DRIVES):
    """Band read from the band switches' drive nodes at the end of the record, threshold half of high."""
    return sum(1 << k for k, name in enumerate(drives) if table[name][-1] > 0.5 * high)


def moved_figures(table, t0, t1):
    """Settled amplitude of tank I and tank Q, and the lower mean switching tail, over [t0, t1].

    An amplitude that has not settled is None.
    """
    time = table["time"]
    amplitudes = []
    for positive, negative in (("ip", "in"), ("qp", "qn")):
        try:
            amplitudes.append(settled_amplitude(time, table[positive] - table[negative], t0, t1))
        except NotSettledError as error:
            progress(f"tank {positive[0].upper()}: {error}")
            amplitudes.append(None)
    mask = window_mask(time, t0, t1)
    tail = min(float(table[name][mask].mean()) for name in ("tisw", "tqsw"))
    return amplitudes, tail


def format_figure(name, value):
    if value is None:
        return f"{name} = failed"
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qvco.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    system = commands.add_parser("system", help="whole-circuit figures")
    system.add_argument("datafile")
    system.add_argument("--enable-ns", type=float, required=True)
    system.add_argument("--window-ns", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    for name, text in (("iq", "I/Q lag and error"), ("tune", "frequency and amplitude"),
                       ("core", "tank lag, frequency and amplitude")):
        command = commands.add_parser(name, help=text)
        command.add_argument("datafile")
        command.add_argument("--window-ns", type=float, nargs=2, required=True, action="append",
                             metavar=("T0", "T1"))
    push = commands.add_parser("pushing", help="frequency against supply, one run at each supply")
    push.add_argument("datafile", nargs=3, help="the runs at the nominal supply, then at the two steps")
    push.add_argument("--window-ns", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    args = parser.parse_args(argv)
    windows = [(1e-9 * t0, 1e-9 * t1) for t0, t1 in (
        args.window_ns if args.command == "tune" else [args.window_ns] if args.command in ("system", "pushing")
        else [args.window_ns[-1]])]
    t0, t1 = windows[-1]

    try:
        # Load the columns that the command needs
        if args.command == "system":
            needed = SYSTEM_COLUMNS
        elif args.command == "iq":
            needed = ["time", "oip", "oin", "oqp", "oqn"]
        elif args.command == "core":
            needed = ["time", "ip", "in", "qp", "qn"]
        elif args.command == "pushing":
            needed = ["time", "oip", "oin", "vdd"]
        else:
            needed = ["time", "ip", "in", "qp", "qn", "oip", "oin", "vt"]
        paths = args.datafile if args.command == "pushing" else [args.datafile]
        tables = [load_table(path, needed) for path in paths]
        for path, table in zip(paths, tables):
            progress(f"read {path}, {table['time'].size} rows to {table['time'][-1] * 1e9:.3g} ns")
        table = tables[0]

        # Measure over the window
        for start, stop in windows:
            progress(f"{args.command} window {start * 1e9:g} to {stop * 1e9:g} ns")
        if args.command == "system":
            figures = system_figures(table, 1e-9 * args.enable_ns, t0, t1)
        elif args.command == "iq":
            figures = iq_figures(table, t0, t1)
        elif args.command == "core":
            figures = core_figures(table, t0, t1)
        elif args.command == "pushing":
            figures = pushing_figures(tables, windows[0])
        else:
            figures = tune_figures(table, windows)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(format_figure(name, value))
    return 0



# Cycle sampling for the model

def fundamental(time, signal, frequency, t0, t1, points=64):
    """Amplitude and phase of the fundamental, signal ~ A cos(2 pi f t + phase), over whole periods ending at t1."""
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, got {frequency!r}")
    periods = int(np.floor((t1 - t0) * frequency + 1e-9))
    if periods < 1:
        raise MeasureError(f"the window {t0:g} to {t1:g} s holds no whole period at {frequency:g} Hz")
    start = t1 - periods / frequency
    mask = window_mask(time, start, t1)
    if np.count_nonzero(mask) < 4 * periods:
        raise MeasureError(f"too few samples in {start:g} to {t1:g} s for the fundamental")

    # Resample on a uniform grid, then project onto cos and sin
    grid = start + np.arange(periods * points) / (points * frequency)
    values = np.interp(grid, time, signal)
    omega = 2 * np.pi * frequency
    cosine = 2 * np.mean(values * np.cos(omega * grid))
    sine = 2 * np.mean(values * np.sin(omega * grid))
    return float(np.hypot(cosine, sine)), float(np.arctan2(-sine, cosine))


def cycle_times(frequency, phase, count, t1):
    """Times of count samples over the last period before t1, the first where the fundamental peaks.

    Returns the times and the phase theta of each, evenly spaced from zero.
    """
    if count < 4:
        raise MeasureError(f"{count} samples a period, at least 4 needed")
    turns = np.floor(frequency * t1 - 1.0 + phase / (2 * np.pi))
    start = (turns - phase / (2 * np.pi)) / frequency
    steps = np.arange(count)
    return start + steps / (count * frequency), 2 * np.pi * steps / count

if __name__ == "__main__":
    sys.exit(main())
