"""Model parameters from the transistor runs, and the model's figures"""

import bisect
import math
import re


class FitError(Exception):
    pass


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{name} = {text!r} is no number")
    if not math.isfinite(value):
        raise FitError(f"{name} = {text} is not finite")
    return value


def named(text, name):
    """Every value printed as 'name = value', in order"""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$")
    return [number(name, match[1]) for match in map(pattern.match, text.split("\n")) if match]


def single(text, name):
    values = named(text, name)
    if len(values) != 1:
        raise FitError(f"{len(values)} values of {name}, not 1")
    return values[0]


def charge_pc(text):
    """A charge as ngspice echoes it (1E-11, 1e-10) or as written (10p), in pC"""
    match = re.fullmatch(r"([-+0-9.eE]+)(p?)", text.strip())
    if not match:
        raise FitError(f"charge {text!r} is no number")
    value = float(match[1])
    return value if match[2] else value * 1e12


def keyed(text, name, fields):
    """Lines 'name Q = v1 v2 ...' as {charge in pC: [v1, v2, ...]}"""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) < 3 or words[0] != name or words[2] != "=":
            continue
        if len(words) != 3 + fields:
            raise FitError(f"garbled line: {line.strip()}")
        charge = round(charge_pc(words[1]), 6)
        if charge in found:
            raise FitError(f"{name} at {charge} pC given twice")
        found[charge] = [number(f"{name} {words[1]}", word) for word in words[3:]]
    return found


def expect_charges(found, charges, name):
    missing = [q for q in charges if round(float(q), 6) not in found]
    if missing:
        raise FitError(f"no {name} value at {', '.join(str(q) for q in missing)} pC")
    return {float(q): found[round(float(q), 6)] for q in charges}


def timing_values(text):
    values = {"code": int(single(text, "code")), "next_code": int(single(text, "next_code"))}
    if abs(values["next_code"] - values["code"]) != 1:
        raise FitError(f"code {values['next_code']} is no neighbour of {values['code']}")
    for name in ["quiet_thr0", "quiet_thr1", "quiet_next", "quiet_code0", "quiet_code32", "quiet_code63",
                 "trip_thr0", "trip_thr1"]:
        values[name] = single(text, name)
    return values


def crossing_values(text, charges):
    found = keyed(text, "crossing", 1)
    return {q: values[0] for q, values in expect_charges(found, charges, "crossing").items()}


def energy_values(text, charges):
    return expect_charges(keyed(text, "energy", 3), charges, "energy")


def ota_values(text):
    return {name: single(text, name) for name in ["ota_out", "ota_gain", "ota_lowest"]}


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting"""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        if rows[pivot][column] == 0:
            raise FitError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(column + 1, size):
            factor = rows[i][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[i][k] -= factor * rows[column][k]
    result = [0.0] * size
    for i in reversed(range(size)):
        result[i] = (rows[i][size] - sum(rows[i][k] * result[k] for k in range(i + 1, size))) / rows[i][i]
    return result


def least_squares(residuals, start, iterations=200):
    """Levenberg-Marquardt on a residual function, numerical Jacobian"""
    point = list(start)
    current = residuals(point)
    cost = sum(r * r for r in current)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = []
        for k in range(len(point)):
            moved = list(point)
            moved[k] += 1e-6
            jacobian.append([(a - b) / 1e-6 for a, b in zip(residuals(moved), current)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(len(point))]
                  for i in range(len(point))]
        gradient = [sum(a * r for a, r in zip(jacobian[i], current)) for i in range(len(point))]
        improved = False
        while damping < 1e10:
            damped = [[normal[i][j] * (1 + damping if i == j else 1) for j in range(len(point))]
                      for i in range(len(point))]
            step = solve(damped, [-g for g in gradient])
            trial = [a + b for a, b in zip(point, step)]
            trial_residuals = residuals(trial)
            trial_cost = sum(r * r for r in trial_residuals)
            if trial_cost < cost:
                point, current = trial, trial_residuals
                finished = cost - trial_cost < 1e-12 * cost
                cost = trial_cost
                damping = max(damping / 10, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or finished:
            break
    return point, cost


def fit_transfer(points, poles=4, start_poles_s=(25e-9, 2.5e-9, 0.7e-9, 0.2e-9)):
    """Gain and real poles of a transfer given as (Hz, magnitude, degrees) rows,
    fitted on the complex logarithm; poles come back slowest first"""
    if len(points) < 2 * (poles + 1):
        raise FitError(f"{len(points)} transfer points are too few")
    measured = []
    for frequency, magnitude, degrees in points:
        if frequency <= 0 or magnitude <= 0:
            raise FitError(f"transfer point {frequency} Hz, {magnitude} is not usable")
        measured.append((frequency, math.log(magnitude), math.radians(degrees)))

    # Read the sign from the phase at the lowest frequency
    turns = round(measured[0][2] / math.pi)
    sign = -1.0 if turns % 2 else 1.0

    def residuals(logs):
        taus = [math.exp(x) for x in logs[1:]]
        out = []
        for frequency, magnitude, phase in measured:
            model_magnitude = logs[0]
            model_phase = turns * math.pi
            for tau in taus:
                omega_tau = 2 * math.pi * frequency * tau
                model_magnitude -= 0.5 * math.log1p(omega_tau ** 2)
                model_phase -= math.atan(omega_tau)
            out += [model_magnitude - magnitude, model_phase - phase]
        return out

    start = [measured[0][1]] + [math.log(t) for t in start_poles_s[:poles]]
    best, cost = least_squares(residuals, start)
    taus = sorted((math.exp(x) for x in best[1:]), reverse=True)
    return {"gain": sign * math.exp(best[0]), "poles_s": taus,
            "rms_log_error": math.sqrt(cost / (2 * len(measured)))}


def read_transfer(path):
    """Rows of an ngspice wrdata file of magnitude and phase"""
    points = []
    with open(path) as handle:
        for number_of_line, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 4:
                raise FitError(f"{path} line {number_of_line} is garbled")
            frequency, magnitude, again, phase = (number(path, word) for word in words)
            if again != frequency:
                raise FitError(f"{path} line {number_of_line} mixes two frequencies")
            points.append((frequency, magnitude, phase))
    return points


def best_line(xs, ys):
    if len(xs) != len(ys) or len(xs) < 2:
        raise FitError("a straight line needs two or more points")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FitError("a straight line needs two distinct charges")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def inl_percent(charges, outputs):
    """Worst deviation from the least-squares line, in % of full scale: the
    line's change from no charge to the largest charge"""
    if min(charges) < 0:
        raise FitError("charges must not be negative")
    slope, intercept = best_line(charges, outputs)
    span = abs(slope) * max(charges)
    if span == 0:
        raise FitError("the output does not move with the charge")
    worst = max(abs(y - (slope * x + intercept)) for x, y in zip(charges, outputs))
    return 100.0 * worst / span


