import numpy as np


class MeasureError(RuntimeError):
    pass


def waveform(time, value):
    """time and value as float arrays, or MeasureError where they are missing or garbled."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform is missing or garbled: time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time is not monotonic")
    return time, value


def crossings(time, value, level, direction):
    """Times where value crosses level, by linear interpolation; direction 'rise' or 'fall'."""
    time, value = waveform(time, value)
    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, direction, after, before=None, what="signal"):
    times = crossings(time, value, level, direction)
    times = times[times >= after]
    if before is not None:
        times = times[times <= before]
    if times.size == 0:
        window = f"{after * 1e12:.2f} ps" + (f" to {before * 1e12:.2f} ps" if before is not None else "")
        raise MeasureError(f"{what} has no {direction} crossing of {level:.4g} V after {window}")
    return float(times[0])


def last_crossing(time, value, level, direction, after, before, what="signal"):
    times = crossings(time, value, level, direction)
    times = times[(times >= after) & (times <= before)]
    if times.size == 0:
        raise MeasureError(f"{what} has no {direction} crossing of {level:.4g} V in "
                           f"{after * 1e12:.2f} to {before * 1e12:.2f} ps")
    return float(times[-1])


def levels(vdd, thresholds, edge):
    """Delay and slew levels in volts for an output edge, from the Liberty thresholds."""
    suffix = "rise" if edge == "rise" else "fall"
    return (vdd * thresholds[f"output_threshold_pct_{suffix}"] / 100,
            vdd * thresholds[f"slew_lower_threshold_pct_{suffix}"] / 100,
            vdd * thresholds[f"slew_upper_threshold_pct_{suffix}"] / 100)


def edge_delay(time, reference, output, vdd, thresholds, reference_edge, output_edge,
               after, before, slew_derate=1.0, what="output"):
    """Delay (50 % to 50 %) and transition of one output edge that follows one reference edge."""
    ref_suffix = "rise" if reference_edge == "rise" else "fall"
    ref_level = vdd * thresholds[f"input_threshold_pct_{ref_suffix}"] / 100
    t_ref = first_crossing(time, reference, ref_level, reference_edge, after, before, what="reference pin")
    middle, lower, upper = levels(vdd, thresholds, output_edge)
    t_mid = first_crossing(time, output, middle, output_edge, t_ref, before, what=what)
    # The slew points bracket the 50 % crossing, so look for them on both sides of it.
    if output_edge == "rise":
        t_start = last_crossing(time, output, lower, "rise", after, t_mid, what=what)
        t_end = first_crossing(time, output, upper, "rise", t_mid, before, what=what)
    else:
        t_start = last_crossing(time, output, upper, "fall", after, t_mid, what=what)
        t_end = first_crossing(time, output, lower, "fall", t_mid, before, what=what)
    return t_mid - t_ref, (t_end - t_start) / slew_derate, t_end
