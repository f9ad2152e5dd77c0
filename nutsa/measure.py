import math

import numpy as np

from .waves import WaveError


def _series(name, values):
    try:
        array = np.asarray(values, dtype=np.float64)
    except (TypeError, ValueError):
        raise WaveError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise WaveError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.isfinite(array).all():
        index = int(np.flatnonzero(~np.isfinite(array))[0])
        raise WaveError(f"{name}[{index}] is {array[index]}, not a finite number")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise WaveError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise WaveError(f"{name} is {number}, not a finite number")
    return number


def _supply(name, value):
    number = _scalar(name, value)
    if number <= 0:
        raise WaveError(f"{name} must be positive, got {number:g} V")
    return number


def _waveforms(t, *named):
    time = _series("t", t)
    if time.size < 2:
        raise WaveError(f"t has {time.size} points, at least 2 are needed")
    step = np.diff(time)
    if (step <= 0).any():
        index = int(np.flatnonzero(step <= 0)[0]) + 1
        raise WaveError(f"t is not strictly increasing at index {index}")

    arrays = [time]
    for name, values in named:
        array = _series(name, values)
        if array.size != time.size:
            raise WaveError(f"{name} has {array.size} points but t has {time.size}")
        arrays.append(array)
    return arrays


def _listed(name, traces):
    return [(f"{name}[{index}]", trace) for index, trace in enumerate(traces)]


def _inside(t, name, when):
    if not t[0] <= when <= t[-1]:
        raise WaveError(f"{name} = {when:.9g} s is outside the record [{t[0]:.9g}, {t[-1]:.9g}] s")


def _level_crossings(x, y, level):
    side = np.sign(y - level)
    off = np.flatnonzero(side != 0)
    if off.size < 2:
        return np.empty(0), np.empty(0, dtype=bool)

    before = off[:-1]
    after = off[1:]
    change = side[before] != side[after]
    before = before[change]
    after = after[change]

    # a run of samples sitting on the level counts once, at its first sample
    places = x[before + 1].astype(np.float64)
    direct = after == before + 1
    low = before[direct]
    high = after[direct]
    slope = (x[high] - x[low]) / (y[high] - y[low])
    places[direct] = np.minimum(x[low] + (level - y[low]) * slope, x[high])
    return places, side[after] > 0


def crossings(t, v, level, rising=None):
    """Interpolated times where v passes level."""
    t, v = _waveforms(t, ("v", v))
    level = _scalar("level", level)
    times, upward = _level_crossings(t, v, level)
    if rising is None:
        return times
    return times[upward == bool(rising)]


def value_at(t, v, when):
    t, v = _waveforms(t, ("v", v))
    when = _scalar("when", when)
    _inside(t, "when", when)
    return float(np.interp(when, t, v))


def _window(t, first, start, second, end, inside=True):
    """Two finite times in order, and within the record where asked."""
    start, end = _scalar(first, start), _scalar(second, end)
    if not start < end:
        raise WaveError(f"{first} = {start:.9g} s is not before {second} = {end:.9g} s")
    if inside:
        _inside(t, first, start)
        _inside(t, second, end)
    return start, end


def read_q(t, q_list, expected_bits, t_clk, t_strobe, vdd):
    """Return (access time in s, wrong bit count) for one read."""
    t, *outputs = _waveforms(t, *_listed("q_list", q_list))
    if not outputs:
        raise WaveError("q_list is empty")
    expected = list(expected_bits)
    if len(expected) != len(outputs):
        raise WaveError(f"{len(expected)} expected bits for {len(outputs)} Q waveforms")
    for index, bit in enumerate(expected):
        if bit not in (0, 1):
            raise WaveError(f"expected_bits[{index}] is {bit!r}, not 0 or 1")
    t_clk, t_strobe = _window(t, "t_clk", t_clk, "t_strobe", t_strobe)
    half = _supply("vdd", vdd) / 2

    wrong = 0
    latest = None
    for output, bit in zip(outputs, expected):
        final = np.interp(t_strobe, t, output)
        if (final > half) if bit else (final < half):
            times, upward = _level_crossings(t, output, half)
            toward = times[(upward == bool(bit)) & (times >= t_clk) & (times <= t_strobe)]
            settled = toward[-1] if toward.size else t_clk
            latest = settled if latest is None else max(latest, settled)
        else:
            wrong += 1

    access = math.nan if latest is None else float(latest - t_clk)
    return access, wrong