def worst_difference(first, second):
    """Charge and value of the largest absolute difference of two
    {charge: time} maps over the same charges"""
    if set(first) != set(second) or not first:
        raise FitError("the two sets of crossing times cover different charges")
    charge = max(first, key=lambda q: abs(first[q] - second[q]))
    return charge, abs(first[charge] - second[charge])


def read_waveform(path):
    """Rows of an ngspice wrdata file of two vectors: time and the two values"""
    rows = []
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 4:
                raise FitError(f"{path} line {line_number} is garbled")
            time, first, again, second = (number(path, word) for word in words)
            if again != time:
                raise FitError(f"{path} line {line_number} mixes two times")
            if rows and time <= rows[-1][0]:
                raise FitError(f"{path} line {line_number} goes back in time")
            rows.append((time, first, second))
    if len(rows) < 2:
        raise FitError(f"{path} holds no waveform")
    return rows


def crossing(rows, column, level, rising, after=None):
    """First time the column crosses the level in the given direction"""
    for (t0, *values0), (t1, *values1) in zip(rows, rows[1:]):
        if after is not None and t1 <= after:
            continue
        v0, v1 = values0[column], values1[column]
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    return None


def overdrive_integral(first, last, duration, part, exponent):
    """Integral over the first part of a segment of the signed overdrive to
    the exponent, the overdrive moving linearly from first to last over the
    segment; |x|^(q+1)/(q+1) is the antiderivative on both sides of zero"""
    if abs(last - first) < 1e-15:
        return part * math.copysign(abs(first) ** exponent, first)
    reached = first + (last - first) * part / duration
    return ((abs(reached) ** (exponent + 1) - abs(first) ** (exponent + 1)) / (exponent + 1)
            / ((last - first) / duration))


class TurnTable:
    """The overdrive integral of one waveform from start, segment by segment,
    kept so that the turn for many areas at one exponent is found by
    bisection instead of a walk over every row"""

    def __init__(self, rows, trip, start, exponent=1.0, rising=True):
        sign = 1.0 if rising else -1.0
        self.exponent = exponent
        self.segments = []
        self.reach = []
        total, reach = 0.0, -math.inf
        for (t0, v0, _), (t1, v1, _) in zip(rows, rows[1:]):
            if t1 <= start:
                continue
            if t0 < start:
                v0 = v0 + (v1 - v0) * (start - t0) / (t1 - t0)
                t0 = start
            first, last, duration = sign * (v0 - trip), sign * (v1 - trip), t1 - t0
            step = overdrive_integral(first, last, duration, duration, exponent)
            self.segments.append((t0, first, last, duration, total))
            # The walk stops in the first segment of positive step whose end
            # reaches the area; the running best of those ends is ordered
            if step > 0:
                reach = max(reach, total + step)
            self.reach.append(reach)
            total += step

    def time(self, area):
        """Time at which the integral reaches the area, None if never"""
        k = bisect.bisect_left(self.reach, area)
        if k == len(self.reach):
            return None
        t0, first, last, duration, total = self.segments[k]
        low, high = 0.0, duration
        for _ in range(40):
            middle = 0.5 * (low + high)
            if total + overdrive_integral(first, last, duration, middle, self.exponent) >= area:
                high = middle
            else:
                low = middle
        return t0 + 0.5 * (low + high)


