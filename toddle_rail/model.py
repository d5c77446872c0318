import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from toddle_rail.checks import MeasurementError
from toddle_rail.offset import Trim, trim_code

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# share below which a pair counts as off when the fits pick their ranges
SHARE_FLOOR = 0.01


class ModelError(MeasurementError):
    """Block data that the model cannot be fitted to or evaluated on."""


def thermal_voltage(temp):
    """UT = k·T/q at temp in degrees Celsius."""
    return BOLTZMANN * (temp + 273.15) / CHARGE


@dataclass(frozen=True)
class Pair:
    """gm/I of one pair's device, from the EKV interpolation in weak to moderate inversion.

    gm/I = 2 / (n·UT·(1 + sqrt(1 + 4·I/I_spec))) · (1 + body·Vcm)

    body is the relative change of gm/I per volt that the pair's source moves with the
    common mode. With the body tied to the source it reads near zero.
    """

    n: float
    i_spec: float
    body: float
    ut: float

    def gm_over_i(self, current, vcm=0.0):
        inversion = np.asarray(current, dtype=float) / self.i_spec
        return 2 / (self.n * self.ut * (1 + np.sqrt(1 + 4 * inversion))) * (1 + self.body * np.asarray(vcm))

    def transconductance(self, pair_current, vcm=0.0):
        """Differential Gm = (i_p - i_n)/(v_p - v_n) of the pair, each device carrying half its current."""
        half = np.asarray(pair_current, dtype=float) / 2
        return self.gm_over_i(half, vcm) * half


@dataclass(frozen=True)
class Steer:
    """The tail share of the shifted pair and the tail sum against common mode.

    s(Vcm) = 1 / (1 + exp((Vcm - V_h) / V_w))
    I_T(Vcm) = I_T0 · (1 + k_T · (Vcm - V_h))
    I_S = s·I_T + I_K and I_D = (1 - s)·I_T + I_K

    I_K is the keeper on each common source, which flows through its pair whatever the steer does.
    """

    middle: float
    width: float
    tail: float
    tail_slope: float
    keeper: float

    def share(self, vcm):
        return 1 / (1 + np.exp((np.asarray(vcm, dtype=float) - self.middle) / self.width))

    def tail_sum(self, vcm):
        return self.tail * (1 + self.tail_slope * (np.asarray(vcm, dtype=float) - self.middle))

    def currents(self, vcm):
        """Pair currents (I_S, I_D) at each common mode."""
        share, tail = self.share(vcm), self.tail_sum(vcm)
        return share * tail + self.keeper, (1 - share) * tail + self.keeper


@dataclass(frozen=True)
class Follower:
    """Small-signal gain of the level shifters, A_F(Vcm) = A_0 + A_1·Vcm, over the range where the shifted pair conducts."""

    gain: float
    slope: float

    def at(self, vcm):
        return self.gain + self.slope * np.asarray(vcm, dtype=float)


