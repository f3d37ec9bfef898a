import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0_K = 300.15
LAW_SPAN = 2.0  # the DTMOST law runs on in a straight line beyond e^2 either side of Iref
LEAK_BITS = (1, 2, 3, 4)  # bit 0's switch sits on VSS, so its gate current never reaches the top


class FitError(Exception):
    pass


def thermal_voltage(temp_k):
    return BOLTZMANN * temp_k / CHARGE


def _series(values, what, count=None, positive=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{what} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise FitError(f"{what} is empty or not a list")
    if count is not None and array.size != count:
        raise FitError(f"{what} has {array.size} values for {count} points")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{what} holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise FitError(f"{what} holds a value that is not positive")
    return array


def _least_squares(columns, values, what):
    matrix = np.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1]:
        raise FitError(f"{what}: {matrix.shape[0]} points for {matrix.shape[1]} unknowns")
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError(f"{what}: the points do not fix every unknown")
    return solution, values - matrix @ solution


# DTMOST
def fit_dtmost(temps_c, voltages, i_ref, ratio):
    """Level, slope, T ln T term, slope factor and its curvature from three PTAT currents.

    V(I, T) = a + b T + c T ln(T/T0) + UT (n(T) x + k(T) x^2), x = ln(I / Iref(T)),
    Iref(T) = i_ref T / T0, n(T) = n + n_per_k (T - T0), k(T) = k + k_per_k (T - T0).
    voltages holds the readings at i_ref ratio, i_ref and i_ref / ratio (each scaled by
    T / T0) at every temperature. The curvature term carries the move towards moderate
    inversion that a single slope factor misses over a 2:1 range of current. Returns the
    parameters and the largest residual in volts.
    """
    temps_k = _series(temps_c, "DTMOST temperatures") + KELVIN
    count = temps_k.size
    if set(voltages) != {"hi", "mid", "lo"}:
        raise FitError("the DTMOST run needs readings at three currents (hi, mid, lo)")
    v_hi = _series(voltages["hi"], "DTMOST voltage at the upper current", count)
    v_mid = _series(voltages["mid"], "DTMOST voltage at the middle current", count)
    v_lo = _series(voltages["lo"], "DTMOST voltage at the lower current", count)
    if not (i_ref > 0 and ratio > 1):
        raise FitError(f"DTMOST currents need i_ref > 0 and a ratio above 1, got {i_ref}, {ratio}")
    if np.any(v_hi <= v_mid) or np.any(v_mid <= v_lo):
        raise FitError("the DTMOST voltage does not rise with its current")

    step = math.log(ratio)
    ut = thermal_voltage(temps_k)
    slope_factor = (v_hi - v_lo) / (2 * step * ut)
    curvature = (v_hi + v_lo - 2 * v_mid) / (2 * step**2 * ut)
    ones, delta = np.ones(count), temps_k - T0_K
    (n0, n1), _ = _least_squares([ones, delta], slope_factor, "slope factor")
    (k0, k1), _ = _least_squares([ones, delta], curvature, "slope factor curvature")
    (a, b, c), _ = _least_squares([ones, temps_k, temps_k * np.log(temps_k / T0_K)], v_mid, "DTMOST level")
    if np.any(slope_factor - 2 * LAW_SPAN * np.abs(curvature) <= 0):
        raise FitError("the DTMOST law would not rise with its current within its span")

    law = {"a_v": a, "b_v_per_k": b, "c_v_per_k": c, "n": n0, "n_per_k": n1, "k": k0, "k_per_k": k1,
           "iref_a": i_ref}
    worst = 0.0
    for factor, measured in ((ratio, v_hi), (1.0, v_mid), (1 / ratio, v_lo)):
        fitted = dtmost_voltage(law, i_ref * factor * temps_k / T0_K, temps_k - KELVIN)
        worst = max(worst, float(np.max(np.abs(fitted - measured))))
    return {key: float(value) for key, value in law.items()}, worst


