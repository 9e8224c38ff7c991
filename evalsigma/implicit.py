import math
from dataclasses import dataclass

from .constraint import FAILED, SearchError, search

FIRST_STEP = 0.5            # ps, first offset step of dF/dt
AGREEMENT = 0.10            # one-sided slopes of dF/dt must agree within this share
HALVINGS = 4                # steps are halved down to one sixteenth
DIRECT_TOLERANCE = 0.01     # ps, direct search of a perturbed constraint
DIRECT_WIDTH = 0.5          # ps, least half-width of the bracket around the linear prediction
DIRECT_SHARE = 0.5          # of the predicted shift, half-width of that bracket
UNPREDICTED_WIDTH = 2.0     # ps, half-width around t0 when no stepped run gave a prediction
NOMINAL_WIDTH = 20.0        # ps, half-width of the nominal bracket when the caller gives none


class ImplicitError(RuntimeError):
    pass


def lost(value):
    return value == FAILED


@dataclass(frozen=True)
class Slope:
    value: float            # dF/dt per ps at t0
    step: float             # ps, the offset step at which the one-sided slopes agreed, else the last with both
                            # sides kept, else the first whose plus side was kept
    settled: bool           # False when no step agreed, so every coefficient is searched directly
    runs: int


@dataclass(frozen=True)
class Coefficient:
    value: float            # dt/dP, ps per unit of the parameter
    scale: float            # share of sigma in the step used; 0 for a direct search
    direct: bool
    runs: int
    widenings: int = 0      # of the direct searches
    recentred: int = 0      # direct searches that left the predicted bracket for the nominal one


def slope(criterion, t0, f0, where, first=FIRST_STEP, halvings=HALVINGS, agreement=AGREEMENT):
    """dF/dt at t0 from runs at t0 plus and minus h, h halved from first until the two one-sided slopes
    agree. criterion(t) is the nominal criterion at offset t (ps); f0 its value at t0."""
    if lost(f0) or not math.isfinite(f0):
        raise ImplicitError(f"{where}: the run at the constraint {t0:g} ps has no usable criterion ({f0!r})")
    step = first
    runs = 0
    last = None
    cliff = None            # the passing side's slope where only the minus run lost the capture
    for _ in range(halvings + 1):
        plus, minus = criterion(t0 + step), criterion(t0 - step)
        runs += 2
        if not (lost(plus) or lost(minus)):
            central = (plus - minus) / (2 * step)
            if not (math.isfinite(central) and central < 0):
                raise ImplicitError(f"{where}: dF/dt is {central!r} per ps at a step of {step:g} ps; the "
                                    f"criterion must fall as the margin grows")
            right, left = (plus - f0) / step, (f0 - minus) / step
            if right < 0 and left < 0 and abs(right - left) <= agreement * max(abs(right), abs(left)):
                return Slope(central, step, True, runs)
            last = (central, step)
        elif not lost(plus) and cliff is None:
            right = (plus - f0) / step
            if not (math.isfinite(right) and right < 0):
                raise ImplicitError(f"{where}: dF/dt is {right!r} per ps on the passing side at a step of "
                                    f"{step:g} ps; the criterion must fall as the margin grows")
            cliff = (right, step)
        step /= 2
    if last is None and cliff is None:
        raise ImplicitError(f"{where}: every run of dF/dt lost the capture, down to a step of {2 * step:g} ps")

    # Where the capture is lost within the last step short of t0, the constraint is the cliff itself and F has
    # no slope across it, so the slope is left unsettled and every coefficient is searched directly.
    return Slope(*(last or cliff), False, runs)


def coefficient(criterion, perturbed, t0, f0, gradient, sigma, where, width=NOMINAL_WIDTH, halvings=HALVINGS):
    """dt/dP of one perturbation by the implicit function theorem, dt/dP = -(dF/dP) / (dF/dt).

    criterion(t, perturbation) runs the criterion; perturbed(scale) is the perturbation at the nominal
    value plus scale times sigma. A pair whose plus or minus run loses the capture, or whose criterion
    moves further from f0 than the nominal slope was shown to hold, is run again at half the step, down
    to 1 / 2**halvings of sigma; after that both perturbed constraints are searched directly.
    """
    if not sigma > 0:
        raise ImplicitError(f"{where}: the step of a perturbation must be positive, not {sigma!r}")
    band = abs(gradient.value) * gradient.step
    runs = 0
    predicted = None            # ps per sigma, for the direct search
    if gradient.settled:
        scale = 1.0
        for _ in range(halvings + 1):
            plus, minus = criterion(t0, perturbed(scale)), criterion(t0, perturbed(-scale))
            runs += 2
            if not (lost(plus) or lost(minus)):
                shift = -(plus - minus) / (2 * scale) / gradient.value
                if abs(plus - f0) <= band and abs(minus - f0) <= band:
                    return Coefficient(shift / sigma, scale, False, runs)
                predicted = shift
            elif predicted is None and not (lost(plus) and lost(minus)):
                kept, sign = (plus, 1) if not lost(plus) else (minus, -1)
                predicted = -sign * (kept - f0) / scale / gradient.value
            scale /= 2
    return _direct(criterion, perturbed, t0, sigma, predicted, width, where, runs)


def _direct(criterion, perturbed, t0, sigma, predicted, width, where, runs):
    found = {}
    widenings = 0
    recentred = 0
    for sign in (1, -1):
        perturbation = perturbed(sign)

        def trial(offset, perturbation=perturbation):
            nonlocal runs
            runs += 1
            return criterion(offset, perturbation)

        if predicted is None:
            centre, half = t0, UNPREDICTED_WIDTH
        else:
            centre = t0 + sign * predicted
            half = max(DIRECT_WIDTH, DIRECT_SHARE * abs(predicted))
        label = f"{where} at {'+' if sign > 0 else '-'}sigma"
        info = {}
        try:
            found[sign] = search(trial, half, label, saturated=FAILED, tolerance=DIRECT_TOLERANCE, centre=centre,
                                 info=info)
        except SearchError:
            # A prediction from a sixteenth of sigma can miss by more than the widened bracket next to
            # a steep capture cliff (hold at 320 by 320 ps), so the search starts again on the nominal
            # constraint's own bracket.
            recentred += 1
            info = {}
            try:
                found[sign] = search(trial, width, label, saturated=FAILED, tolerance=DIRECT_TOLERANCE, centre=t0,
                                     info=info)
            except SearchError as error:
                raise ImplicitError(str(error)) from error
        widenings += info.get("widenings", 0)
    return Coefficient((found[1] - found[-1]) / (2 * sigma), 0.0, True, runs, widenings, recentred)