@dataclass(frozen=True)
class Model:
    """Transconductance, offset and trim of the input stage.

    Gm(Vcm) = A_F(Vcm)·gm_S(I_S) + gm_D(I_D)

    Each side's offset moves with common mode by its slope c, which the input stage's own offset
    gives in each mismatch sample. Each DAC adds u·k·I_X to the folding
    nodes' difference current (k signed steps, I_X the tail of its own pair), so one step moves
    the input offset by u·I_X/Gm. Offsets and the signs of u are taken as v(inn) - v(inp).
    """

    shifted: Pair
    direct: Pair
    steer: Steer
    follower: Follower
    unit_shifted: float
    unit_direct: float
    slope_shifted: float = 0.0
    slope_direct: float = 0.0

    def transconductance(self, vcm):
        shifted, direct = self.steer.currents(vcm)
        return (self.follower.at(vcm) * self.shifted.transconductance(shifted, vcm)
                + self.direct.transconductance(direct, vcm))

    def weights(self, vcm):
        """Each side's part of Gm, (w_S, w_D), which adds to one."""
        shifted, direct = self.steer.currents(vcm)
        part_shifted = self.follower.at(vcm) * self.shifted.transconductance(shifted, vcm)
        part_direct = self.direct.transconductance(direct, vcm)
        total = part_shifted + part_direct
        return part_shifted / total, part_direct / total

    def steps(self, vcm):
        """Input offset in volts for one step of each DAC, (shifted, direct)."""
        shifted, direct = self.steer.currents(vcm)
        gm = self.transconductance(vcm)
        return self.unit_shifted * (shifted - self.steer.keeper) / gm, self.unit_direct * (direct - self.steer.keeper) / gm

    def offset(self, vcm, offset_shifted, offset_direct, steps_shifted=0, steps_direct=0):
        """Input offset v(inn) - v(inp) from each side's own offset, weighted by its part of Gm, and the DAC steps.

        Vos = w_S·(V_S + c_S·Vcm) + w_D·(V_D + c_D·Vcm) + k_S·u_S·I_S/Gm + k_D·u_D·I_D/Gm
        """
        weight_shifted, weight_direct = self.weights(vcm)
        step_shifted, step_direct = self.steps(vcm)
        vcm = np.asarray(vcm, dtype=float)
        return (weight_shifted * (offset_shifted + self.slope_shifted * vcm)
                + weight_direct * (offset_direct + self.slope_direct * vcm)
                + steps_shifted * step_shifted + steps_direct * step_direct)

    def side_offsets(self, vos_low, vos_high, low, high):
        """(V_S, V_D) from untrimmed offsets measured at common modes low and high."""
        weights = np.array([self.weights(low), self.weights(high)], dtype=float)
        sloped = self.offset(np.array([low, high]), 0.0, 0.0)
        return tuple(_solve(weights, np.array([vos_low, vos_high]) - sloped, "the pairs' offsets"))

    def trim(self, vos_low, vos_high, low, high, levels=None, reach=3, bits=4):
        """The two-point production trim, both codes solved together on the model.

        Without levels the codes null the offset at low and high. With levels, every pair of codes
        within reach steps of those is tried, and the pair with the smallest predicted worst offset
        over the levels wins, so an offset that moves with common mode is centred on zero.
        """
        steps = np.array([self.steps(low), self.steps(high)], dtype=float)
        exact = _solve(steps, [-vos_low, -vos_high], "the trim codes")
        nulling = Trim(trim_code(exact[0], bits), trim_code(exact[1], bits))
        if levels is None:
            return nulling

        # nearest codes first, so that a tie keeps the codes closest to nulling
        full_scale = 2**bits - 1
        offset_shifted, offset_direct = self.side_offsets(vos_low, vos_high, low, high)
        moves = sorted(((shifted, direct) for shifted in range(-reach, reach + 1) for direct in range(-reach, reach + 1)),
                       key=lambda move: (abs(move[0]) + abs(move[1]), move))
        best, best_worst = nulling, None
        for move_shifted, move_direct in moves:
            shifted, direct = nulling.shifted.steps + move_shifted, nulling.direct.steps + move_direct
            if abs(shifted) > full_scale or abs(direct) > full_scale:
                continue
            candidate = Trim(trim_code(shifted, bits), trim_code(direct, bits))
            worst = np.abs(self.offset(levels, offset_shifted, offset_direct, shifted, direct)).max()
            if best_worst is None or worst < best_worst - 1e-12:
                best, best_worst = candidate, worst
        clamped = nulling.shifted.clamped or nulling.direct.clamped
        if clamped:
            best = Trim(best.shifted._replace(clamped=nulling.shifted.clamped),
                        best.direct._replace(clamped=nulling.direct.clamped))
        return best

    def trimmed(self, vcm, vos_low, vos_high, low, high, trim):
        """Predicted offset over common mode after the trim, from the two untrimmed measurements."""
        offset_shifted, offset_direct = self.side_offsets(vos_low, vos_high, low, high)
        return self.offset(vcm, offset_shifted, offset_direct, trim.shifted.steps, trim.direct.steps)


def _solve(matrix, values, what):
    if not np.all(np.isfinite(matrix)) or abs(np.linalg.det(matrix)) < 1e-12 * np.abs(matrix).max() ** 2:
        raise ModelError(f"cannot solve for {what}: the model's matrix {matrix.tolist()} is singular")
    return np.linalg.solve(matrix, np.asarray(values, dtype=float))


# fits from block data