def bitline_split(t, bl, blb, sae, t_from, t_to, vdd):
    """|bl - blb| in V when sae first rises through vdd/2 in [t_from, t_to]."""
    t, bl, blb, sae = _waveforms(t, ("bl", bl), ("blb", blb), ("sae", sae))
    t_from, t_to = _window(t, "t_from", t_from, "t_to", t_to, inside=False)
    half = _supply("vdd", vdd) / 2

    times, upward = _level_crossings(t, sae, half)
    fired = times[upward & (times >= t_from) & (times <= t_to)]
    if not fired.size:
        raise WaveError(
            f"sae does not rise through {half:g} V between {t_from:.9g} and {t_to:.9g} s"
        )
    when = fired[0]
    return float(abs(np.interp(when, t, bl) - np.interp(when, t, blb)))


def level_when(t, v, trigger, level, t_from, t_to):
    """v in V when trigger first rises through level in [t_from, t_to]."""
    t, v, trigger = _waveforms(t, ("v", v), ("trigger", trigger))
    t_from, t_to = _window(t, "t_from", t_from, "t_to", t_to, inside=False)
    level = _scalar("level", level)

    times, upward = _level_crossings(t, trigger, level)
    fired = times[upward & (times >= t_from) & (times <= t_to)]
    if not fired.size:
        raise WaveError(f"trigger does not rise through {level:g} V between {t_from:.9g} and {t_to:.9g} s")
    return float(np.interp(fired[0], t, v))


def common_mode_dip(t, bl, blb, t_at, t_to):
    """How far in V the mean of bl and blb falls below its level at t_at, over [t_at, t_to]."""
    t, bl, blb = _waveforms(t, ("bl", bl), ("blb", blb))
    t_at, t_to = _window(t, "t_at", t_at, "t_to", t_to)
    common = (bl + blb) / 2
    grid = _grid(t, t_at, t_to)
    return float(np.interp(t_at, t, common) - np.interp(grid, t, common).min())


def glitches(t, q_list, t_from, t_to, vdd):
    """How many times a trace leaves its level and comes back in [t_from, t_to]: each pair of crossings of vdd/2
    that a change of level does not need."""
    t, *outputs = _waveforms(t, *_listed("q_list", q_list))
    if not outputs:
        raise WaveError("q_list is empty")
    t_from, t_to = _window(t, "t_from", t_from, "t_to", t_to)
    half = _supply("vdd", vdd) / 2

    count = 0
    for output in outputs:
        times, _ = _level_crossings(t, output, half)
        passes = int(np.count_nonzero((times > t_from) & (times <= t_to)))
        moved = (np.interp(t_from, t, output) > half) != (np.interp(t_to, t, output) > half)
        count += (passes - int(moved)) // 2
    return count


def bitline_swing(t, bl, blb, wl, t_from, t_to, vdda):
    """How far in V the lower of bl and blb has dropped below its level at t_from when wl, having risen through
    vdda/2 in [t_from, t_to], first falls back through it."""
    t, bl, blb, wl = _waveforms(t, ("bl", bl), ("blb", blb), ("wl", wl))
    t_from, t_to = _window(t, "t_from", t_from, "t_to", t_to)
    half = _supply("vdda", vdda) / 2

    times, upward = _level_crossings(t, wl, half)
    inside = (times >= t_from) & (times <= t_to)
    rises = times[inside & upward]
    if not rises.size:
        raise WaveError(f"wl does not rise through {half:g} V between {t_from:.9g} and {t_to:.9g} s")
    falls = times[inside & ~upward & (times > rises[0])]
    if not falls.size:
        raise WaveError(f"wl does not fall back through {half:g} V before {t_to:.9g} s")
    cut = falls[0]

    lower = bl if np.interp(cut, t, bl) <= np.interp(cut, t, blb) else blb
    return float(np.interp(t_from, t, lower) - np.interp(cut, t, lower))