def dtmost_voltage(law, current_a, temp_c):
    temp_k = np.asarray(temp_c, dtype=float) + KELVIN
    delta = temp_k - T0_K
    level = law["a_v"] + law["b_v_per_k"] * temp_k + law["c_v_per_k"] * temp_k * np.log(temp_k / T0_K)
    x = np.log(current_a / (law["iref_a"] * temp_k / T0_K))
    n = law["n"] + law["n_per_k"] * delta
    k = law["k"] + law["k_per_k"] * delta
    inside = np.clip(x, -LAW_SPAN, LAW_SPAN)
    return level + thermal_voltage(temp_k) * (n * inside + k * inside * inside + (n + 2 * k * inside) * (x - inside))


# TEMPERATURE LAWS
def fit_quadratic(temps_c, values, what):
    """value(T) = v0 + v1 (T - 27 C) + v2 (T - 27 C)^2; returns (v0, v1, v2) and the residual."""
    delta = _series(temps_c, f"{what} temperatures") + KELVIN - T0_K
    values = _series(values, what, delta.size)
    (v0, v1, v2), residual = _least_squares([np.ones(delta.size), delta, delta**2], values, what)
    return (float(v0), float(v1), float(v2)), float(np.max(np.abs(residual)))


def fit_resistor(temps_c, ohms, what):
    """R(T) = R27 (1 + tc1 dT + tc2 dT^2); returns (R27, tc1, tc2) and the largest relative residual."""
    ohms = _series(ohms, what, positive=True)
    (r27, r1, r2), residual = fit_quadratic(temps_c, ohms, what)
    if r27 <= 0:
        raise FitError(f"{what}: fitted value at 27 C is not positive ({r27})")
    return (r27, r1 / r27, r2 / r27), residual / r27


def fit_ladder(codes, ohms, what):
    """R(code) = base + unit code at one temperature; returns (base, unit) and the largest
    residual as a fraction of one unit."""
    codes = _series(codes, f"{what} codes")
    ohms = _series(ohms, what, codes.size, positive=True)
    (base, unit), residual = _least_squares([np.ones(codes.size), codes], ohms, what)
    if unit <= 0:
        raise FitError(f"{what}: resistance does not rise with the code")
    return (float(base), float(unit)), float(np.max(np.abs(residual)) / unit)


def fit_line(vdds, vref_mv, at_vdd):
    """Fractional change of the output per volt of supply, about its value at at_vdd."""
    vdds = _series(vdds, "line supplies")
    vref_mv = _series(vref_mv, "line outputs", vdds.size, positive=True)
    (offset, slope), _ = _least_squares([np.ones(vdds.size), vdds], vref_mv, "line")
    return float(slope / (offset + slope * at_vdd))


def thevenin(volts, current_at_zero, current_at_volts, what):
    """Resistance and open voltage of a ladder from the current into its top with the top
    held at 0 V and at volts."""
    if not volts > 0:
        raise FitError(f"{what}: the excitation must be positive, got {volts}")
    for value in (current_at_zero, current_at_volts):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise FitError(f"{what}: current {value!r} is not a finite number")
    difference = current_at_volts - current_at_zero
    if difference <= 0:
        raise FitError(f"{what}: the current does not rise with the excitation")
    ohms = volts / difference
    return ohms, -current_at_zero * ohms


# SWITCH GATE CURRENT
def lower_units(code, bit):
    """Units below an on switch of the given bit that its gate current flows through, 0
    when the switch is off."""
    return 0 if (code >> bit) & 1 else code % 2**bit