def fit_pair(currents, gm_over_i, ut, body=0.0):
    """n and I_spec of a pair device from gm/I measured at several drain currents."""
    currents, gm_over_i = _finite("pair device", currents=currents, gm_over_i=gm_over_i)
    if currents.size < 2 or np.any(currents <= 0) or np.any(gm_over_i <= 0):
        raise ModelError(f"pair device: need two or more positive currents and gm/I values, got {currents} and {gm_over_i}")
    weak = 1 / (gm_over_i.max() * ut)

    def residual(parameters):
        n, log_spec = parameters
        trial = Pair(n, math.exp(log_spec), 0.0, ut)
        return np.log(trial.gm_over_i(currents) / gm_over_i)

    # I_spec is held below a million times the largest current, where gm/I no longer falls with current
    found = least_squares(residual, [weak, math.log(currents.max() * 30)], bounds=([0.5, math.log(currents.max() * 1e-2)],
                                                                                  [4.0, math.log(currents.max() * 1e6)]))
    if not found.success:
        raise ModelError(f"pair device: the fit did not converge ({found.message})")
    return Pair(float(found.x[0]), float(math.exp(found.x[1])), float(body), ut)


def body_term(gm_over_i_low, gm_over_i_high, source_low, source_high):
    """Relative change of gm/I per volt of source level, from two source levels at one current."""
    if source_high == source_low or gm_over_i_low <= 0:
        raise ModelError("body term: need two source levels and a positive gm/I")
    return (gm_over_i_high / gm_over_i_low - 1) / (source_high - source_low)


def fit_steer(vcm, shifted_tail, direct_tail, keeper):
    """The share's middle and width and the tail sum's level and slope, from a dc sweep of the two tails."""
    vcm, shifted_tail, direct_tail = _finite("steer", vcm=vcm, shifted_tail=shifted_tail, direct_tail=direct_tail)
    total = shifted_tail + direct_tail
    if np.any(total <= 0):
        raise ModelError("steer: the tail sum is not positive at every common mode")
    share = shifted_tail / total
    inside = (share > SHARE_FLOOR) & (share < 1 - SHARE_FLOOR)
    if np.count_nonzero(inside) < 3 or share[0] < 0.5 or share[-1] > 0.5:
        raise ModelError("steer: the sweep does not hand the tail from the shifted pair to the direct pair")

    logit = np.log(share[inside] / (1 - share[inside]))
    slope, intercept = np.polyfit(vcm[inside], logit, 1)
    if slope >= 0:
        raise ModelError("steer: the shifted share rises with common mode")
    start = [-intercept / slope, -1 / slope]

    def residual(parameters):
        return 1 / (1 + np.exp((vcm - parameters[0]) / parameters[1])) - share

    found = least_squares(residual, start, bounds=([vcm[0], 1e-4], [vcm[-1], 1.0]))
    if not found.success:
        raise ModelError(f"steer: the share fit did not converge ({found.message})")
    middle, width = (float(value) for value in found.x)

    tail_slope, tail_at_middle = np.polyfit(vcm - middle, total, 1)
    return Steer(middle, width, float(tail_at_middle), float(tail_slope / tail_at_middle), float(keeper))


def fit_follower(vcm, follower, share):
    """A_0 and A_1 of the follower gain, from its dc output against common mode where the shifted share is above SHARE_FLOOR."""
    vcm, follower, share = _finite("follower", vcm=vcm, follower=follower, share=share)
    gain = np.gradient(follower, vcm)
    used = share > SHARE_FLOOR
    if np.count_nonzero(used) < 3:
        raise ModelError("follower: fewer than three points where the shifted pair conducts")
    slope, level = np.polyfit(vcm[used], gain[used], 1)
    return Follower(float(level), float(slope))


def fit_unit(vcm, added_current, pair_current, steps):
    """A DAC's signed unit u, as a fraction of its own pair's tail, where that pair carries more than half the largest tail."""
    vcm, added_current, pair_current = _finite("dac", vcm=vcm, added_current=added_current, pair_current=pair_current)
    used = pair_current > pair_current.max() / 2
    if not steps or np.count_nonzero(used) < 3:
        raise ModelError("dac: need a non-zero step count and three points where its pair conducts")
    return float(np.mean(added_current[used] / (steps * pair_current[used])))


def fit_slopes(vcm, offset, share):
    """Each side's offset slope c over common mode, from the input stage's own offset where that pair acts alone."""
    vcm, offset, share = _finite("offset slope", vcm=vcm, offset=offset, share=share)
    slopes = []
    for alone in (share > 1 - SHARE_FLOOR, share < SHARE_FLOOR):
        if np.count_nonzero(alone) < 3:
            raise ModelError("offset slope: fewer than three points where one pair acts alone")
        slopes.append(float(np.polyfit(vcm[alone], offset[alone], 1)[0]))
    return tuple(slopes)


