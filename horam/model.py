# Horam standby and bit-failure model

import math

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ZERO_CELSIUS = 273.15
REFERENCE_KELVIN = 300.15
REFERENCE_SUPPLY = 1.2

CELLS = 256
STORED_ONES = 128
COLUMNS = 16
WORST_CELL_SIGMAS = 3


class ModelError(Exception):
    pass


def kelvin(celsius):
    return np.asarray(celsius, dtype=float) + ZERO_CELSIUS


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * kelvin(celsius)


def reference_thermal_voltage():
    return BOLTZMANN_OVER_CHARGE * REFERENCE_KELVIN


class Term:
    """One leakage mechanism, ln I = offset(V, T) + design(V, T) . coefficients.

    The first coefficient is ln I_ref, the current at the reference supply and
    27 C. Every term is fitted by linear least squares on the log of its own
    current, so each parameter is one column of the design matrix.
    """

    name = ""
    equation = ""
    parameters = ()

    def __init__(self, coefficients, residual):
        self.coefficients = np.asarray(coefficients, dtype=float)
        self.residual = residual

    @staticmethod
    def design(supply, celsius):
        raise NotImplementedError

    @staticmethod
    def offset(supply, celsius):
        return np.zeros(np.broadcast(supply, celsius).shape)

    @classmethod
    def fit(cls, supply, celsius, current):
        supply, celsius, current = (np.atleast_1d(np.asarray(value, dtype=float))
                                    for value in (supply, celsius, current))
        if not supply.shape == celsius.shape == current.shape:
            raise ModelError(f"{cls.name}: supply, temperature and current differ in length")
        if not np.all(np.isfinite(current)) or np.any(current <= 0):
            raise ModelError(f"{cls.name}: every current must be positive and finite")
        if np.any(supply <= 0) or not np.all(np.isfinite(supply)) or not np.all(np.isfinite(celsius)):
            raise ModelError(f"{cls.name}: supplies must be positive and temperatures finite")

        # solve on log current
        matrix = cls.design(supply, celsius)
        if len(current) < matrix.shape[1] + 1:
            raise ModelError(f"{cls.name}: {len(current)} points for {matrix.shape[1]} parameters")
        if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise ModelError(f"{cls.name}: the points do not separate the parameters")
        target = np.log(current) - cls.offset(supply, celsius)
        coefficients = np.linalg.lstsq(matrix, target, rcond=None)[0]

        # relative rms error of the fitted current
        error = np.exp(matrix @ coefficients - target) - 1
        return cls(coefficients, float(np.sqrt(np.mean(error ** 2))))

    def current(self, supply, celsius):
        supply, celsius = np.broadcast_arrays(np.asarray(supply, dtype=float),
                                              np.asarray(celsius, dtype=float))
        flat_supply, flat_celsius = supply.ravel(), celsius.ravel()
        log_current = (self.offset(flat_supply, flat_celsius)
                       + self.design(flat_supply, flat_celsius) @ self.coefficients)
        result = np.exp(log_current).reshape(supply.shape)
        return result if result.shape else float(result)

    def values(self):
        values = dict(zip(self.parameters, self.coefficients))
        values[self.parameters[0]] = math.exp(self.coefficients[0])
        return values


class Subthreshold(Term):
    name = "subthreshold"
    equation = "I = I_ref (T/T_ref)^2 exp(lambda (V/v_T - V_ref/v_Tref)) exp(-V_a (1/v_T - 1/v_Tref))"
    parameters = ("i_ref_A", "dibl", "activation_V")

    @staticmethod
    def design(supply, celsius):
        thermal = thermal_voltage(celsius)
        reference = reference_thermal_voltage()
        return np.column_stack([np.ones_like(thermal),
                                supply / thermal - REFERENCE_SUPPLY / reference,
                                -(1 / thermal - 1 / reference)])

    @staticmethod
    def offset(supply, celsius):
        return 2 * np.log(kelvin(celsius) / REFERENCE_KELVIN)