def turn_time(rows, trip, start, area, exponent=1.0, rising=True):
    """Time at which the overdrive past the trip, raised to the exponent and
    integrated from start with the load difference linear between rows,
    reaches the area (V^exponent s)"""
    return TurnTable(rows, trip, start, exponent, rising).time(area)


def golden(cost, low, high, iterations):
    """Minimum of a one-dimensional cost between low and high"""
    for _ in range(iterations):
        first = low + (high - low) * 0.382
        second = low + (high - low) * 0.618
        if cost(first) <= cost(second):
            high = second
        else:
            low = first
    return 0.5 * (low + high)


def ramp_events(rows, trip):
    """Time the loads cross the trip, and the trig edge after it"""
    start = crossing(rows, 0, trip, True)
    edge = crossing(rows, 1, 0.0, True)
    if start is None or edge is None or edge <= start:
        raise FitError("a comparator ramp gave no crossing and edge in order")
    return start, edge


def pole_filtered(rows, pole_s):
    """The load difference of each row through one pole, exact for a load
    difference that moves linearly between rows; the pole starts settled"""
    if pole_s <= 0:
        return list(rows)
    out = [rows[0]]
    state = rows[0][1]
    for (t0, v0, _), (t1, v1, output) in zip(rows, rows[1:]):
        lag = (v1 - v0) * pole_s / (t1 - t0)
        state = v1 - lag + (state - v0 + lag) * math.exp(-(t1 - t0) / pole_s)
        out.append((t1, state, output))
    return out


def fit_comparator(ramps, trip, poles_s=tuple(k * 0.2e-9 for k in range(9)), refine_steps=8):
    """Input pole, area, exponent and delay of the comparator from ramp
    waveforms. For each pole and exponent the area is searched and the delay
    is the mean remainder from the turn to the edge; the exponent is searched
    for each pole, and the pole on a grid refined around its best point."""
    if len(ramps) < 4:
        raise FitError("the comparator fit needs four or more ramps")
    for rows in ramps:
        ramp_events(rows, trip)

    def spread(tables, events, area):
        remainders = []
        for table, (start, edge) in zip(tables, events):
            turn = table.time(area)
            if turn is None or turn > edge:
                return math.inf, 0.0
            remainders.append(edge - turn)
        delay = sum(remainders) / len(remainders)
        return sum((r - delay) ** 2 for r in remainders), delay

    def best_for_pole(pole_s):
        filtered = [pole_filtered(rows, pole_s) for rows in ramps]
        try:
            events = [ramp_events(rows, trip) for rows in filtered]
        except FitError:
            return math.inf, None
        filtered = [rows[max(0, bisect.bisect_left([row[0] for row in rows], start) - 1):]
                    for rows, (start, _) in zip(filtered, events)]

        def tables(exponent):
            return [TurnTable(rows, trip, start, exponent) for rows, (start, _) in zip(filtered, events)]

        def best_area(exponent):
            """The best area at this exponent, with its spread and delay"""
            turns = tables(exponent)
            high = 1e-18
            while spread(turns, events, high)[0] < math.inf and high < 1.0:
                high *= 2
            area = golden(lambda area: spread(turns, events, area)[0], 0.0, high, 40)
            return (area,) + spread(turns, events, area)

        exponent = golden(lambda q: best_area(q)[1], 0.05, 1.5, 20)
        area, residual, delay = best_area(exponent)
        return residual, (pole_s, area, exponent, delay)

    results = [best_for_pole(pole_s) for pole_s in poles_s]
    best = min(range(len(results)), key=lambda k: results[k][0])
    step = poles_s[1] - poles_s[0] if len(poles_s) > 1 else 0.0
    if step > 0 and refine_steps > 0:
        low, high = max(0.0, poles_s[best] - step), poles_s[best] + step
        pole_s = golden(lambda tau: best_for_pole(tau)[0], low, high, refine_steps)
        refined = best_for_pole(pole_s)
        if refined[0] < results[best][0]:
            results[best] = refined
    residual, found = results[best]
    if found is None or residual == math.inf or found[3] < 0:
        raise FitError("no comparator fits the ramps")
    pole_s, area, exponent, delay = found
    return pole_s, area, exponent, delay, math.sqrt(residual / len(ramps))