def lowest_level(t, traces, t_from, t_to):
    """The lowest level in V of any trace over [t_from, t_to], its ends interpolated."""
    t, *traces = _waveforms(t, *_listed("traces", traces))
    if not traces:
        raise WaveError("traces is empty")
    t_from, t_to = _window(t, "t_from", t_from, "t_to", t_to)
    grid = _grid(t, t_from, t_to)
    return float(min(np.interp(grid, t, trace).min() for trace in traces))


def _grid(t, t0, t1):
    inner = (t > t0) & (t < t1)
    return np.concatenate(([t0], t[inner], [t1]))


def _integral(t, power, t0, t1):
    grid = _grid(t, t0, t1)
    return float(np.trapezoid(np.interp(grid, t, power), grid))


def _delivered(*rails):
    # ngspice reports source current flowing in at the positive node, so a rail
    # that delivers power shows a negative current
    return -sum(volts * current for volts, current in rails)


def energy(t, i_vdd, i_vdda, vdd, vdda, t0, t1):
    """Energy in J delivered by both rails over [t0, t1]."""
    t, i_vdd, i_vdda = _waveforms(t, ("i_vdd", i_vdd), ("i_vdda", i_vdda))
    vdd = _scalar("vdd", vdd)
    vdda = _scalar("vdda", vdda)
    t0, t1 = _window(t, "t0", t0, "t1", t1)
    return _integral(t, _delivered((vdd, i_vdd), (vdda, i_vdda)), t0, t1)


def rail_energy(t, current, volts, t0, t1):
    """Energy in J delivered by one rail over [t0, t1]."""
    t, current = _waveforms(t, ("current", current))
    volts = _scalar("volts", volts)
    t0, t1 = _window(t, "t0", t0, "t1", t1)
    return _integral(t, _delivered((volts, current)), t0, t1)


def window_energies(t, i_vdd, i_vdda, vdd, vdda, edges):
    """Energy in J delivered by both rails between each edge and the next."""
    t, i_vdd, i_vdda = _waveforms(t, ("i_vdd", i_vdd), ("i_vdda", i_vdda))
    vdd = _scalar("vdd", vdd)
    vdda = _scalar("vdda", vdda)
    edges = _series("edges", edges)
    if edges.size < 2:
        raise WaveError(f"edges has {edges.size} times, at least 2 are needed")
    later = np.diff(edges) > 0
    if not later.all():
        index = int(np.flatnonzero(~later)[0]) + 1
        raise WaveError(f"edges[{index}] = {edges[index]:.9g} s is not after "
                        f"edges[{index - 1}] = {edges[index - 1]:.9g} s")
    for index, when in enumerate(edges):
        _inside(t, f"edges[{index}]", when)

    power = _delivered((vdd, i_vdd), (vdda, i_vdda))
    return [_integral(t, power, start, end) for start, end in zip(edges[:-1], edges[1:])]


def _half_cell(name, x, y):
    x = _series(f"{name} input", x)
    y = _series(f"{name} output", y)
    if x.size != y.size:
        raise WaveError(f"{name}: input has {x.size} points but output has {y.size}")
    if x.size < 2:
        raise WaveError(f"{name}: {x.size} points, at least 2 are needed")
    order = np.argsort(x, kind="stable")
    x = x[order]
    y = y[order]
    if (np.diff(x) <= 0).any():
        raise WaveError(f"{name}: input sweep repeats a value")
    return x, y


def _rotated(u, w):
    along = (u - w) / math.sqrt(2)
    across = (u + w) / math.sqrt(2)

    # keep the curve single valued along the rotated axis by dropping any fold back
    reach = np.maximum.accumulate(along)
    keep = np.concatenate(([True], along[1:] > reach[:-1]))
    return along[keep], across[keep]