class GateTunnelling(Term):
    name = "gate"
    equation = "I = I_ref (V/V_ref)^p exp(beta (V - V_ref)) exp(gamma (T - T_ref))"
    parameters = ("i_ref_A", "power", "slope_per_V", "temperature_per_K")

    @staticmethod
    def design(supply, celsius):
        supply = np.asarray(supply, dtype=float)
        return np.column_stack([np.ones_like(supply),
                                np.log(supply / REFERENCE_SUPPLY),
                                supply - REFERENCE_SUPPLY,
                                kelvin(celsius) - REFERENCE_KELVIN])


class Junction(Term):
    """Reverse-biased junctions and gate-induced drain leakage.

    Band-to-band tunnelling carries the cold current and generation and
    diffusion the hot one, so the activation rises with temperature and ln I
    is taken as quadratic in 1/v_T.
    """

    name = "junction"
    equation = "I = I_ref (V/V_ref)^m exp(-E_j x + c x^2), x = 1/v_T - 1/v_Tref"
    parameters = ("i_ref_A", "activation_V", "curvature_V2", "exponent")

    @staticmethod
    def design(supply, celsius):
        inverse = 1 / thermal_voltage(celsius) - 1 / reference_thermal_voltage()
        return np.column_stack([np.ones_like(inverse), -inverse, inverse ** 2,
                                np.log(np.asarray(supply, dtype=float) / REFERENCE_SUPPLY)])


class Conductance(Term):
    name = "conductance"
    equation = "G = G_ref (T/T_ref)^2 exp(-V_a (1/v_T - 1/v_Tref))"
    parameters = ("g_ref_S", "activation_V")

    @staticmethod
    def design(supply, celsius):
        thermal = thermal_voltage(celsius)
        return np.column_stack([np.ones_like(thermal),
                                -(1 / thermal - 1 / reference_thermal_voltage())])

    @staticmethod
    def offset(supply, celsius):
        return 2 * np.log(kelvin(celsius) / REFERENCE_KELVIN)


class Block:
    """A block's leakage as the sum of its fitted terms."""

    def __init__(self, name, terms):
        self.name = name
        self.terms = dict(terms)

    def current(self, supply, celsius):
        return sum(term.current(supply, celsius) for term in self.terms.values())

    def parts(self, supply, celsius):
        return {name: term.current(supply, celsius) for name, term in self.terms.items()}


class Macro:
    """Standby of the whole macro in power-down from its fitted blocks.

    VDD feeds the 256 cells and the off header. The column peripheries, the
    decoder and the timing sit behind the header on VDDP, so their leakage is
    the header's own current and adds nothing to VDD. Their conductance only
    sets the level where VDDP settles. PD carries the gate current of the
    thin-oxide word-line clamps.
    """

    def __init__(self, cell_one, cell_zero, header, slice_conductance, control_conductance, pd_gate):
        self.cell_one = cell_one
        self.cell_zero = cell_zero
        self.header = header
        self.slice_conductance = slice_conductance
        self.control_conductance = control_conductance
        self.pd_gate = pd_gate

    def standby(self, supply, celsius):
        cells = (STORED_ONES * self.cell_one.current(supply, celsius)
                 + (CELLS - STORED_ONES) * self.cell_zero.current(supply, celsius))
        header = self.header.current(supply, celsius)
        pins = self.pd_gate.current(supply, celsius)
        conductance = (COLUMNS * self.slice_conductance.current(supply, celsius)
                       + self.control_conductance.current(supply, celsius))
        return {
            "cells_A": cells,
            "header_A": header,
            "vdd_A": cells + header,
            "pins_A": pins,
            "total_A": cells + header + pins,
            "vddp_V": header / conductance,
        }


def error_percent(modelled, transistors):
    """Distance of the model from the transistors, in percent of the transistors."""
    if not math.isfinite(modelled) or not math.isfinite(transistors) or transistors <= 0:
        raise ModelError(f"cannot compare a model of {modelled} with transistors at {transistors}")
    return 100 * abs(modelled - transistors) / transistors


# bit failure