def fit_leakage(temps_c, vdds, codes, ladders, vdd_ref):
    """Gate current of every on switch, with one law in temperature and supply.

    ladders maps a ladder's name to {"lift": {code: grid}, "unit_ohm": grid}, where a grid
    holds one row a temperature and one value a supply: the open voltage of the ladder's top
    and the ladder's unit. At each point the lift is taken as the sum over the on switches of
    bits 1 to 4 of I(bit) x unit x (code mod 2^bit), and

      ln I(bit) = ln I0(bit) + k dT + k2 dT^2 + v dV + v2 dV^2 + kv dT dV

    about 27 C and vdd_ref. Returns the card's entries and the largest lift error in volts.
    """
    temps = _series(temps_c, "leakage temperatures")
    supplies = _series(vdds, "leakage supplies")
    codes = _series(codes, "leakage codes")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > 31) or len(set(codes)) != codes.size:
        raise FitError(f"leakage codes must be distinct whole codes 0 to 31, got {list(codes)}")
    codes = [int(code) for code in codes]
    if not ladders:
        raise FitError("the leakage run holds no ladder")
    shape = (temps.size, supplies.size)

    def grid(values, what, positive=False):
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise FitError(f"{what} is not a grid of numbers") from None
        if array.shape != shape:
            raise FitError(f"{what} has shape {array.shape}, not {shape}")
        if not np.all(np.isfinite(array)) or (positive and np.any(array <= 0)):
            raise FitError(f"{what} holds a value that is not finite{' and positive' if positive else ''}")
        return array

    # currents at each temperature and supply
    weights = np.asarray([[lower_units(code, bit) for bit in LEAK_BITS] for code in codes], dtype=float)
    currents, lifts, units = {}, {}, {}
    for name, data in ladders.items():
        try:
            lift_by_code, unit_grid = data["lift"], data["unit_ohm"]
        except (TypeError, KeyError):
            raise FitError(f"{name}: the leakage run needs its lifts and units") from None
        missing = [code for code in codes if code not in lift_by_code]
        if missing:
            raise FitError(f"{name}: no lift at codes {missing}")
        lifts[name] = np.stack([grid(lift_by_code[code], f"{name} lift at code {code}") for code in codes])
        units[name] = grid(unit_grid, f"{name} unit", positive=True)
        per_point = np.empty((len(LEAK_BITS),) + shape)
        for t_index in range(shape[0]):
            for v_index in range(shape[1]):
                solution, _ = _least_squares(list((weights * units[name][t_index, v_index]).T),
                                             lifts[name][:, t_index, v_index], f"{name} switch currents")
                per_point[:, t_index, v_index] = solution
        if np.any(per_point <= 0):
            raise FitError(f"{name}: a switch's fitted gate current is not positive")
        currents[name] = per_point

    # one law for every switch, each with its own current at 27 C and vdd_ref
    delta_t, delta_v = np.meshgrid(temps + KELVIN - T0_K, supplies - vdd_ref, indexing="ij")
    law_columns = [delta_t, delta_t**2, delta_v, delta_v**2, delta_t * delta_v]
    switches = [(name, bit) for name in ladders for bit in LEAK_BITS]
    values = np.concatenate([np.log(currents[name][LEAK_BITS.index(bit)]).ravel() for name, bit in switches])
    count = shape[0] * shape[1]
    columns = [np.repeat(np.eye(len(switches)), count, axis=1)[index] for index in range(len(switches))]
    columns += [np.tile(law.ravel(), len(switches)) for law in law_columns]
    solution, _ = _least_squares(columns, values, "switch gate current law")

    card = {f"{name}_leak{bit}_a": float(math.exp(solution[index])) for index, (name, bit) in enumerate(switches)}
    k, k2, v, v2, kv = (float(value) for value in solution[len(switches):])
    card.update(leak_per_k=k, leak_per_k2=k2, leak_per_v=v, leak_per_v2=v2, leak_per_kv=kv, leak_vdd_v=float(vdd_ref))

    # largest lift error of the law
    law = np.exp(k * delta_t + k2 * delta_t**2 + v * delta_v + v2 * delta_v**2 + kv * delta_t * delta_v)
    worst = 0.0
    for name in ladders:
        for row, code in enumerate(codes):
            below = sum(card[f"{name}_leak{bit}_a"] * lower_units(code, bit) for bit in LEAK_BITS)
            fitted = law * units[name] * below
            worst = max(worst, float(np.max(np.abs(fitted - lifts[name][row]))))
    return card, worst
