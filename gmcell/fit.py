"""Fit of the model's parameters at one corner from the transistors' sweeps."""

import math

import numpy as np

from gmcell import model

CODES = (0, 32, 63)

# the differential sweep is repeated this far below VDD at the ends of the code range, where the
# N pair alone can empty a top source, so that the top sources' line I_top = a I_DAC + b is fixed
TOP_CODES = (0, 63)
TOP_BELOW_VDD = 0.2

# fitted to the Gm sweeps with the current scale held, since the small-signal Gm does not change
# when model.SCALED are scaled together; the differential sweeps then fit that scale and the top
# sources with the Gm held
SHAPE = ("k", "tail_ratio", "leak_units", "lambda_n", "lambda_p", "v_swn", "dv_swn", "dvi_swn", "v_swp",
         "dv_swp", "dvi_swp", "w_n", "dw_n", "w_p", "dw_p", "n_n", "n_p", "i_spec_n", "i_spec_p", "ns_n", "ns_p",
         "v_hn", "dv_hn", "w_hn", "v_hp", "dv_hp", "w_hp")
LARGE = ("top_ratio", "top_offset")
FITTED = SHAPE + ("i_b0",) + LARGE
POSITIVE = {"k", "tail_ratio", "w_n", "w_p", "n_n", "n_p", "i_spec_n", "i_spec_p", "ns_n", "ns_p", "w_hn", "w_hp",
            "top_offset"}

# searched above a least value, on a log scale: a top source below half the DAC current would leave
# a folding node collapsed at zero input, which the fit once reached on a faulty cell
LEAST = {"top_ratio": 0.5}

# taken from the gain, the follower and the source resistors directly
DIRECT = ("g_out0", "g_out1", "f_p2", "c_in", "r_n", "r_p")

# spread of each parameter about its start, on the scale it is searched on; the data override
# these wherever they say something, and they hold a parameter that the data leave free
PRIOR = {
    "k": 0.15, "tail_ratio": 0.05, "leak_units": 5.0, "lambda_n": 0.3, "lambda_p": 0.3,
    "v_swn": 0.5, "dv_swn": 0.2, "dvi_swn": 0.2, "v_swp": 0.5, "dv_swp": 0.2, "dvi_swp": 0.2,
    "w_n": 1.0, "dw_n": 0.5, "w_p": 1.0, "dw_p": 0.5, "n_n": 1.0, "n_p": 1.0, "i_spec_n": 2.0, "i_spec_p": 2.0,
    "ns_n": 0.5, "ns_p": 0.5, "v_hn": 0.2, "dv_hn": 0.2, "w_hn": 1.0, "v_hp": 0.2, "dv_hp": 0.2, "w_hp": 1.0,
    "top_ratio": 1.0, "top_offset": 2.0,
}

# residual scales: Gm relative, the differential sweep relative to its largest current
GM_SCALE = 0.003
DIFFERENCE_SCALE = 0.01

# switch thresholds to start from, the rest from the defaults or the data
THRESHOLD_STARTS = [(v_swn, v_swp) for v_swn in (0.55, 0.7, 0.85) for v_swp in (0.4, 0.55, 0.7)]
SCALE_STARTS = (0.8, 1.0, 1.25)

MAX_ITERATIONS = 200


class FitError(ValueError):
    pass


# input checks