def normal_tail(z):
    """Probability that a standard normal variable exceeds z."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def log10_normal_tail(z):
    """log10 of normal_tail(z), still finite where the tail underflows."""
    if z < 30:
        return math.log10(normal_tail(z))
    # asymptotic series of the Mills ratio
    series = 1 - 1 / z ** 2 + 3 / z ** 4 - 15 / z ** 6
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def log10_sum(log_values):
    """log10 of a sum of positive numbers given as their log10."""
    top = max(log_values)
    return top + math.log10(sum(10 ** (value - top) for value in log_values))


def any_of(log10_parts):
    """log10 probability that any of several independent parts fails, from (log10 p, count) pairs."""
    survive = sum(count * math.log1p(-10 ** part) for part, count in log10_parts)
    failure = -math.expm1(survive)
    if failure > 0:
        return math.log10(failure)
    # tails below the floating-point range: the first-order sum
    return log10_sum([part + math.log10(count) for part, count in log10_parts])


def read_margin_failure(snm_mean, snm_sigma):
    """log10 probabilities that one cell, and any of the 256, is flipped by a read."""
    if not snm_sigma > 0:
        raise ModelError(f"read-margin sigma of {snm_sigma} is not positive")
    cell = log10_normal_tail(snm_mean / snm_sigma)
    return {"cell": cell, "array": any_of([(cell, CELLS)])}


def bit_failure(snm_mean, snm_sigma, split, offset_sigma):
    """log10 probabilities that a read returns a wrong bit.

    A cell fails when its read margin drops to zero (the read flips it), and a
    column fails when its amplifier's offset exceeds the bit-line split in the
    sense that the data opposes. Each of the 256 cells and 16 amplifiers is
    drawn independently from a Gaussian, and the macro fails if any one fails.
    """
    if not offset_sigma > 0:
        raise ModelError(f"offset sigma of {offset_sigma} is not positive")
    cell = read_margin_failure(snm_mean, snm_sigma)["cell"]
    column = min(0.0, math.log10(2) + log10_normal_tail(split / offset_sigma))
    return {"cell": cell, "column": column, "macro": any_of([(cell, CELLS), (column, COLUMNS)])}


# retention

def worst_margin(mean, sigma):
    """Mean minus three sigma, the margin of the worst cell in the specification's sense."""
    return np.asarray(mean, dtype=float) - WORST_CELL_SIGMAS * np.asarray(sigma, dtype=float)


def retention_voltage(supply, mean, sigma):
    """Lowest supply at which mean minus three sigma of the hold margin stays above zero.

    The margin is interpolated linearly between the two supplies around its
    highest zero crossing. Returns (voltage, bound), where bound is "" for a
    crossing found, "below" when every supply keeps data (voltage is then the
    lowest supply run) and "above" when none does (the highest supply run).
    """
    supply = np.asarray(supply, dtype=float)
    margin = worst_margin(mean, sigma)
    if supply.ndim != 1 or supply.shape != margin.shape or len(supply) < 2:
        raise ModelError("retention needs a margin at two or more supplies")
    if not np.all(np.isfinite(margin)) or not np.all(np.isfinite(supply)):
        raise ModelError("retention margin or supply is not finite")
    order = np.argsort(supply)
    supply, margin = supply[order], margin[order]
    if np.any(np.diff(supply) <= 0):
        raise ModelError("retention supplies repeat")

    if np.all(margin > 0):
        return float(supply[0]), "below"
    if margin[-1] <= 0:
        return float(supply[-1]), "above"
    low = int(np.nonzero(margin <= 0)[0][-1])
    fraction = -margin[low] / (margin[low + 1] - margin[low])
    return float(supply[low] + fraction * (supply[low + 1] - supply[low])), ""


def worst_of(values, highest):
    """The worst entry of {name: value}, the highest or the lowest; returns (name, value)."""
    if not values:
        raise ModelError("nothing to pick a worst from")
    pick = max if highest else min
    name = pick(values, key=lambda key: values[key])
    return name, values[name]
