import numpy as np

from .waveform import MeasurementError

# DRIVE CURRENT
# The same equations as models/kazdel_delay.va. A device (or a device over its resistor) gives
# isat = k * ov^alpha above a softened threshold, reached over a knee voltage vk that grows with ov.
DRIVE = ("vt", "s", "k", "alpha", "vk0", "vk1", "m", "lam", "dibl", "theta")
RESET = ("k", "vt", "s", "vk", "m")
# Starting shapes of a drive fit: threshold as a share of the supply, power law, knee voltage
STARTS = ((0.35, 1.3, 0.1), (0.3, 1.8, 0.2), (0.4, 1.1, 0.03))

# Bounds keep a parameter that the table hardly constrains (the weak stack's threshold, say) from
# running to a value whose exponential overflows in the simulator.
BOUNDS = {"vt": (-0.5, 1.5), "s": (0.015, 0.2), "alpha": (0.5, 3.0), "vk0": (0.001, 1.0), "vk1": (0.0, 2.0),
          "m": (1.0, 8.0), "vk": (0.01, 1.0), "body": (-0.2, 1.0)}
# The reset's width is that of the inverter in front of it, whose gain makes it far steeper than a
# device's subthreshold slope.
RESET_BOUNDS = dict(BOUNDS, s=(0.001, 0.2))
# A device's knee at zero overdrive and its subthreshold width show only where it carries almost
# nothing, so a light pull towards typical values keeps them off their bounds where the table is silent.
TYPICAL = {"vk0": 0.1, "s": 0.05}
PRIOR_WEIGHT = 1e-2
RELATIVE_WEIGHT = 0.03
RELATIVE_FLOOR = 1e-3
WORST_FIT = 0.1  # largest error of a drive fit, as a share of its table's largest current
BODY = DRIVE + ("body",)


def softplus(x):
    return np.logaddexp(0.0, x)


def knee(vd, vk, m):
    u = vd / vk
    return u * (1.0 + np.abs(u) ** m) ** (-1.0 / m)


def drive(vg, vd, vt, s, k, alpha, vk0, vk1, m, lam, dibl=0.0, theta=0.0):
    """Channel current of one pull-up or pull-down, gate and drain voltages taken from its own rail.

    It is odd in vd, so a node driven past its rail is pulled back. With lam * vd in place of
    lam * |vd| the current would vanish again at vd = -1/lam, a false rest point (4.8 V on the line).
    """
    overdrive = s * softplus((vg + dibl * np.abs(vd) - vt) / s)
    return k * overdrive ** alpha / (1.0 + theta * overdrive) * knee(vd, vk0 + vk1 * overdrive, m) * (1.0 + lam * np.abs(vd))


def reset(vin, vout, k, vt, s, vk, m):
    """Pull-down of the dly reset, on while in is below vt."""
    return k * 0.5 * (1.0 - np.tanh((vin - vt) / (2 * s))) * knee(vout, vk, m)


def inverter(vin, vout, vdd, pull_up, pull_down):
    """Current that an inverter drives into its output node."""
    return drive(vdd - vin, vdd - vout, **pull_up) - drive(vin, vout, **pull_down)


# LEAST SQUARES
def levenberg_marquardt(residual, start, iterations=200, tolerance=1e-10):
    """Minimise the sum of squares of residual(p) from start, with a forward-difference Jacobian."""
    p = np.asarray(start, dtype=float).copy()
    r = residual(p)
    if not np.all(np.isfinite(r)):
        raise MeasurementError("the fit's starting point gives a residual that is not finite")
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for index in range(p.size):
            step = 1e-6 * max(1.0, abs(p[index]))
            trial = p.copy()
            trial[index] += step
            jacobian[:, index] = (residual(trial) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = p + delta
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial) if np.all(np.isfinite(r_trial)) else np.inf
            if cost_trial < cost:
                converged = cost - cost_trial <= tolerance * cost
                p, r, cost, damping, improved = trial, r_trial, cost_trial, max(damping / 10, 1e-12), True
                break
            damping *= 10
        if not improved or converged:
            break
    return p, cost


def _prior(*devices):
    return np.array([PRIOR_WEIGHT * np.log(values[name] / typical) for values in devices for name, typical in TYPICAL.items()])


