import math

import numpy as np

from .. import capacitance
from .. import cells as cellmod
from ..measure import MeasureError, crossings, first_crossing, last_crossing, levels
from ..nominal import MAXIMUM_STEP, STEP, current_vector
from ..runner import Job
from ..stimulus import PS, ramp

LOAD = 0.72                 # fF on the output of every constraint run
PUSH_OUT = 1.10
FAILED = 1.0                # criterion of a trial that lost the arc's correct behaviour
EXCURSION = 0.10            # share of the swing that an output holding its level may move
FC = 1e15                   # fC per coulomb
GAP = 100.0                 # ps from the set-up pulse's falling clock edge to the trial


def half(slew, header, rising):
    return ramp(slew, header.thresholds, rising, header.slew_derate) / 2


def input_level(context, edge):
    return context.vdd * context.header.thresholds[f"input_threshold_pct_{edge}"] / 100


def output_level(context, edge):
    return levels(context.vdd, context.header.thresholds, edge)[0]


def far_level(context, edge):
    """The output's slew level at the far end of its edge (the upper one of a rising edge)."""
    _, lower, upper = levels(context.vdd, context.header.thresholds, edge)
    return upper if edge == "rise" else lower


def related_edge(point):
    """Edge of the related pin that the timing type names (setup_rising: rise)."""
    suffix = point.timing_type.rsplit("_", 1)[-1]
    if suffix not in ("rising", "falling"):
        raise cellmod.CellError(f"{point}: timing type {point.timing_type} names no related edge")
    return suffix == "rising"


# MEASUREMENT

def capture_delay(time, reference, output, reference_level, output_level, reference_edge, output_edge, window):
    """Delay (s) from the reference pin's crossing to the output's last crossing in the window, or None when
    the output does not end the window past its 50 % level."""
    start, end = window
    reference_time = first_crossing(time, reference, reference_level, reference_edge, start, end,
                                    what="reference pin")
    final = float(np.interp(end, time, output))
    if (final > output_level) != (output_edge == "rise"):
        return None
    times = crossings(time, output, output_level, output_edge)
    times = times[(times >= reference_time) & (times <= end)]
    if times.size == 0:
        return None
    return float(times[-1]) - reference_time


def window_end(time, output_wave, output_far, output_edge, trial, opens):
    """The output's last crossing (s) of its far slew level in the trial."""
    return last_crossing(time, output_wave, output_far, output_edge, opens, trial[1],
                         what="the trial's output, which closes the charge window,")


def charges(vectors, opens, closes, devices):
    """Channel charge (fC) of each device from opens to closes (s)."""
    time = vectors["time"]
    found = {}
    for device in devices:
        name = current_vector(device)
        if name not in vectors:
            raise MeasureError(f"the channel current of {device} was not saved")
        current = np.abs(np.asarray(vectors[name], dtype=float))
        found[device] = capacitance.charge(time, current, opens, closes, what=f"{device} channel current") * FC
    return found


def add_charges(result, vectors, devices, opens, closes, latest, within="the trial"):
    """The channel charges of the devices over opens to closes (s), which must end by latest, the end of
    within."""
    if not opens < closes <= latest:
        raise MeasureError(f"the charge window {opens / PS:.3f} to {closes / PS:.3f} ps does not lie inside "
                           f"{within}, which ends at {latest / PS:.3f} ps")
    result["charges"] = charges(vectors, opens, closes, devices)
    result["opens"] = opens / PS
    result["closes"] = closes / PS
    return result


def push_out(vectors, pin, output, pin_level, output_level, pin_edge, output_edge, reference, trial, stored,
             devices, opens, output_far, closes, lost):
    """The push-out criterion of one trial: the delay from pin to the output over PUSH_OUT times the same delay
    in the reference, minus 1, or FAILED where the trial's output does not end past its 50 % level. With
    devices, their channel charges from opens to the output's last far crossing in the trial, or to closes (s)
    where given, which a trial without an output edge needs. lost says what such a trial lost."""
    if devices and (opens is None or (output_far is None and closes is None)):
        raise MeasureError("a charge window needs its opening time and the output's far slew level or a "
                           "closing time")
    missing = [name for name in ("time", pin.lower(), output.lower()) if name not in vectors]
    if missing:
        raise MeasureError(f"the run has no {' or '.join(missing)} vector")
    time = vectors["time"]
    output_wave = vectors[output.lower()]
    arguments = (time, vectors[pin.lower()], output_wave, pin_level, output_level, pin_edge, output_edge)
    reference_delay = capture_delay(*arguments, tuple(reference))
    if reference_delay is None:
        raise MeasureError(f"the reference has no {output_edge} edge of {output}")
    before = float(np.interp(stored, time, output_wave))
    if (before > output_level) == (output_edge == "rise"):
        raise MeasureError(f"{output} did not hold its old level before the trial")
    trial_delay = capture_delay(*arguments, tuple(trial))
    if trial_delay is None:
        result = {"reference_delay": reference_delay / PS, "trial_delay": None, "captured": False,
                  "criterion": FAILED}
    else:
        result = {"reference_delay": reference_delay / PS, "trial_delay": trial_delay / PS, "captured": True,
                  "criterion": trial_delay / (PUSH_OUT * reference_delay) - 1.0}
    if devices:
        if closes is None:
            if trial_delay is None:
                raise MeasureError(f"the trial {lost}, so the charge window has no end")
            closes = window_end(time, output_wave, output_far, output_edge, trial, opens)
        add_charges(result, vectors, devices, opens, closes, trial[1])
    return result


# JOB

def job(context, point, offset, criterion, perturbations=((),), nominal=(), devices=(), closes_after=None):
    """One run of a criterion module at a signed offset (ps). devices are transistors whose channel current is
    saved and integrated over the trial; closes_after (ps after the start of the trial's related ramp) ends
    that window where given."""
    cell = context.cell.description
    waves, windows, output_edge, stop = criterion.waves(context, point, offset)
    initial = cellmod.initial_state(context.cell, waves[point.pin][0], context.vdd)
    saves = [f"v({pin})" for pin in criterion.saved(cell, point)] + [current_vector(device) for device in devices]
    deck, identity = context.deck("constraint.sp", waves, LOAD, saves, initial)
    settings = criterion.settings(context, point, windows, output_edge)
    if devices:
        closes = None
        if closes_after is not None:
            closes = windows["ramp"] + closes_after * PS
            stop = max(stop, closes / PS + 1.0)
        settings += (("devices", tuple(devices)), ("opens", windows["opens"]),
                     ("output_far", far_level(context, output_edge)), ("closes", closes))
    elif closes_after is not None:
        raise ValueError(f"{point}: a closing time needs the devices whose charge it closes")
    # Session.tran prints the stop time with six digits and then checks that the run reached it,
    # so the stop is rounded up to a whole picosecond.
    label = f"{point} at {offset:+.3f} ps" + (f", window closed {closes_after:.3f} ps after the related ramp"
                                              if closes_after is not None else "")
    return Job(label=label, deck=deck, identity=identity, step=STEP, maximum_step=MAXIMUM_STEP,
               stop=math.ceil(stop) * PS, measure=criterion.MEASURE, settings=settings,
               perturbations=tuple(perturbations), nominal=tuple(nominal))
