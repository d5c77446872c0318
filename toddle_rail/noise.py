import numpy as np

from toddle_rail.checks import MeasurementError
from toddle_rail.chop import folded_floor

SPECTRUM = "onoise_spectrum"

# chopping at 20 kHz (clk at 40 kHz); harmonics above 200 kHz are taken at the ninth's density
CHOP_HZ = 20e3
HIGHEST_HZ = 200e3

# inside the choppers: the input chopper, the whole input stage, and the folding sources, mirror
# devices and choppers of the summing stage
INSIDE_BLOCKS = {"xchop_in", "xinput"}
INSIDE_SUMMING = {"xsource_p", "xsource_n", "xmirror_in", "xmirror_out", "xchop_out", "xchop_mirror"}


def device_totals(names):
    """The per-device noise vectors of an ngspice .noise plot, without their parts.

    ngspice names a device's part (flicker, thermal of one resistance) by extending its total's name.
    """
    names = [name for name in names if name.startswith("onoise_") and name != SPECTRUM]
    totals = [name for name in names if any(other.startswith(name + "_") for other in names)]
    totals += [name for name in names if name not in totals and not any(name.startswith(total + "_") for total in totals)]
    return totals


def instance_path(name):
    """The instance path of a noise vector, onoise_<kind>.<path>.<element>, without the element."""
    return tuple(name[len("onoise_"):].split(".")[1:-1])


def summing_device(name):
    """The summing stage's own device that an instance name stands for, or None.

    An extracted leaf names a device inside a subcircuit by its joined path (xchop_out_xstraight_an).
    """
    return next((device for device in INSIDE_SUMMING if name == device or name.startswith(device + "_")), None)


def inside(path):
    """Whether a device of the follower bench's instance xdut sits inside the choppers."""
    if len(path) < 2 or path[0] != "xdut":
        return False
    return path[1] in INSIDE_BLOCKS or (path[1] == "xsumming" and len(path) > 2 and summing_device(path[2]) is not None)


def input_powers(plot, inside):
    """Input-referred noise power over frequency of the devices for which inside(path) holds, and of the rest."""
    gain = np.abs(plot.vector(SPECTRUM)) / np.abs(plot.vector("inoise_spectrum"))
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise MeasurementError(f"{plot.path}: the noise gain is not finite and positive at every frequency")
    powers = {True: np.zeros(plot.points), False: np.zeros(plot.points)}
    for name in device_totals(plot.names):
        powers[bool(inside(instance_path(name)))] += (np.abs(plot.vector(name)) / gain) ** 2
    total = np.abs(plot.vector("inoise_spectrum")) ** 2
    if np.any(np.abs((powers[True] + powers[False]) / total - 1) > 0.02):
        raise MeasurementError(f"{plot.path}: the devices' noise does not add to the total")
    return powers[True], powers[False]


def spot_index(plot, frequency):
    index = int(np.argmin(np.abs(plot.scale - frequency)))
    if abs(plot.scale[index] / frequency - 1) > 1e-3:
        raise MeasurementError(f"{plot.path}: no point at {frequency:g} Hz")
    return index


def chopped_density(plot, inside, chop_hz, highest_hz, frequency):
    """Estimated input noise density at frequency with chopping at chop_hz, and its two parts.

    The devices inside the choppers are moved to the odd harmonics of chop_hz and fold back as a
    floor; every other device keeps its own density at frequency.
    """
    index = spot_index(plot, frequency)
    inner, outer = input_powers(plot, inside)
    floor = folded_floor(plot.scale, np.sqrt(inner), chop_hz, highest_hz)
    return float(np.hypot(floor, np.sqrt(outer[index]))), floor, float(np.sqrt(outer[index]))


def outside_contributors(plot, inside, frequency, count):
    """The count largest input-referred densities at frequency of the devices outside the choppers.

    Each comes as its instance path joined by dots and its density, largest first.
    """
    index = spot_index(plot, frequency)
    gain = abs(plot.vector(SPECTRUM)[index]) / abs(plot.vector("inoise_spectrum")[index])
    if not np.isfinite(gain) or gain <= 0:
        raise MeasurementError(f"{plot.path}: the noise gain at {frequency:g} Hz is not finite and positive")
    densities = [(".".join(instance_path(name)), float(abs(plot.vector(name)[index]) / gain))
                 for name in device_totals(plot.names) if not inside(instance_path(name))]
    return sorted(densities, key=lambda pair: pair[1], reverse=True)[:count]