def _finite(what, **arrays):
    converted = []
    size = None
    for name, values in arrays.items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0:
            raise ModelError(f"{what}: {name} is not a list of numbers")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{what}: {name} holds values that are not finite")
        if size is not None and values.size != size:
            raise ModelError(f"{what}: {name} has {values.size} points, not {size}")
        size = values.size
        converted.append(values)
    return converted


NOISE_GROUPS = ("followers", "shifted_pair", "direct_pair", "input_stage_rest", "summing_stage", "output_stage", "bias",
                "bench")


@dataclass(frozen=True)
class Noise:
    """Input noise density at one frequency, from each block's noise current at the folding nodes.

    i_n² = (A_F·gm_S)²·v_F² + T_S·(I_S/I_S0) + F_S·(I_S/I_S0)² + T_D·(I_D/I_D0) + F_D·(I_D/I_D0)² + i_R²
    v_n = i_n / Gm

    v_F² is the two followers' noise at the shifted pair's gates. T and F are each pair's thermal
    and flicker noise currents at its reference current I_0, where it acts alone: thermal noise
    follows the current in weak inversion and flicker noise its square. i_R², the rest of the
    circuit, is blended between its values at the two points by the tail share.
    """

    follower: float
    shifted_thermal: float
    shifted_flicker: float
    shifted_current: float
    direct_thermal: float
    direct_flicker: float
    direct_current: float
    rest_low: float
    rest_high: float

    def parts(self, model, vcm):
        """Each group's input-referred noise power (V²/Hz) at each common mode."""
        shifted, direct = model.steer.currents(vcm)
        gm_shifted = model.follower.at(vcm) * model.shifted.transconductance(shifted, vcm)
        gm = model.transconductance(vcm)
        share = model.steer.share(vcm)
        ratio_shifted, ratio_direct = shifted / self.shifted_current, direct / self.direct_current
        currents = {
            "followers": gm_shifted**2 * self.follower,
            "shifted_pair": self.shifted_thermal * ratio_shifted + self.shifted_flicker * ratio_shifted**2,
            "direct_pair": self.direct_thermal * ratio_direct + self.direct_flicker * ratio_direct**2,
            "rest": share * self.rest_low + (1 - share) * self.rest_high,
        }
        return {name: value / gm**2 for name, value in currents.items()}

    def density(self, model, vcm):
        return np.sqrt(sum(self.parts(model, vcm).values()))


def fit_noise(model, low, high, powers, frequencies):
    """The noise terms from input-referred group powers at common modes low and high.

    powers[point][group] holds a group's input-referred power (V²/Hz) at each of two frequencies,
    the first the one modelled and the second ten times higher, where flicker noise has fallen tenfold.
    """
    if len(frequencies) != 2 or abs(frequencies[1] / frequencies[0] - 10) > 1e-6:
        raise ModelError(f"noise: need two frequencies a decade apart, got {frequencies}")
    for point in (low, high):
        missing = [group for group in NOISE_GROUPS if group not in powers.get(point, {})]
        if missing:
            raise ModelError(f"noise: no power for {', '.join(missing)} at {point:g} V")

    def current(point, group):
        values = np.asarray(powers[point][group], dtype=float)
        if values.shape != (2,) or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ModelError(f"noise: {group} at {point:g} V is not two non-negative powers")
        return values * model.transconductance(point) ** 2

    def split(point, group):
        at_frequency, decade_up = current(point, group)
        flicker = (at_frequency - decade_up) * 10 / 9
        return at_frequency - flicker, flicker

    shifted_low, _ = model.steer.currents(low)
    _, direct_high = model.steer.currents(high)
    gm_shifted_low = model.follower.at(low) * model.shifted.transconductance(shifted_low, low)
    rest = [sum(current(point, group)[0] for group in NOISE_GROUPS[3:]) for point in (low, high)]
    return Noise(float(current(low, "followers")[0] / gm_shifted_low**2),
                 *split(low, "shifted_pair"), float(shifted_low),
                 *split(high, "direct_pair"), float(direct_high),
                 float(rest[0]), float(rest[1]))