def _curve(pair, name, minimum, span=None):
    try:
        x, y = (np.asarray(part, dtype=float) for part in pair)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name}: not a pair of number arrays ({error})") from None
    if x.ndim != 1 or y.ndim != 1 or x.size != y.size:
        raise FitError(f"{name}: axis and values differ in shape")
    if x.size < minimum:
        raise FitError(f"{name}: {x.size} points, need at least {minimum}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise FitError(f"{name}: the sweep axis does not rise")
    if span is not None and (x[0] > span[0] + 1e-6 or x[-1] < span[1] - 1e-6):
        raise FitError(f"{name}: covers {x[0]:.3g} V to {x[-1]:.3g} V, not {span[0]:.3g} V to {span[1]:.3g} V")
    return x, y


def _number(value, name, positive=True):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise FitError(f"{name}: {number} is not a positive finite number")
    return number


def _per_code(table, name, codes=CODES):
    if not isinstance(table, dict):
        raise FitError(f"{name}: expected one entry for each of codes {codes}")
    missing = [code for code in codes if code not in table]
    if missing:
        raise FitError(f"{name}: no data at code {', '.join(map(str, missing))}")
    return {code: table[code] for code in codes}


def _differences(table, name, codes):
    checked = {}
    for code, pair in _per_code(table, name, codes).items():
        vid, current = _curve(pair, f"{name} at code {code}", 20)
        if vid[0] > -0.3 or vid[-1] < 0.3 or np.min(np.abs(vid)) > 1e-9:
            raise FitError(f"{name} at code {code}: must run through 0 to beyond 0.3 V both ways")
        if not (current[-1] > 0 > current[0]):
            raise FitError(f"{name} at code {code}: the current does not follow the input's sign")
        checked[code] = (vid, current)
    return checked


def check(data):
    """The fit's inputs, checked; raises FitError on anything garbled or missing."""
    if not isinstance(data, dict):
        raise FitError("fit data must be a mapping")
    for key in ("vdd", "temperature", "sweeps", "differences", "top_differences", "conductance", "loop", "load",
                "source_resistance"):
        if key not in data:
            raise FitError(f"fit data lack {key}")
    vdd = _number(data["vdd"], "vdd")
    temperature = _number(data["temperature"], "temperature", positive=False)
    span = (0.1, vdd - 0.1)
    sweeps = {code: _curve(pair, f"Gm sweep at code {code}", 20, span)
              for code, pair in _per_code(data["sweeps"], "Gm sweeps").items()}
    for code, (_, gm) in sweeps.items():
        if np.any(gm <= 0):
            raise FitError(f"Gm sweep at code {code}: Gm is zero or negative")
    differences = _differences(data["differences"], "differential sweep", CODES)
    top_differences = _differences(data["top_differences"], "differential sweep near VDD", TOP_CODES)
    conductance = {code: _number(value, f"output conductance at code {code}")
                   for code, value in _per_code(data["conductance"], "output conductance").items()}
    loop = {}
    for code, pair in _per_code(data["loop"], "loop gain").items():
        try:
            crossing, excess = pair
        except (TypeError, ValueError):
            raise FitError(f"loop gain at code {code}: expected (crossing Hz, excess phase deg)") from None
        loop[code] = (_number(crossing, f"crossing at code {code}"),
                      _number(excess, f"excess phase at code {code}", positive=False))
        if not -90 < loop[code][1] < 90:
            raise FitError(f"excess phase at code {code} is {loop[code][1]} deg")
    load = _number(data["load"], "load capacitance")
    resistance = data["source_resistance"]
    if not isinstance(resistance, dict) or set(resistance) != {"n", "p"}:
        raise FitError("source resistance: expected one value for the N pair (n) and one for the P pair (p)")
    resistance = {side: _number(value, f"source resistance of the {side} pair") for side, value in resistance.items()}
    return {"vdd": vdd, "temperature": temperature, "sweeps": sweeps, "differences": differences,
            "top_differences": top_differences, "conductance": conductance, "loop": loop, "load": load,
            "source_resistance": resistance}


def difference_sets(data):
    """(common mode, code, vid, current) of every differential sweep: VDD/2, then near VDD."""
    vdd = data["vdd"]
    sets = [(vdd / 2, code, *data["differences"][code]) for code in CODES]
    sets += [(vdd - TOP_BELOW_VDD, code, *data["top_differences"][code]) for code in TOP_CODES]
    return sets


# closed-form parts

def fit_output_conductance(conductance, parameters):
    """g_out0 + g_out1 I_B/i_b0 through the three codes by least squares."""
    share = np.array([model.tail_current(parameters, code, model.bench_ratio(parameters)) / parameters["i_b0"]
                      for code in CODES])
    matrix = np.column_stack([np.ones_like(share), share])
    (g0, g1), *_ = np.linalg.lstsq(matrix, np.array([conductance[code] for code in CODES]), rcond=None)
    if np.any(g0 + g1 * share <= 0):
        raise FitError("the output conductance fit goes negative within the code range")
    return {"g_out0": float(g0), "g_out1": float(g1)}


def fit_pole(loop):
    """The single pole whose phase best matches the follower's excess phase at each crossing."""
    crossings = np.array([loop[code][0] for code in CODES])
    excess = np.radians([loop[code][1] for code in CODES])
    if not np.any(excess > 0):
        raise FitError("the follower shows no excess phase to place the non-dominant pole")
    usable = excess > 0
    log_pole = float(np.mean(np.log(crossings[usable] / np.tan(excess[usable]))))
    for _ in range(50):
        normalized = crossings / math.exp(log_pole)
        error = np.arctan(normalized) - excess
        slope = -normalized / (1 + normalized ** 2)
        step = float(np.sum(error * slope) / np.sum(slope ** 2))
        log_pole -= max(min(step, 1.0), -1.0)
        if abs(step) < 1e-12:
            break
    return {"f_p2": math.exp(log_pole)}


def fit_input_capacitance(sweeps, loop, load, vdd, f_p2):
    """The input capacitance that, with the load, sets the follower's crossing at each code.

    In the follower INN sits on OUT, so the loop sees the load and INN's own capacitance.
    """
    shares = []
    for code in CODES:
        vcm, gm = sweeps[code]
        crossing = loop[code][0]
        total = float(np.interp(vdd / 2, vcm, gm)) / (2 * math.pi * crossing) / math.hypot(1, crossing / f_p2)
        shares.append(total - load)
    value = float(np.mean(shares))
    if value < -0.05 * load:
        raise FitError(f"the follower's crossing leaves {value:.3g} F for the input, less than nothing")
    return {"c_in": max(value, 0.0)}


# least squares

def _to_search(name, value):
    if name in LEAST:
        return math.log(max(value - LEAST[name], 1e-3 * LEAST[name]))
    return math.log(value) if name in POSITIVE else value


def _from_search(name, value):
    if name in LEAST:
        return LEAST[name] + math.exp(value)
    return math.exp(value) if name in POSITIVE else value


class Problem:
    """Residuals of one stage over its own parameters, the rest held."""

    def __init__(self, data, fixed, names):
        self.data = data
        self.fixed = fixed
        self.names = names
        self.vdd = data["vdd"]
        self.temperature = data["temperature"]

    def parameters(self, vector):
        values = dict(self.fixed)
        values.update({name: _from_search(name, value) for name, value in zip(self.names, vector)})
        return values

    def prior(self, vector, start):
        return (vector - start) / np.array([PRIOR[name] for name in self.names])

    def residuals(self, vector, start):
        """The weighted residuals, or None where the model overflows or is not finite, so that the
        search treats the trial as a failed step."""
        try:
            result = np.concatenate(self.parts(self.parameters(vector)) + [self.prior(vector, start)])
        except OverflowError:
            return None
        if not np.all(np.isfinite(result)):
            return None
        return result


class GmProblem(Problem):
    def parts(self, p):
        ratio = model.bench_ratio(p)
        parts = []
        for code in CODES:
            vcm, gm = self.data["sweeps"][code]
            simulated = model.transconductance(p, vcm, self.vdd, code, self.temperature, ratio)
            parts.append((simulated - gm) / gm / GM_SCALE)
        return parts


class DifferenceProblem(Problem):
    """The differential sweeps, over the current scale and the top sources.

    The scale multiplies model.SCALED, and it is searched above the least value that keeps both
    slope factors at 1 or more. A pseudo-Huber weight keeps a step in a transistor sweep, where
    the switch loop changes state under a large input, from pulling the whole fit.
    """

    def __init__(self, data, fixed):
        super().__init__(data, fixed, ("scale",) + LARGE)
        self.least_scale = 1.0 / min(fixed["n_n"], fixed["n_p"])

    def scale(self, value):
        return self.least_scale + math.exp(value)

    def parameters(self, vector):
        values = dict(self.fixed)
        for name in model.SCALED:
            values[name] = self.fixed[name] * self.scale(vector[0])
        values.update({name: _from_search(name, value) for name, value in zip(LARGE, vector[1:])})
        return values

    def prior(self, vector, start):
        return (vector[1:] - start[1:]) / np.array([PRIOR[name] for name in LARGE])

    def parts(self, p):
        ratio = model.bench_ratio(p)
        parts = []
        for vcm, code, vid, current in difference_sets(self.data):
            simulated = model.output_current(p, vcm + vid / 2, vcm - vid / 2, self.vdd, code, self.temperature, ratio)
            error = (simulated - current) / np.max(np.abs(current)) / DIFFERENCE_SCALE
            parts.append(np.sign(error) * np.sqrt(2.0 * (np.sqrt(1.0 + error * error) - 1.0)))
        return parts


def _jacobian(problem, vector, start, base):
    columns = []
    for index in range(vector.size):
        step = 1e-6 * max(1.0, abs(vector[index]))
        moved = vector.copy()
        moved[index] += step
        shifted = problem.residuals(moved, start)
        if shifted is None:
            moved[index] -= 2 * step
            shifted = problem.residuals(moved, start)
            if shifted is None:
                raise FitError(f"the model is not finite near {problem.names[index]} = {vector[index]}")
            step = -step
        columns.append((shifted - base) / step)
    return np.column_stack(columns)


def levenberg_marquardt(problem, start):
    """Damped Gauss-Newton from start; returns the vector and its sum of squares."""
    vector = start.copy()
    residual = problem.residuals(vector, start)
    if residual is None:
        raise FitError("the model is not finite at the starting point")
    cost = float(residual @ residual)
    damping = 1e-3
    for _ in range(MAX_ITERATIONS):
        jacobian = _jacobian(problem, vector, start, residual)
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        improved = False
        while damping < 1e10:
            matrix = normal + damping * np.diag(np.maximum(np.diag(normal), 1e-12))
            try:
                step = np.linalg.solve(matrix, -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = vector + step
            trial_residual = problem.residuals(trial, start)
            if trial_residual is not None:
                trial_cost = float(trial_residual @ trial_residual)
                if trial_cost < cost:
                    improved = True
                    break
            damping *= 10
        if not improved:
            break
        gain = (cost - trial_cost) / max(cost, 1e-300)
        vector, residual, cost = trial, trial_residual, trial_cost
        damping = max(damping / 10, 1e-9)
        if gain < 1e-10 or np.max(np.abs(step)) < 1e-10:
            break
    return vector, cost


def _best(problem, starts):
    best = None
    for start in starts:
        try:
            vector, cost = levenberg_marquardt(problem, start)
        except FitError:
            continue
        if best is None or cost < best[1]:
            best = (vector, cost)
    if best is None:
        raise FitError("no starting point gave a finite model")
    return problem.parameters(best[0])


def current_scale(data):
    """N tail current at code 24 from the differential sweeps' ends at VDD/2, where both pairs are steered.

    There the output carries both tails, about 2 I_B.
    """
    scale = []
    for code in (0, 32):
        _, current = data["differences"][code]
        scale.append(-current[0] / 2 * (model.CODE_OFFSET + model.NOMINAL_CODE) / (model.CODE_OFFSET + code))
    return float(np.mean(scale))


def top_line(data, i_b0):
    """Top sources' line through the sourced current at the ends of the sweeps near VDD.

    Near VDD the N pair alone carries about 3 I_B, and its share of the output stops at
    2 I_top - 3 I_B.
    """
    values = model.defaults()
    values["i_b0"] = i_b0
    dac = {code: 2 * float(model.tail_current(values, code)) for code in TOP_CODES}
    top = {code: (float(data["top_differences"][code][1][-1]) + 1.5 * dac[code]) / 2 for code in TOP_CODES}
    low, high = TOP_CODES
    ratio = max((top[high] - top[low]) / (dac[high] - dac[low]), 0.05)
    return ratio, max(top[low] - ratio * dac[low], 1e-8)


def fit(data):
    """Fitted parameters (all of the model's) and a summary of the fit's errors."""
    data = check(data)
    fixed = model.defaults()
    fixed.update(r_n=data["source_resistance"]["n"], r_p=data["source_resistance"]["p"])
    fixed.update(fit_pole(data["loop"]))
    fixed.update(fit_input_capacitance(data["sweeps"], data["loop"], data["load"], data["vdd"], fixed["f_p2"]))
    fixed["i_b0"] = current_scale(data)

    shape = GmProblem(data, fixed, SHAPE)
    starts = []
    for v_swn, v_swp in THRESHOLD_STARTS:
        values = dict(fixed, v_swn=v_swn, v_swp=v_swp)
        starts.append(np.array([_to_search(name, values[name]) for name in SHAPE]))
    fixed = _best(shape, starts)

    fixed["top_ratio"], fixed["top_offset"] = top_line(data, fixed["i_b0"])
    large = DifferenceProblem(data, fixed)
    starts = []
    for scale in SCALE_STARTS:
        scale = max(scale, 1.1 * large.least_scale)
        starts.append(np.array([math.log(scale - large.least_scale)] +
                               [_to_search(name, fixed[name]) for name in LARGE]))
    parameters = _best(large, starts)
    parameters.update(fit_output_conductance(data["conductance"], parameters))
    return parameters, errors(parameters, data)


def errors(parameters, data):
    """Largest and rms relative Gm error over the fitted sweeps, and the differential sweep's."""
    ratio = model.bench_ratio(parameters)
    gm_errors = []
    for code in CODES:
        vcm, gm = data["sweeps"][code]
        simulated = model.transconductance(parameters, vcm, data["vdd"], code, data["temperature"], ratio)
        gm_errors.append(simulated / gm - 1)
    gm_errors = np.concatenate(gm_errors)
    difference_errors = []
    for vcm, code, vid, current in difference_sets(data):
        simulated = model.output_current(parameters, vcm + vid / 2, vcm - vid / 2, data["vdd"], code,
                                         data["temperature"], ratio)
        difference_errors.append((simulated - current) / np.max(np.abs(current)))
    difference_errors = np.concatenate(difference_errors)
    return {
        "fit_gm_max_pct": float(100 * np.max(np.abs(gm_errors))),
        "fit_gm_rms_pct": float(100 * np.sqrt(np.mean(gm_errors ** 2))),
        "fit_difference_max_pct": float(100 * np.max(np.abs(difference_errors))),
    }
