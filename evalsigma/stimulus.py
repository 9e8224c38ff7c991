from dataclasses import dataclass

PS = 1e-12
FAST_SLEW = 10.0        # ps, set-up edges that no table measures


@dataclass(frozen=True)
class Edge:
    time: float         # ps, 50 % point
    rising: bool
    slew: float         # ps, table transition (threshold to threshold over slew_derate)


def ramp(slew, thresholds, rising, derate):
    """Full 0 to 100 % ramp time (ps) whose threshold-to-threshold time is slew * derate."""
    suffix = "rise" if rising else "fall"
    span = (thresholds[f"slew_upper_threshold_pct_{suffix}"]
            - thresholds[f"slew_lower_threshold_pct_{suffix}"]) / 100
    return slew * derate / span


def pwl(edges, initial, vdd, thresholds, derate):
    """ngspice PWL text for a pin that starts at level initial (0 or 1) and takes the edges in order."""
    level = initial
    points = [(0.0, level * vdd)]
    for edge in sorted(edges, key=lambda item: item.time):
        if not edge.slew > 0:
            raise ValueError(f"edge at {edge.time} ps has a slew of {edge.slew} ps")
        if edge.rising == bool(level):
            raise ValueError(f"edge at {edge.time} ps does not change the level {level}")
        full = ramp(edge.slew, thresholds, edge.rising, derate)
        start = edge.time - full / 2
        if start <= points[-1][0]:
            raise ValueError(f"edge at {edge.time} ps overlaps the one before it")
        points.append((start, level * vdd))
        level = 1 - level
        points.append((edge.time + full / 2, level * vdd))
    return "pwl(" + " ".join(f"{time * PS:.6e} {volts:.6g}" for time, volts in points) + ")"


def ends(edge, thresholds, derate):
    full = ramp(edge.slew, thresholds, edge.rising, derate)
    return edge.time - full / 2, edge.time + full / 2
