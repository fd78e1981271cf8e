import math

from sizing import kit
from sizing.ota import SizingError

# figures of the sizing for the specification's rows, whose bounds come from the locked limits
ROW_FIGURES = {
    "gain": "gain_db",
    "ugf": "ugf_mhz",
    "phase_margin": "pm_deg",
    "settling": "settle_ns",
    "noise": "noise_nv",
    "supply_current": "idd_ma",
    "swing": "vpp_diff_v",
    "offset_sigma": "offset_mv",
}
SPECIFICATION = kit.limits()
LIMITS = {figure: (SPECIFICATION[row].sense, SPECIFICATION[row].bound) for row, figure in ROW_FIGURES.items()}
BINDING = tuple(figure for row, figure in ROW_FIGURES.items() if not SPECIFICATION[row].stretch)
STRETCH_GAIN = (SPECIFICATION["gain_stretch"].sense, SPECIFICATION["gain_stretch"].bound)

# limits of the design review
M3_TO_TAIL = 1.3
COMPENSATION_SHARE = 2 / 3
SHARE_TARGET = 0.72
NOISE_SLOW_HOT = 13.0

# the project's saturation goal: vds over vdsat of every device at every corner and crossing
SATURATION_MV = 50.0


# picking the worst

def margin(value, limit):
    sense, bound = limit
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise SizingError(f"figure {value!r} is not a number")
    if sense == ">=":
        return value - bound
    if sense == "<=":
        return bound - value
    raise SizingError(f"unknown sense {sense}")


def worst(predictions, name, limit=None):
    """The corner with the least margin of one figure, and that margin."""
    if not predictions:
        raise SizingError("no predictions")
    limit = limit or LIMITS[name]
    least = None
    for prediction in predictions:
        if name not in prediction.figures:
            raise SizingError(f"{prediction.corner} has no figure {name}")
        value = margin(prediction.figures[name], limit)
        if least is None or value < least[1]:
            least = (prediction.corner, value)
    return least


def fails(prediction, name, limit=None):
    return margin(prediction.figures[name], limit or LIMITS[name]) < 0
