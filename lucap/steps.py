# ----------------------------------------------------------------------------
# steps.py : step cap of a table bench, by corner
# ----------------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from lucap import files
from lucap.errors import InputError

FOLDER = Path(__file__).resolve().parent / "step_caps"

# The rule never goes below 5 ps, which runs a table point about three times faster than the pin-charge
# benches' 2 ps. At tt the step study finds that 5 ps moves the delay or slew past the limits below at 99
# of its 464 points, each at the least load of its table, by at most 0.29 ps (1.24%) of a slew.
FLOOR       = 5e-12
SHARE_LIMIT = 0.002       # a figure may move this share of its value at the halved cap
TIME_LIMIT  = 0.1e-12     # or this many seconds, whichever is larger
PICO, FEMTO = 1e-12, 1e-15

# The choice compares products such as 1.5 ns / 10 with a cap of 150 ps, which floating point can put a
# last bit either side of the cap, so a bound is taken as met within this share of it.
SLACK = 1e-9


# ---- pass rule -------------------------------------------------------------
def within(value, halved):
    """A figure passes when it moved from its value at the halved cap by no more than SHARE_LIMIT of that
    value or TIME_LIMIT, whichever is larger. A failed bench (None, NaN or infinite) never passes."""
    if not (files.finite(value) and files.finite(halved)):
        return False
    return abs(value - halved) <= max(SHARE_LIMIT * abs(halved), TIME_LIMIT)


def largest_passing(caps, figures):
    """The largest cap that passed, and every smaller one with it, or 0.0 where the first judged cap fails.

    caps rise by doubling, the first being the reference that only the next is judged against.
    figures[k] holds the figures (delay, and slew where there is one) at caps[k], or None where the
    bench failed.
    """
    if len(caps) < 2 or len(figures) != len(caps):
        raise ValueError(f"{len(caps)} caps and {len(figures)} runs do not make a halving ladder")
    for smaller, larger in zip(caps, caps[1:]):
        if not math.isclose(larger, 2 * smaller, rel_tol=SLACK):
            raise ValueError(f"the caps {smaller:g} and {larger:g} are not a halving apart")
    largest = 0.0
    for k in range(1, len(caps)):
        halved, run = figures[k - 1], figures[k]
        if run is None or halved is None or len(run) != len(halved) or not run:
            break
        if not all(within(value, before) for value, before in zip(run, halved)):
            break
        largest = caps[k]
    return largest


# ---- rule ------------------------------------------------------------------
@dataclass(frozen=True)
class Rule:
    corner: str
    floor: float           # seconds
    steps: float           # steps per input transition, inf where that branch is off
    rho: float             # seconds of cap per farad of load, 0 where that branch is off
    run: str = ""

    def cap(self, transition, load):
        return max(self.floor, transition / self.steps, load * self.rho)


def choose(points, floor, steps_ladder, rho_ladder):
    """(steps, rho) of the most generous rule max(floor, t / steps, C rho) that stays within the largest
    passing cap at every studied point (t, C, largest). A point where no cap passed keeps the floor, so a
    branch may not lift the cap above it there. The bounds of the two branches are separate, so the least
    passing steps and the greatest passing rho make the most generous pair. A branch with no passing value
    is off."""
    if not points:
        raise ValueError("no studied point to choose a step rule from")
    allowed = [(transition, load, max(largest, floor) * (1 + SLACK)) for transition, load, largest in points]
    steps = min((count for count in steps_ladder
                 if all(transition / count <= bound for transition, _, bound in allowed)), default=math.inf)
    rho = max((value for value in rho_ladder if all(load * value <= bound for _, load, bound in allowed)),
              default=0.0)
    return steps, rho


# ---- table -----------------------------------------------------------------
def table_path(corner, folder=FOLDER):
    return Path(folder) / f"{corner}.toml"