def _pack(names, values, bounds=BOUNDS):
    """Fit coordinates: the log of a parameter that has no bounds, and the others mapped from their
    bounds onto the whole line.

    The output slope (lam), drain-induced barrier lowering (dibl) and mobility loss (theta) stay positive,
    because a negative one turns the current over at a drain voltage far outside the supply, where the
    simulator can find a false rest point (the line at -30 V).
    """
    vector = []
    for name in names:
        if name in bounds:
            low, high = bounds[name]
            share = np.clip((values[name] - low) / (high - low), 1e-6, 1 - 1e-6)
            vector.append(np.log(share / (1 - share)))
        else:
            vector.append(np.log(max(values[name], 1e-30)))
    return np.array(vector)


def _unpack(names, vector, bounds=BOUNDS):
    values = {}
    for name, value in zip(names, vector):
        if name in bounds:
            low, high = bounds[name]
            values[name] = float(low + (high - low) / (1 + np.exp(-np.clip(value, -500, 500))))
        else:
            values[name] = float(np.exp(np.clip(value, -70.0, 10.0)))
    return values


def _largest(current, what):
    """The largest magnitude of a current table, which must be finite and not all zero."""
    if not np.all(np.isfinite(current)):
        raise MeasurementError(f"the {what}'s current table holds a value that is not finite")
    scale = float(np.max(np.abs(current)))
    if scale <= 0:
        raise MeasurementError(f"the {what}'s current table is all zero")
    return scale


def fit_inverter(vin, vout, current, vdd):
    """Pull-up and pull-down drive parameters from an inverter's DC output current over (vin, vout).

    current is what the inverter drives into its output, positive when it pulls up. Returns the two
    parameter sets and the largest error as a share of the largest current.
    """
    vin, vout, current = (np.asarray(x, dtype=float).ravel() for x in (vin, vout, current))
    if not (vin.size == vout.size == current.size) or vin.size < 4 * len(DRIVE):
        raise MeasurementError(f"an inverter fit needs equal columns of at least {4 * len(DRIVE)} points")
    scale = _largest(current, "inverter")
    # Mid-supply, an inverter's current must follow its input more than its output (gain above one).
    # A table with its input and output swapped fails here, since its rail corners look the same.
    middle = (np.abs(vin - vdd / 2) <= 0.15 * vdd) & (np.abs(vout - vdd / 2) <= 0.15 * vdd)
    if np.count_nonzero(middle) < 4:
        raise MeasurementError("the inverter's table has too few points about mid-supply")
    plane = np.column_stack([np.ones(np.count_nonzero(middle)), vin[middle], vout[middle]])
    _, by_input, by_output = np.linalg.lstsq(plane, current[middle], rcond=None)[0]
    if not (by_input < 0 and abs(by_input) > abs(by_output)):
        raise MeasurementError(f"mid-supply the current changes by {by_input:.3g} A/V with the input and {by_output:.3g} A/V "
                               "with the output, which is no inverter; are its columns swapped?")
    up = current[(vin < 0.05 * vdd) & (vout < 0.05 * vdd)]
    down = -current[(vin > 0.95 * vdd) & (vout > 0.95 * vdd)]
    if up.size == 0 or down.size == 0 or up.max() <= 0 or down.max() <= 0:
        raise MeasurementError("the inverter's table does not pull up with its input low and down with it high; "
                               "are its columns swapped?")
    # The weaker side of INV2 carries a hundredth of the stronger one's current, so each side is
    # fitted on its own rail first, on its own scale, then the pull-up over the whole table, then both.
    # The pull-down alone conducts with the input near vdd, and over every input with the output at vdd,
    # where the pull-up has no drain voltage. The fit can stop in a local minimum, so it starts from a
    # few shapes and keeps the best.
    high = (vin > 0.9 * vdd) | (vout >= vdd * (1 - 1e-9))

    def residual_down(vector):
        values = _unpack(DRIVE, vector)
        with np.errstate(all="ignore"):
            return np.append((drive(vin[high], vout[high], **values) + current[high]) / down.max(), _prior(values))

    # A small share of relative error lets the subthreshold tails set each side's width.
    def residual_both(vector):
        up_values, down_values = _unpack(DRIVE, vector[: len(DRIVE)]), _unpack(DRIVE, vector[len(DRIVE):])
        with np.errstate(all="ignore"):
            error = inverter(vin, vout, vdd, up_values, down_values) - current
            relative = RELATIVE_WEIGHT * error / (np.abs(current) + RELATIVE_FLOOR * scale)
            rail = (drive(vin[high], vout[high], **down_values) + current[high]) / down.max()
        return np.concatenate([error / scale, relative, rail, _prior(up_values, down_values)])

    # A start whose fit leaves no parameter on a bound is preferred to a closer one that does.
    best_rank, best = (True, np.inf), None
    for threshold, alpha, knee_voltage in STARTS:
        guess = {"vt": threshold * vdd, "s": 0.04, "alpha": alpha, "vk0": knee_voltage, "vk1": 0.5, "m": 2.0, "lam": 0.05, "dibl": 0.05, "theta": 0.3}
        guess_down = dict(guess, k=down.max() / (vdd - guess["vt"]) ** alpha)
        guess_up = dict(guess, k=up.max() / (vdd - guess["vt"]) ** alpha)
        pull_down = _unpack(DRIVE, levenberg_marquardt(residual_down, _pack(DRIVE, guess_down), iterations=400)[0])
        sinks = drive(vin, vout, **pull_down)

        def residual_up(vector):
            values = _unpack(DRIVE, vector)
            with np.errstate(all="ignore"):
                return np.append((drive(vdd - vin, vdd - vout, **values) - sinks - current) / scale, _prior(values))

        pull_up = _unpack(DRIVE, levenberg_marquardt(residual_up, _pack(DRIVE, guess_up), iterations=400)[0])
        vector, cost = levenberg_marquardt(residual_both, np.concatenate([_pack(DRIVE, pull_up), _pack(DRIVE, pull_down)]),
                                           iterations=400)
        ended = bool(on_bounds(_unpack(DRIVE, vector[: len(DRIVE)])) or on_bounds(_unpack(DRIVE, vector[len(DRIVE):])))
        if (ended, cost) < best_rank:
            best_rank, best = (ended, cost), vector
    if best is None:
        raise MeasurementError("the inverter fit did not converge from any start")
    pull_up, pull_down = _unpack(DRIVE, best[: len(DRIVE)]), _unpack(DRIVE, best[len(DRIVE):])
    error = float(np.max(np.abs(inverter(vin, vout, vdd, pull_up, pull_down) - current)) / scale)
    if not np.isfinite(error) or error > WORST_FIT:
        raise MeasurementError(f"the inverter fit misses its table by {error:.0%} of its largest current")
    return pull_up, pull_down, error