def butterfly_snm(x1, y1, x2, y2):
    """Return (snm, lobe_a, lobe_b) in volts, negative for a collapsed lobe."""
    x1, y1 = _half_cell("curve A", x1, y1)
    x2, y2 = _half_cell("curve B", x2, y2)

    # rotate by 45 degrees
    # curve B is mirrored, and it runs along the axis as its input falls
    along_a, across_a = _rotated(x1, y1)
    along_b, across_b = _rotated(y2[::-1], x2[::-1])

    start = max(along_a[0], along_b[0])
    stop = min(along_a[-1], along_b[-1])
    if not start < stop:
        raise WaveError("butterfly_snm: the curves share no span along the 45 degree axis")
    grid = np.union1d(along_a, along_b)
    grid = np.union1d(grid[(grid > start) & (grid < stop)], [start, stop])

    # gap > 0 in lobe A (upper left), gap < 0 in lobe B (lower right)
    gap = np.interp(grid, along_a, across_a) - np.interp(grid, along_b, across_b)
    places, upward = _level_crossings(grid, gap, 0.0)

    # bistable
    # each falling crossing is a candidate metastable point, and the one that leaves
    # the larger worse lobe is kept so that noise near a stable point is ignored
    best = None
    for split in places[~upward]:
        lobe_a = max(gap[grid <= split].max(), 0.0)
        lobe_b = max(-gap[grid >= split].min(), 0.0)
        if best is None or min(lobe_a, lobe_b) > min(best):
            best = (lobe_a, lobe_b)

    # monostable
    # the surviving stable point leaves a short sliver of the wrong sign near the
    # rail, so only the longest stretch between crossings is used. The collapsed
    # lobe is the closest approach on its side of the deepest point of the other
    # lobe, which stays negative and moves continuously with the curves.
    if best is None:
        bounds = np.concatenate(([start], places, [stop]))
        longest = int(np.argmax(np.diff(bounds)))
        stretch = gap[(grid >= bounds[longest]) & (grid <= bounds[longest + 1])]
        if stretch.max() <= 0:
            deepest = int(np.argmin(stretch))
            best = (stretch[: deepest + 1].max(), -stretch[deepest])
        else:
            deepest = int(np.argmax(stretch))
            best = (stretch[deepest], -stretch[deepest:].min())

    # the gap is measured along the diagonal, which is sqrt(2) times the side
    lobe_a, lobe_b = (float(value) / math.sqrt(2) for value in best)
    return min(lobe_a, lobe_b), lobe_a, lobe_b


def overlapping_wordlines(t, wl_list, level):
    """Count separate intervals with two or more wordlines above level."""
    t, *wordlines = _waveforms(t, *_listed("wl_list", wl_list))
    level = _scalar("level", level)

    high = 0
    events = []
    for wordline in wordlines:
        side = np.sign(wordline - level)
        off = side[side != 0]
        if off.size and off[0] > 0:
            high += 1
        times, upward = _level_crossings(t, wordline, level)
        events.extend(zip(times.tolist(), upward.tolist()))

    # falls sort ahead of rises at the same time, so a clean handover is no overlap
    events.sort()
    entries = int(high >= 2)
    for _, upward in events:
        before = high
        high += 1 if upward else -1
        if before < 2 <= high:
            entries += 1
    return entries


def early_q_edges(t, q_list, sae, clk_rises, vdd):
    """Count Q crossings of vdd/2 that come before sae rises in their own cycle."""
    t, sae, *outputs = _waveforms(t, ("sae", sae), *_listed("q_list", q_list))
    rises = _series("clk_rises", clk_rises)
    if not rises.size:
        raise WaveError("clk_rises is empty")
    if (np.diff(rises) <= 0).any():
        raise WaveError("clk_rises is not strictly increasing")
    half = _supply("vdd", vdd) / 2

    # cutoff per cycle
    ends = np.append(rises[1:], math.inf)
    times, upward = _level_crossings(t, sae, half)
    sae_rises = times[upward]
    cutoffs = np.empty(rises.size)
    for cycle, (begin, end) in enumerate(zip(rises, ends)):
        fired = sae_rises[(sae_rises >= begin) & (sae_rises < end)]
        cutoffs[cycle] = fired[0] if fired.size else end

    count = 0
    for output in outputs:
        times, _ = _level_crossings(t, output, half)
        times = times[times > rises[0]]
        cycles = np.searchsorted(rises, times, side="right") - 1
        count += int(np.sum(times < cutoffs[cycles]))
    return count


def bits(values, vdd):
    """1 where a value is above vdd/2, else 0."""
    try:
        values = np.atleast_1d(np.asarray(values, dtype=np.float64))
    except (TypeError, ValueError):
        raise WaveError("values is not numeric") from None
    values = _series("values", values)
    half = _supply("vdd", vdd) / 2
    return [int(value > half) for value in values]