def hysteresis_step(rows, before=(20e-9, 2e-9), after=10e-9):
    """Step of the load difference when trig rises on a slow ramp: the load
    difference after the step less the ramp's own line through it"""
    edge = crossing(rows, 1, 0.0, True)
    if edge is None:
        raise FitError("the hysteresis ramp gave no rising edge")
    if edge + after > rows[-1][0]:
        raise FitError("the hysteresis ramp ended before its step settled")
    line = [(t, v) for t, v, _ in rows if edge - before[0] <= t <= edge - before[1]]
    if len(line) < 3:
        raise FitError("the hysteresis ramp rose too early for its line")
    slope, intercept = best_line([t for t, _ in line], [v for _, v in line])
    settled = min(rows, key=lambda row: abs(row[0] - edge - after))
    return settled[1] - (slope * settled[0] + intercept)


def parameters(timing, transfer, comparator, energy, ota, gate_ns):
    """Model parameters, by name, from the parsed runs. The model's load
    difference is the loads' difference less the comparator's trip in the
    same threshold state, so the trip itself is zero."""
    if transfer["gain"] <= 0:
        raise FitError("the photocurrent moves the loads away from the trip")
    poles = transfer["poles_s"]
    if len(poles) != 4:
        raise FitError(f"{len(poles)} poles, the model takes 4")

    pole, area, exponent, delay, hysteresis = comparator
    if not 0 <= delay < 10e-9 or area < 0 or exponent <= 0 or pole < 0:
        raise FitError(f"comparator delay {delay} s, area {area} or exponent {exponent} is out of reach")

    charges = sorted(energy)
    if not charges or charges[0] != 0:
        raise FitError("the energy runs need a quiet gate (0 pC) for the pedestal")
    reset_level = energy[0][0]
    pedestal = energy[0][1] - energy[0][0]
    table = [(q * 1e-12, energy[q][1] - energy[q][0] - pedestal) for q in charges[1:]]
    slope, _ = best_line([q for q, _ in table], [step for _, step in table])
    if slope >= 0:
        raise FitError("vint does not fall with the charge")
    load_limit = max(values[2] for values in energy.values()) - timing["trip_thr1"]

    # The DAC's straight line runs through the trimmed code and its
    # neighbour, so the model's search ends where the transistors' did
    lsb = (timing["quiet_next"] - timing["quiet_thr0"]) / (timing["next_code"] - timing["code"])

    found = {
        "transimpedance_ohm": transfer["gain"],
        "input_pole_ns": poles[0] * 1e9,
        "load_pole_ns": poles[1] * 1e9,
        "mirror_pole_ns": poles[2] * 1e9,
        "cascode_pole_ns": poles[3] * 1e9,
        "load_limit_v": load_limit,
        "offset_v": timing["quiet_thr0"] - timing["trip_thr0"] - lsb * (timing["code"] - 32),
        "lsb_v": lsb,
        "threshold_v": (timing["quiet_thr0"] - timing["trip_thr0"])
                       - (timing["quiet_thr1"] - timing["trip_thr1"]),
        "hysteresis_v": hysteresis,
        "comparator_pole_ns": pole * 1e9,
        "comparator_area": area * 1e9,
        "comparator_exponent": exponent,
        "comparator_delay_ns": delay * 1e9,
    }
    found.update({
        "reset_level_v": reset_level,
        "pedestal_v": pedestal,
        "gate_ns": gate_ns,
        "integrator_gain_v_per_c": -slope,
        "swing_low_v": ota["ota_lowest"],
        "energy_points": len(table),
    })
    for k, (charge, step) in enumerate(table, 1):
        found[f"energy_charge_{k}_c"] = charge
        found[f"energy_step_{k}_v"] = step
    if found["lsb_v"] <= 0 or found["threshold_v"] <= 0 or found["hysteresis_v"] < 0:
        raise FitError("the DAC step, threshold or hysteresis has the wrong sign")
    return found


def write_parameters(path, values, first_line):
    with open(path, "w") as handle:
        handle.write(f"# {first_line}\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")


def model_values(text, charges):
    """Crossing time (ns) and vint (V) of the model bench for each charge"""
    found = {}
    pattern = re.compile(r"^charge_pc = (\S+) crossing_ns = (\S+) vint_v = (\S+)\s*$")
    for line in text.split("\n"):
        match = pattern.match(line)
        if match:
            charge = round(number("charge_pc", match[1]), 6)
            found[charge] = (number("crossing_ns", match[2]), number("vint_v", match[3]))
    return expect_charges(found, charges, "model")