def fit_reset(vin, vout, current):
    """Reset pull-down parameters from the current it sinks (positive) over (vin, vout)."""
    vin, vout, current = (np.asarray(x, dtype=float).ravel() for x in (vin, vout, current))
    scale = float(np.max(np.abs(current)))
    if not np.all(np.isfinite(current)) or scale <= 0:
        raise MeasurementError("the reset's current table is empty, zero or not finite")
    on = vin < vin.min() + 0.1 * (vin.max() - vin.min())
    if current[on].max() < 0.5 * scale:
        raise MeasurementError("the reset does not sink most current with its input low; are its columns swapped?")
    guess = {"k": scale, "vt": 0.45 * vin.max(), "s": 0.02, "vk": 0.2, "m": 2.0}

    def residual(vector):
        with np.errstate(all="ignore"):
            return (reset(vin, vout, **_unpack(RESET, vector, RESET_BOUNDS)) - current) / scale

    best, _ = levenberg_marquardt(residual, _pack(RESET, guess, RESET_BOUNDS))
    return _unpack(RESET, best, RESET_BOUNDS), float(np.max(np.abs(residual(best))))


def fit_device(vg, vd, current, vsb=None):
    """Drive parameters of one device from its current over its own gate and drain voltages.

    With vsb given, the gate drive is lowered by body * vsb, for a switch whose source rises off its rail.
    Returns the parameters and the largest error as a share of the largest current.
    """
    vg, vd, current = (np.asarray(x, dtype=float).ravel() for x in (vg, vd, current))
    names = DRIVE if vsb is None else BODY
    lift = np.zeros_like(vg) if vsb is None else np.asarray(vsb, dtype=float).ravel()
    if not (vg.size == vd.size == current.size == lift.size) or vg.size < 2 * len(names):
        raise MeasurementError(f"a device fit needs equal columns of at least {2 * len(names)} points")
    scale = _largest(current, "device")
    # A device conducts along its drain voltage, so the current's sign must follow vd where it is on.
    on = (vg - lift > 0.8 * vg.max()) & (np.abs(vd) > 0.2 * np.abs(vd).max())
    if not np.any(on) or np.mean(np.sign(current[on]) == np.sign(vd[on])) < 0.9:
        raise MeasurementError("the device's current does not follow its drain voltage; are its columns swapped?")

    # A small share of relative error lets the subthreshold tail set the device's width, which the
    # absolute error alone leaves to run to a sharp and unphysical onset.
    def residual_of(free, fixed):
        def residual(vector):
            values = dict(fixed, **_unpack(free, vector))
            body = values.pop("body", 0.0)
            with np.errstate(all="ignore"):
                error = drive(vg - body * lift, vd, **values) - current
                relative = RELATIVE_WEIGHT * error / (np.abs(current) + RELATIVE_FLOOR * scale)
                return np.concatenate([error / scale, relative, _prior(values)])
        return residual

    # Each start is fitted first with the barrier lowering and mobility loss held small, then with all
    # parameters free, because the two trade against the threshold and power law and can stall the fit.
    held = {"dibl": 1e-3, "theta": 1e-3}
    first = tuple(name for name in names if name not in held)
    best_rank, best = (True, np.inf), None
    for threshold, alpha, knee_voltage in STARTS:
        guess = {"vt": threshold * vg.max(), "s": 0.04, "alpha": alpha, "vk0": knee_voltage, "vk1": 0.5, "m": 2.0,
                 "lam": 0.05, "body": 0.2}
        guess["k"] = scale / (vg.max() - guess["vt"]) ** alpha
        vector, _ = levenberg_marquardt(residual_of(first, held), _pack(first, guess), iterations=400)
        start = dict(held, **_unpack(first, vector))
        vector, cost = levenberg_marquardt(residual_of(names, {}), _pack(names, start), iterations=400)
        rank = (bool(on_bounds(_unpack(names, vector))), cost)
        if rank < best_rank:
            best_rank, best = rank, vector
    if best is None or not np.isfinite(best_rank[1]):
        raise MeasurementError("the device fit did not converge from any start")
    error = float(np.max(np.abs(residual_of(names, {})(best)[: current.size])))
    if error > WORST_FIT:
        raise MeasurementError(f"the device fit misses its table by {error:.0%} of its largest current; are its columns swapped?")
    return _unpack(names, best), error