def point_figures(point, count):
    """[figures per cap] of a table point in seconds, None where the bench failed (NaN in the table)."""
    columns = [point.get("delay_ps")] + ([point["slew_ps"]] if point.get("slew_ps") else [])
    for column in columns:
        if not isinstance(column, list) or len(column) != count:
            raise ValueError(f"a figure list holds {len(column) if isinstance(column, list) else column!r} "
                             f"values, not one per cap ({count})")
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and not math.isinf(value)
                   for value in column):
            raise ValueError("a figure is not a finite number or nan")
    runs = []
    for k in range(count):
        values = tuple(column[k] * PICO for column in columns)
        runs.append(None if any(math.isnan(value) for value in values) else values)
    return runs


def point_largest(point, caps):
    """The largest passing cap of a table point, in seconds."""
    return largest_passing(caps, point_figures(point, len(caps)))


def checked(value, name, zero=False, infinite=False):
    """A number of the table, refused where it is not one, negative, zero or infinite unless allowed."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise ValueError(f"{name} is {value!r}, not a number")
    if value < 0 or (value == 0 and not zero) or (math.isinf(value) and not infinite):
        raise ValueError(f"{name} is {value!r}, out of range")
    return float(value)


def ladder(data, name):
    values = data.get(name)
    if not isinstance(values, list) or not values:
        raise ValueError(f"{name} is {values!r}, not a list of numbers")
    return [checked(value, name) for value in values]


def read(path, corner):
    """The Rule of a corner from its study table. The table's points are judged again and the rule chosen
    again from them, and a table whose written rule or largest caps differ from those is refused."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no step table for corner {corner}; run 'python -m lucap study steps' "
                         f"at that corner first")
    try:
        data = tomllib.loads(files.read_text(path, "step table"))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: the step table does not parse: {error}") from None
    try:
        if data.get("corner") != corner:
            raise ValueError(f"it is the table of corner {data.get('corner')!r}, not {corner}")
        floor = checked(data.get("floor_ps"), "floor_ps") * PICO
        steps = checked(data.get("steps_per_transition"), "steps_per_transition", infinite=True)
        rho = checked(data.get("seconds_per_farad"), "seconds_per_farad", zero=True)
        caps = [value * PICO for value in ladder(data, "caps_ps")]
        steps_ladder, rho_ladder = ladder(data, "steps_ladder"), ladder(data, "rho_ladder")
        points = data.get("points")
        if not isinstance(points, list) or not points:
            raise ValueError("it holds no points")
        found = []
        for point in points:
            if not isinstance(point, dict):
                raise ValueError(f"a point is {point!r}, not a table")
            largest = point_largest(point, caps)
            written = checked(point.get("largest_ps"), "largest_ps", zero=True) * PICO
            if not math.isclose(largest, written, rel_tol=SLACK):
                raise ValueError(f"the point {point.get('cell')} {point.get('pin')} {point.get('edge')} "
                                 f"{point.get('state')} at {point.get('transition_ps')} ps, "
                                 f"{point.get('load_fF')} fF gives a largest passing cap of {largest / PICO:g} "
                                 f"ps, not the {point.get('largest_ps')} ps written")
            found.append((checked(point.get("transition_ps"), "transition_ps") * PICO,
                          checked(point.get("load_fF"), "load_fF") * FEMTO, largest))
        chosen = choose(found, floor, steps_ladder, rho_ladder)
        if not (math.isclose(chosen[0], steps, rel_tol=SLACK) and math.isclose(chosen[1], rho, rel_tol=SLACK)):
            raise ValueError(f"its points give steps_per_transition {chosen[0]:g} and seconds_per_farad "
                             f"{chosen[1]:g}, not the {steps:g} and {rho:g} written")
    except ValueError as error:
        raise InputError(f"{path}: the step table is not usable: {error}") from None
    return Rule(corner, floor, steps, rho, str(data.get("run", "")))


@lru_cache(maxsize=None)
def rule(corner, folder=FOLDER):
    """The Rule of a corner, read once per process."""
    return read(table_path(corner, folder), corner)


def cap(corner, transition, load):
    """The step cap of a table point at a corner, from that corner's study table."""
    return rule(corner).cap(transition, load)
