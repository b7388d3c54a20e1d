"""Parameters of the channel's Verilog-A model from simulated block responses."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
F_REF = 24.125e9
NOMINAL_TEMP = 27.0


class ModelError(ValueError):
    """The responses cannot be turned into model parameters; the message says why."""


@dataclass(frozen=True)
class Condition:
    name: str
    temp: float
    vdd: float
    vdd_lv: float


# 27 C and nominal supply, then each end of temperature and of supply with the other at nominal
CONDITIONS = (
    Condition("nominal", 27.0, 2.5, 1.2),
    Condition("cold", -40.0, 2.5, 1.2),
    Condition("hot", 105.0, 2.5, 1.2),
    Condition("low", 27.0, 2.375, 1.14),
    Condition("high", 27.0, 2.625, 1.26),
)

# Gilbert cell search box: degeneration (Ohm), quad-emitter capacitance (F), transit time (s)
CELL_BOUNDS = ((0.0, 100.0), (0.0, 400e-15), (0.0, 2e-12))


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def _array(values, name: str, kind, length: int | None = None) -> np.ndarray:
    if values is None:
        raise ModelError(f"{name}: no data")
    array = np.asarray(values, dtype=kind)
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{name}: expected a flat non-empty list, got shape {array.shape}")
    if length is not None and array.size != length:
        raise ModelError(f"{name}: expected {length} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: values are missing or not finite")
    return array


def _complex_array(values, name: str, length: int | None = None) -> np.ndarray:
    return _array(values, name, complex, length)


def _real_array(values, name: str, length: int | None = None) -> np.ndarray:
    return _array(values, name, float, length)


# stage: complex gain at F_REF realised as re + im * s / w_ref, then one pole

def stage_response(frequencies, re: float, im: float, tau: float, f_ref: float = F_REF) -> np.ndarray:
    f = np.asarray(frequencies, dtype=float)
    return (re + 1j * im * f / f_ref) / (1.0 + 2j * np.pi * f * tau)


def fit_stage(frequencies, values, f_ref: float = F_REF, pole: bool = True) -> tuple[float, float, float]:
    """Least-squares (re, im, tau) of a stage from its response at a few frequencies.

    H (1 + j w tau) = re + j im f / f_ref is linear in the three unknowns. A pole that comes out
    negative (unstable) is dropped and the gain refitted alone.
    """
    f = _real_array(frequencies, "stage frequencies")
    h = _complex_array(values, "stage response", f.size)
    if np.any(f <= 0):
        raise ModelError("stage frequencies must be positive")
    # the time constant is solved as tau w_ref, so that every column is of order one
    x = f / f_ref
    columns = [np.concatenate([np.ones_like(f), np.zeros_like(f)]),
               np.concatenate([np.zeros_like(f), x])]
    if pole:
        columns.append(np.concatenate([x * h.imag, -x * h.real]))
    target = np.concatenate([h.real, h.imag])
    if pole and f.size < 2:
        raise ModelError("a stage with a pole needs at least two frequencies")
    solution = np.linalg.lstsq(np.array(columns).T, target, rcond=None)[0]
    if pole and solution[2] < 0:
        solution = np.linalg.lstsq(np.array(columns[:2]).T, target, rcond=None)[0]
        return float(solution[0]), float(solution[1]), 0.0
    tau = float(solution[2]) / (2 * np.pi * f_ref) if pole else 0.0
    return float(solution[0]), float(solution[1]), tau


# Gilbert cell: K g(I) / (1 + s (cq / gm + tf)), gm = I / (2 VT), g = gm / (1 + gm re_deg)

@dataclass
class Cell:
    re: float
    im: float
    re_deg: float
    cq: float
    tf: float
    worst_error: float = 0.0

    def response(self, currents, temp_c: float, frequency: float = F_REF, f_ref: float = F_REF) -> np.ndarray:
        return cell_response(currents, temp_c, frequency, self.re, self.im, self.re_deg, self.cq, self.tf, f_ref)


def cell_response(currents, temp_c, frequency, re, im, re_deg, cq, tf, f_ref=F_REF) -> np.ndarray:
    gm = np.asarray(currents, dtype=float) / (2.0 * thermal_voltage(temp_c))
    gain = gm / (1.0 + gm * re_deg)
    tau = cq / gm + tf
    return (re + 1j * im * frequency / f_ref) * gain / (1.0 + 2j * np.pi * frequency * tau)


def _unit_shape(currents, temp_c, frequency, re_deg, cq, tf):
    gm = np.asarray(currents, dtype=float) / (2.0 * thermal_voltage(temp_c))
    gain = gm / (1.0 + gm * re_deg)
    return gain / (1.0 + 2j * np.pi * frequency * (cq / gm + tf))


def fit_cell(currents, values, temp_c: float, frequency: float = F_REF, f_ref: float = F_REF,
             rounds: int = 7, points: int = 21) -> Cell:
    """Fit one Gilbert cell's gain, degeneration, quad-emitter capacitance and transit time.

    values are the cell's contributions at the tail currents given, divided by its input vector.
    For each trial (re_deg, cq, tf) the complex gain follows by linear least squares, and the
    trial with the smallest absolute complex error wins; a box search is narrowed round by round.
    Absolute error is the measure because a state's phase error is its vectors' error over the
    state's radius.
    """
    current = _real_array(currents, "tail currents")
    target = _complex_array(values, "cell contributions", current.size)
    if current.size < 3:
        raise ModelError("a Gilbert cell needs at least three tail currents")
    if np.any(current <= 0):
        raise ModelError("tail currents must be positive")
    if not np.isfinite(temp_c) or temp_c < -273.15:
        raise ModelError(f"temperature {temp_c!r} is not a temperature")

    low = np.array([bound[0] for bound in CELL_BOUNDS])
    high = np.array([bound[1] for bound in CELL_BOUNDS])
    scale = high - low

    def solve(trial):
        shape = _unit_shape(current, temp_c, frequency, trial[0], trial[1], trial[2])
        gain = (np.conj(shape) * target).sum(-1) / (np.abs(shape) ** 2).sum(-1)
        return gain, (np.abs(gain[..., None] * shape - target) ** 2).sum(-1)

    # coarse box search, then a simplex polish inside the box
    for _ in range(rounds):
        axes = [np.linspace(low[k], high[k], points) for k in range(3)]
        grid = [axis[..., None] for axis in np.meshgrid(*axes, indexing="ij")]
        _, error = solve(grid)
        index = np.unravel_index(np.argmin(error), error.shape)
        best = np.array([axes[k][index[k]] for k in range(3)])
        span = (high - low) / 4
        low = np.maximum(best - span, [bound[0] for bound in CELL_BOUNDS])
        high = np.minimum(best + span, [bound[1] for bound in CELL_BOUNDS])
    best = _simplex(lambda x: float(solve(np.clip(x, 0.0, None) * scale)[1]), best / scale)
    best = np.clip(best, 0.0, None) * scale
    gain, _ = solve(best)
    re_deg, cq, tf = best
    # the gain found is K at the fitting frequency, where re + j im f / f_ref must give it
    re = float(gain.real)
    im = float(gain.imag * f_ref / frequency)
    fitted = cell_response(current, temp_c, frequency, re, im, re_deg, cq, tf, f_ref)
    worst = float(np.max(np.abs(fitted - target)) / np.max(np.abs(target)))
    return Cell(re=re, im=im, re_deg=float(re_deg), cq=float(cq), tf=float(tf), worst_error=worst)


def _simplex(cost, start, step: float = 0.02, iterations: int = 600) -> np.ndarray:
    """Nelder-Mead minimum of cost near start."""
    size = start.size
    points = [start.astype(float)]
    for k in range(size):
        point = start.astype(float).copy()
        point[k] += step
        points.append(point)
    points = np.array(points)
    values = np.array([cost(point) for point in points])
    for _ in range(iterations):
        order = np.argsort(values)
        points, values = points[order], values[order]
        centre = points[:-1].mean(axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2.0 * (centre - points[-1])
            expanded_value = cost(expanded)
            if expanded_value < value:
                points[-1], values[-1] = expanded, expanded_value
            else:
                points[-1], values[-1] = reflected, value
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points[1:] = points[0] + 0.5 * (points[1:] - points[0])
                values[1:] = [cost(point) for point in points[1:]]
    return points[np.argmin(values)]


def tail_currents(keep: float, weights, codes) -> np.ndarray:
    """DAC output current at each code from the keep-alive unit and the five bit weights."""
    weight = _real_array(weights, "bit weights", 5)
    if not np.isfinite(keep) or keep <= 0 or np.any(weight <= 0):
        raise ModelError("the keep-alive current and every bit weight must be positive")
    result = []
    for code in codes:
        if int(code) != code or not 0 <= code <= 31:
            raise ModelError(f"code {code!r} is not a 5-bit code")
        result.append(keep + sum(weight[bit] for bit in range(5) if (int(code) >> bit) & 1))
    return np.array(result)


def cell_values(at_codes, zero, zero_flipped, vector: complex) -> np.ndarray:
    """One cell's contributions, keep-alive first and then at each code, over its input vector.

    at_codes holds the output with this cell at each code and the other cell at code 0; zero is the
    output with both at code 0, and zero_flipped the same with this cell's polarity inverted. The
    cell's keep-alive share is half their difference, and the other cell's share and any feedthrough
    are what zero holds besides.
    """
    outputs = _complex_array(at_codes, "outputs at the codes")
    base, flipped, vector = (_complex_array([value], name)[0] for value, name in
                             ((zero, "zero vector"), (zero_flipped, "zero vector, flipped"),
                              (vector, "input vector")))
    if vector == 0:
        raise ModelError("input vector is zero")
    keep = (base - flipped) / 2.0
    return np.concatenate([[keep], outputs - base + keep]) / vector


# slopes: a quadratic through the three temperatures and one through the three supplies

def slopes(values: dict[str, float], conditions=CONDITIONS) -> tuple[float, float, float, float, float]:
    """(x, t1, t2, s1, s2) of one quantity from its values at the five conditions."""
    by_name = {condition.name: condition for condition in conditions}
    missing = [name for name in ("nominal", "cold", "hot", "low", "high") if name not in values]
    if missing:
        raise ModelError(f"values missing at {', '.join(missing)}")
    for name, value in values.items():
        if not np.isfinite(value):
            raise ModelError(f"value at {name} is not finite")
    x = float(values["nominal"])
    nominal = by_name["nominal"]

    dt = np.array([by_name[name].temp - nominal.temp for name in ("cold", "hot")])
    t1, t2 = np.linalg.solve(np.array([dt, dt ** 2]).T, [values["cold"] - x, values["hot"] - x])
    ds = np.array([by_name[name].vdd / nominal.vdd - 1.0 for name in ("low", "high")])
    s1, s2 = np.linalg.solve(np.array([ds, ds ** 2]).T, [values["low"] - x, values["high"] - x])
    return x, float(t1), float(t2), float(s1), float(s2)


def at(sloped: tuple, temp_c: float, supply_ratio: float) -> float:
    """A quantity at a temperature and a supply (as a ratio to nominal), as the model computes it."""
    x, t1, t2, s1, s2 = sloped
    dt = temp_c - NOMINAL_TEMP
    ds = supply_ratio - 1.0
    return x + t1 * dt + t2 * dt * dt + s1 * ds + s2 * ds * ds


def model_card(name: str, quantities: dict[str, tuple], f_ref: float = F_REF) -> str:
    """The .model line of the Verilog-A model with every quantity and its slopes."""
    fields = [f"f_ref={f_ref:.9g}"]
    for quantity, values in quantities.items():
        if len(values) != 5 or not all(np.isfinite(values)):
            raise ModelError(f"{quantity}: expected five finite numbers, got {values!r}")
        for suffix, value in zip(("", "_t1", "_t2", "_s1", "_s2"), values):
            fields.append(f"{quantity}{suffix}={value:.9g}")
    lines = [f".model {name} tamebeam_channel_model"]
    for start in range(0, len(fields), 4):
        lines.append("+ " + " ".join(fields[start:start + 4]))
    return "\n".join(lines) + "\n"