def gate(vline, vplate, vgate, vgate_bar, vdd, nmos, pmos):
    """Current from the line into a plate through one transmission gate, each device on its own source."""
    low, high = np.minimum(vline, vplate), np.maximum(vline, vplate)
    n_values, p_values = dict(nmos), dict(pmos)
    n_body, p_body = n_values.pop("body"), p_values.pop("body")
    through_n = drive(vgate - low - n_body * low, vline - vplate, **n_values)
    through_p = drive(high - vgate_bar - p_body * (vdd - high), vline - vplate, **p_values)
    return through_n + through_p


def step(v, level, rise, middle, width):
    """A capacitance that steps by twice rise about middle."""
    return level + rise * np.tanh((np.asarray(v, dtype=float) - middle) / width)


STEP_BOUNDS = {"middle": (-1.5, 1.5), "width": (0.005, 1.0)}


def fit_step(v, capacitance):
    """Parameters of step() through a capacitance sweep, and the largest error as a share of its largest value."""
    v, capacitance = (np.asarray(x, dtype=float).ravel() for x in (v, capacitance))
    if v.size != capacitance.size or v.size < 8 or not np.all(np.isfinite(capacitance)):
        raise MeasurementError("a step fit needs equal finite columns of at least 8 points")
    scale = float(np.max(np.abs(capacitance)))
    if not scale > 0:
        raise MeasurementError("the capacitance sweep is all zero")
    names = ("level", "rise", "middle", "width")
    low, high = float(np.min(capacitance)), float(np.max(capacitance))
    guess = {"level": (low + high) / 2, "rise": max((high - low) / 2, 1e-3 * scale),
             "middle": float(v[np.argmin(np.abs(capacitance - (low + high) / 2))]), "width": 0.1}

    def residual(vector):
        values = _unpack(names, vector, STEP_BOUNDS)
        return (step(v, **values) - capacitance) / scale

    best, _ = levenberg_marquardt(residual, _pack(names, guess, STEP_BOUNDS), iterations=400)
    values = _unpack(names, best, STEP_BOUNDS)
    if on_bounds(values, STEP_BOUNDS):
        raise MeasurementError(f"the capacitance step ended on a bound: {values}")
    return values, float(np.max(np.abs(residual(best))))


def on_bounds(parameters, bounds=BOUNDS, share=1e-3):
    """Names of fitted parameters within a share of their range from a bound."""
    ended = []
    for name, value in parameters.items():
        if name in bounds:
            low, high = bounds[name]
            if min(value - low, high - value) <= share * (high - low):
                ended.append(name)
    return ended
