import concurrent.futures
import dataclasses
import functools
import math
from pathlib import Path

from . import design, large_signal, launch, ring
from .table import aligned
from .layout.devices import MimSize, NfetSize, ResSize
from .layout.rules import RES_XHIGH_PO_MIN_L_UM, um

# the specification's 99 points: the corners of signoff/ring.limits.toml at three temperatures and supplies
SPEC_CORNERS = ("tt", "ss_rlow_clow", "ss_rlow_chigh", "ss_rhigh_clow", "ss_rhigh_chigh",
                "ff_rlow_clow", "ff_rlow_chigh", "ff_rhigh_clow", "ff_rhigh_chigh", "sf", "fs")
TEMPS_C = (-40.0, 27.0, 125.0)
SUPPLIES_V = (1.62, 1.8, 1.98)
WINDOW_HZ = (10e6, 36e6)
TT_HZ = (16e6, 24e6)
IDD_MAX_A = 150e-6
AREA_MAX_UM2 = 10000.0

# the review's stand-in buffer drew 3.6 to 13.7 uA (design review U5) until the ring's own buffer is sized
BUFFER_ALLOWANCE_A = 15e-6
# least stage gain over the nodal model's critical gain at the least-gain point
START_MARGIN = 1.3
# the extracted stage's own wiring at OUT (doc/stage.md), and Magic's met4-over-met3 count over
# the MiM, which the MiM's model already holds: 10.74 fF at 11 x 11 um (doc/primitives.md)
WIRING_FF = 6.7
OVERLAP_FF_PER_UM2 = 10.74 / 121

NFETS = tuple(NfetSize(w, l, 1) for w, l in ((1, 0.5), (1, 1), (1, 2), (2, 3), (3, 4), (4, 5), (5, 6)))
RES_W_UM = 0.35
RES_LENGTHS_UM = (5.0, 7.0, 10.5, 15.0, 21.0, 30.0)
# tried with the fastest nfet only where every pair needs a MiM below capm.1, down to one square
SHORT_LENGTHS_UM = (3.5, 2.1, 1.05, RES_W_UM)
MIM_MIN_UM = um("capm.1")
SIDE_GRID_UM = 0.005
# each stage's load in two series segments and its MiM in two parallel units, the least that a
# common-centroid array can take
SEGMENTS = 2
UNITS = 2
SIDE_TOLERANCE = 1e-3
SIDE_STEPS = 12
TRANSIENTS = 3
TRANSIENT_TOLERANCE = 0.005

# The enable, start and buffer devices are fixed. A header of 4/0.15 um reads about 1.1 kOhm at
# ss, 1.62 V, -40 and 125 C, near 1.5 % of the load. The buffer's first inverter is long so that
# the slow RC edge draws little crowbar current, and its threshold sits high on the ring node's
# swing, because the node spends longer above mid-swing than below it.
PERIPHERY = {
    "enable": {"inverter": {"nfet": NfetSize(0.42, 0.15, 1), "pfet": NfetSize(0.84, 0.15, 1)}, "header": NfetSize(4, 0.15, 1)},
    "start": {"pull_down": NfetSize(0.42, 0.15, 1), "pull_up": NfetSize(0.42, 0.15, 1)},
    "buffer": {"first": {"nfet": NfetSize(0.42, 4, 1), "pfet": NfetSize(1.26, 1, 1)},
               "gate": {"nfet": NfetSize(0.84, 0.15, 1), "pfet": NfetSize(0.84, 0.15, 1)},
               "last": {"nfet": NfetSize(1, 0.15, 1), "pfet": NfetSize(2, 0.15, 1)}},
}

TT = ring.Point("tt", 27.0, 1.8)
SLOW_POINT = ring.Point("ss_rhigh_chigh", -40.0, 1.62)
FAST_POINT = ring.Point("ff_rlow_clow", 125.0, 1.98)
LEAST_GAIN_POINT = ring.Point("ss_rlow_clow", 125.0, 1.62)


class SizingError(ValueError):
    """A target or option the sizing can't take; one line."""


def spec_points():
    return [ring.Point(corner, temp, vdd) for corner in SPEC_CORNERS for temp in TEMPS_C for vdd in SUPPLIES_V]


def make_ring(n, nfet, res_l, side, vdd, wiring_ff, segments=1, units=1, couplings_ff=()):
    """n equal stages: a load of res_l in all, as segments equal segments, and units MiMs of side a
    stage, with the sizing's enable, start and buffer; wiring_ff is every stage's allowance, or a
    sequence of one a stage, and couplings_ff the couplings between ring nodes as design.Ring holds them."""
    wirings = tuple(wiring_ff) if isinstance(wiring_ff, (tuple, list)) else (wiring_ff,) * n
    if len(wirings) != n:
        raise SizingError(f"{len(wirings)} wiring figures for {n} stages")
    stage = design.StageSizes(nfet, ResSize(RES_W_UM, segment_length(res_l, segments), segments), MimSize(side, side, units), 0.0)
    return design.Ring(None, "bobtau_ring", vdd, tuple(dataclasses.replace(stage, wiring_ff=float(wiring)) for wiring in wirings),
                       periphery=PERIPHERY, couplings_ff=tuple(couplings_ff))


def segment_length(res_l, segments):
    """One segment's length of a load res_l long in all, on the 5 nm grid."""
    return round(round(res_l / segments / SIDE_GRID_UM) * SIDE_GRID_UM, 6)


def overlap_ff(mim):
    return OVERLAP_FF_PER_UM2 * mim.w_um * mim.l_um * mim.units


def variant(layout, name, wiring_ff=None):
    """The ring as the estimate sees it: schematic (no wiring and no couplings), as_built (the wiring
    allowance and the couplings) or extracted (those and Magic's MiM overlap). wiring_ff None takes
    each stage's own allowance."""
    def allowance(stage):
        return stage.wiring_ff if wiring_ff is None else wiring_ff

    extra = {"schematic": lambda stage: 0.0, "as_built": allowance,
             "extracted": lambda stage: allowance(stage) + overlap_ff(stage.mim)}[name]
    return dataclasses.replace(layout, stages=tuple(dataclasses.replace(stage, wiring_ff=extra(stage)) for stage in layout.stages),
                               couplings_ff=() if name == "schematic" else layout.couplings_ff)


def snap(side):
    return round(round(side / SIDE_GRID_UM) * SIDE_GRID_UM, 6)


# the search's arithmetic

def secant_step(x0, f0, x1, f1, target):
    """The next x on the line through (log x, log f) that reaches log target."""
    slope = (math.log(f1) - math.log(f0)) / (math.log(x1) - math.log(x0))
    if not math.isfinite(slope) or slope == 0:
        raise SizingError("the frequency does not move with the MiM, so the secant has no slope")
    return math.exp(math.log(x1) + (math.log(target) - math.log(f1)) / slope)


def side_search(target, low, high, start, grid=lambda side: side):
    """The MiM side whose frequency is target, by secant steps in log-log held inside [low, high]
    and put on grid; it stops where a step lands on the side it left. A generator: it yields each
    side to evaluate, takes the frequency there by send, and returns (side, frequency there, the
    evaluations); a side outside the range returns the bound it passes."""
    tried = []
    x0 = grid(min(max(start, low), high))
    f0 = yield x0
    tried.append((x0, f0))
    # about f ~ 1/C ~ 1/side^2 for the first step
    x1 = grid(min(max(x0 * math.sqrt(f0 / target), low), high))
    if x1 == x0:
        return x0, f0, tried
    f1 = yield x1
    tried.append((x1, f1))
    for _ in range(SIDE_STEPS):
        if abs(f1 / target - 1) < SIDE_TOLERANCE:
            break
        x2 = grid(min(max(secant_step(x0, f0, x1, f1, target), low), high))
        if x2 in (x0, x1):
            break
        x0, f0, x1 = x1, f1, x2
        f1 = yield x2
        tried.append((x2, f1))
    return x1, f1, tried


def solve_side(frequency, target, low, high, start, grid=lambda side: side):
    """side_search driven by frequency(side): (side, frequency there, the evaluations)."""
    search = side_search(target, low, high, start, grid)
    side = next(search)
    while True:
        try:
            side = search.send(frequency(side))
        except StopIteration as stop:
            return stop.value


def extremes(values):
    """(key of the least, key of the greatest) of {key: number}; ties go to the first key."""
    if not values:
        raise SizingError("no values to take the least and the greatest of")
    keys = list(values)
    least = min(keys, key=lambda key: (values[key], keys.index(key)))
    greatest = max(keys, key=lambda key: (values[key], -keys.index(key)))
    return least, greatest


def margins(low_hz, high_hz, window=WINDOW_HZ):
    """The window's two margins as fractions: how far the least frequency lies above the lower
    limit and the greatest below the upper; negative where it misses."""
    return low_hz / window[0] - 1, 1 - high_hz / window[1]


def centred(tt_hz, lows, highs):
    """The tt frequency at which the worst margin is largest, every frequency scaled with tt.

    lows are (frequency, lower limit) pairs and highs (frequency, upper limit) pairs, all at tt_hz;
    the worst margin is largest where the tightest lower and the tightest upper margin are equal."""
    if not lows or not highs:
        raise SizingError("a centre needs a lower and an upper limit")
    rising = min(value / limit for value, limit in lows) / tt_hz
    falling = max(value / limit for value, limit in highs) / tt_hz
    return 2 / (rising + falling)


# the ring's figures

class Model:
    """What the sizing asks of an estimate, one ring at a point at a time. The batch forms return
    one answer a job, DoesNotStart or DoesNotSustain in the place of a ring that does not start
    or sustain; a model that can step many rings together overrides them."""

    def start_many(self, jobs):
        return [_caught(self.start, layout, point) for layout, point in jobs]

    def steady_many(self, jobs):
        return [_caught(self.steady, layout, point) for layout, point in jobs]

    def largest_sides(self, n, pairs, units=1):
        return [self.largest_side(n, nfet, res_l, units) for nfet, res_l in pairs]


def _caught(function, *args):
    try:
        return function(*args)
    except (ring.DoesNotStart, ring.DoesNotSustain) as error:
        return error


def _raised(found):
    if isinstance(found, Exception):
        raise found
    return found


@dataclasses.dataclass
class Estimates(Model):
    """bobtau's estimate through ring.py, launch.py and large_signal.py, with its cache and a count of its
    launches and transients. Its launches run up to workers at once; the large-signal model steps every
    ring of a batch together."""
    cache: Path = Path("build/ring")
    transients_folder: Path = Path("build/ring/transients")
    launches: int = 0
    transients: list = dataclasses.field(default_factory=list)
    workers: int = 1

    def _figures(self, jobs):
        answers, launches = launch.launch(jobs, self.cache, self.workers)
        self.launches += launches
        return [(launch.stage_figures(layout, point, printed), tables) for (layout, point), (printed, tables) in zip(jobs, answers)]

    def start_many(self, jobs):
        """Least stage gain, its stage and the nodal critical gain of each job."""
        return [_caught(lambda: ring.estimates(figures, point)["start_margin"])
                for (_, point), (figures, _) in zip(jobs, self._figures(jobs))]

    def steady_many(self, jobs):
        """Steady frequency and current of each job by the large-signal model, with its start-up margin."""
        found, items, small = [None] * len(jobs), [], []
        for index, ((layout, point), (figures, tables)) in enumerate(zip(jobs, self._figures(jobs))):
            estimated = _caught(lambda: ring.estimates(figures, point))
            if isinstance(estimated, Exception):
                found[index] = estimated
                continue
            items.append({"figures": figures, "tables": [tables[stage.nfet] for stage in layout.stages], "vdd_v": point.vdd_v,
                          "guess_hz": estimated["describing"]["freq_hz"], "point": point})
            small.append((index, estimated["start_margin"]))
        for (index, margin), large in zip(small, large_signal.large_signal(items)):
            found[index] = large if isinstance(large, Exception) else {"freq_hz": float(large["freq_hz"]), "idd_a": float(large["idd_a"]),
                                                                       "swing_v": large["swing_v"], **margin}
        return found

    def start(self, layout, point):
        return _raised(self.start_many([(layout, point)])[0])

    def steady(self, layout, point):
        return _raised(self.steady_many([(layout, point)])[0])

    def largest_side(self, n, nfet, res_l, units=1):
        return largest_side(n, nfet, res_l, units)

    def largest_sides(self, n, pairs, units=1):
        """largest_side of each (nfet, resistor length) pair, drawn in up to workers processes."""
        if self.workers <= 1 or len(pairs) <= 1:
            return super().largest_sides(n, pairs, units)
        with concurrent.futures.ProcessPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(largest_side, [n] * len(pairs), *zip(*pairs), [units] * len(pairs)))

    def transient(self, layout, point, guess_hz, name):
        folder = Path(self.transients_folder) / f"{len(self.transients) + 1}_{name}"
        found = launch.transient(layout, point, guess_hz, folder)
        self.launches += 1
        self.transients.append(name)
        return {"freq_hz": float(found["freq_hz"]), "idd_a": float(found["idd_a"])}


@functools.lru_cache(maxsize=4096)
def stage_area_um2(nfet, res_l, side):
    """The area of one drawn bobtau_cs_stage of these sizes (one resistor res_l long, one MiM of side)."""
    from .layout import cells

    stage = design.Design(None, "bobtau_cs_stage", "cs_stage", design.KINDS["cs_stage"][0],
                          {"nfet": nfet, "res": ResSize(RES_W_UM, res_l), "mim": MimSize(side, side)})
    drawn = cells.draw(stage)
    box = drawn.top_cell().dbbox()
    return box.width() * box.height()


def largest_side(n, nfet, res_l, units=1):
    """The greatest unit side on the grid for which n stages of units MiM units each stay within
    the area limit, or None. A stage's area is that of the drawn bobtau_cs_stage with one MiM of
    the units' whole area, until the ring is drawn.

    The drawn area grows smoothly with the side and is at least the side squared, so the search
    brackets the limit between capm.1 and the side whose square alone passes it, and closes the
    bracket by false position (Illinois) to two neighbouring grid sides."""
    def excess(side):
        return n * stage_area_um2(nfet, res_l, snap(side * math.sqrt(units))) - AREA_MAX_UM2

    low = snap(MIM_MIN_UM)
    low_excess = excess(low)
    if low_excess > 0:
        return None
    high = snap(math.sqrt(AREA_MAX_UM2 / n / units) + SIDE_GRID_UM)
    high_excess = excess(high)
    if high_excess <= 0:
        raise SizingError(f"a drawn stage with a MiM of {high:g} um a side takes less area than the MiM itself")
    kept = None
    while high - low > SIDE_GRID_UM * 1.5:
        guess = low + (high - low) * low_excess / (low_excess - high_excess)
        middle = snap(min(max(guess, low + SIDE_GRID_UM), high - SIDE_GRID_UM))
        found = excess(middle)
        if found <= 0:
            low, low_excess = middle, found
            if kept == "low":
                high_excess /= 2
            kept = "low"
        else:
            high, high_excess = middle, found
            if kept == "high":
                low_excess /= 2
            kept = "high"
    return low


@dataclasses.dataclass(frozen=True)
class Request:
    n: int
    target_hz: float
    vdd_v: float
    idd_max_a: float = IDD_MAX_A
    wiring_ff: float | tuple = WIRING_FF  # every node's allowance, or one a stage in ring order
    segments: int = SEGMENTS
    units: int = UNITS
    couplings_ff: tuple = ()  # ((j, k), fF) between ring nodes, as design.Ring holds them

    def check(self):
        try:
            ring.odd(self.n)
        except ring.RingError as error:
            raise SizingError(f"--stages {error}") from None
        if not self.target_hz > 0 or not math.isfinite(self.target_hz):
            raise SizingError(f"--target must be a finite frequency above zero, not {self.target_hz!r}")
        if not 0 < self.vdd_v <= design.VDD_MAX_V:
            raise SizingError(f"--vdd {self.vdd_v:g} V is outside 0 to {design.VDD_MAX_V} V, which nfet_01v8 is rated for")
        if not self.idd_max_a > BUFFER_ALLOWANCE_A or not math.isfinite(self.idd_max_a):
            raise SizingError(f"--idd-max {self.idd_max_a:g} A leaves nothing for the core beside the buffer's {BUFFER_ALLOWANCE_A:g} A")
        figures = self.wiring_ff if isinstance(self.wiring_ff, tuple) else (self.wiring_ff,)
        if not all(isinstance(one, (int, float)) and not isinstance(one, bool) and math.isfinite(one) and one >= 0 for one in figures):
            raise SizingError(f"--wiring-ff must be a capacitance of zero or more, not {self.wiring_ff!r}")
        if len(figures) not in (1, self.n):
            raise SizingError(f"--wiring-ff gives {len(figures)} figures; give one, or one a stage ({self.n})")
        for option, value in (("--segments", self.segments), ("--units", self.units)):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise SizingError(f"{option} must be a whole number, 1 or more, not {value!r}")

    def ring(self, nfet, res_l, side):
        """The ring of these sizes with every stage's wiring allowance."""
        return make_ring(self.n, nfet, res_l, side, self.vdd_v, self.wiring_ff, self.segments, self.units, self.couplings_ff)

    def lengths(self, lengths):
        """The loads of lengths whose segments the kit can draw."""
        return [res_l for res_l in lengths if segment_length(res_l, self.segments) >= RES_XHIGH_PO_MIN_L_UM - 1e-9]

    @property
    def tt(self):
        return ring.Point("tt", 27.0, self.vdd_v)


def screen_all(model, request, pairs):
    """Each (nfet, resistor length) pair: the MiM for the target at tt as built, and the window's
    ends, the start-up margin and the current at the screening points. The side searches of all
    pairs go in step, each step one batch of the estimate."""
    found = {pair: {"nfet": dataclasses.asdict(pair[0]), "load_l_um": pair[1]} for pair in pairs}
    searches, asked, ended = {}, {}, {}
    for pair, largest in zip(pairs, model.largest_sides(request.n, pairs, request.units)):
        if largest is None:
            found[pair]["reach"] = "area"
            continue
        searches[pair] = (largest, side_search(request.target_hz, MIM_MIN_UM, largest, start=min(11.0, largest), grid=snap))
        asked[pair] = next(searches[pair][1])
    while asked:
        jobs = [(variant(request.ring(nfet, res_l, side), "as_built"), request.tt)
                for (nfet, res_l), side in asked.items()]
        following = {}
        for (pair, side), answer in zip(asked.items(), model.steady_many(jobs)):
            if isinstance(answer, Exception):
                ended[pair] = answer
                continue
            try:
                following[pair] = searches[pair][1].send(answer["freq_hz"])
            except StopIteration as stop:
                ended[pair] = stop.value

        asked = following

    ready = []
    for pair, result in ended.items():
        largest = searches[pair][0]
        if isinstance(result, Exception):
            found[pair].update(reach="start", point=str(request.tt), why=_why(result))
            continue
        side, tt_hz, tried = result
        if tt_hz < request.target_hz * (1 - SIDE_TOLERANCE) and side <= MIM_MIN_UM:
            found[pair].update(reach="mim", tt_hz=tt_hz)
        elif tt_hz > request.target_hz * (1 + SIDE_TOLERANCE) and side >= largest:
            found[pair].update(reach="area", tt_hz=tt_hz)
        else:
            found[pair].update(side_um=side, side_max_um=largest, tt_hz=tt_hz, slope=_slope(tried))
            ready.append((pair, request.ring(*pair, side)))

    starts = model.start_many([(variant(layout, "as_built"), LEAST_GAIN_POINT) for _, layout in ready])
    ends = model.steady_many([(variant(layout, "extracted"), SLOW_POINT) for _, layout in ready]
                             + [(variant(layout, "schematic"), FAST_POINT) for _, layout in ready])
    for k, (pair, _) in enumerate(ready):
        answers = ((LEAST_GAIN_POINT, starts[k]), (SLOW_POINT, ends[k]), (FAST_POINT, ends[len(ready) + k]))
        failed = next(((point, answer) for point, answer in answers if isinstance(answer, Exception)), None)
        if failed:
            found[pair].update(reach="start", point=str(failed[0]), why=_why(failed[1]))
            continue
        start, slow, fast = (answer for _, answer in answers)
        low, high = margins(slow["freq_hz"], fast["freq_hz"])
        found[pair].update(reach="ok", slow_hz=slow["freq_hz"], fast_hz=fast["freq_hz"], spread=fast["freq_hz"] / slow["freq_hz"],
                           worst=min(low, high), start_ratio=start["least_gain"] / start["critical_gain"],
                           current_a=fast["idd_a"] + BUFFER_ALLOWANCE_A)
    return [found[pair] for pair in pairs]


def screen(model, request, nfet, res_l):
    return screen_all(model, request, [(nfet, res_l)])[0]


def _why(error):
    return "does not sustain" if isinstance(error, ring.DoesNotSustain) else "does not start"


def _slope(tried):
    """d log f / d log side from the last two evaluations of the side's root find, or None."""
    if len(tried) < 2 or tried[-1][0] == tried[-2][0]:
        return None
    (x0, f0), (x1, f1) = tried[-2], tried[-1]
    return (math.log(f1) - math.log(f0)) / (math.log(x1) - math.log(x0))


def feasible(found, request):
    return found["reach"] == "ok" and found["start_ratio"] >= START_MARGIN and found["current_a"] <= request.idd_max_a


def choose(screened, request):
    """The candidate with the best worst margin among those that start with margin and keep the
    budget (the lower current first where two are equal); SizingError naming the limit otherwise."""
    good = [found for found in screened if feasible(found, request)]
    if good:
        return max(good, key=lambda found: (found["worst"], -found["current_a"]))
    target = f"--target {request.target_hz / 1e6:g} MHz"
    reached = [found for found in screened if found["reach"] == "ok"]
    if reached:
        if all(found["start_ratio"] < START_MARGIN for found in reached):
            best = max(reached, key=lambda found: found["start_ratio"])
            raise SizingError(f"{target}: no candidate keeps a start-up margin of {START_MARGIN:g} at {LEAST_GAIN_POINT}; "
                              f"the best has {best['start_ratio']:.3g}")
        least = min((found for found in reached if found["start_ratio"] >= START_MARGIN), key=lambda found: found["current_a"])
        raise SizingError(f"{target}: every candidate that starts with margin draws more than --idd-max {request.idd_max_a * 1e6:g} uA at "
                          f"{FAST_POINT} with the buffer's {BUFFER_ALLOWANCE_A * 1e6:g} uA; the least draws {least['current_a'] * 1e6:.4g} uA")

    # a pair that reaches the target at tt and then does not start elsewhere is the design's failure, not the target's
    at_tt = str(request.tt)
    weak = [found for found in screened if found["reach"] == "start" and found["point"] != at_tt]
    if weak:
        raise ring.DoesNotStart(f"{weak[0]['why']} at {weak[0]['point']} with any nfet and resistor tried")
    reaches = {found["reach"] for found in screened}
    if reaches == {"area"}:
        raise SizingError(f"{target} is out of reach: every nfet and resistor tried needs more than the specification's "
                          f"{AREA_MAX_UM2:g} um2 (0.01 mm2) for {request.n} stages")
    smallest = f"the smallest MiM the rules allow ({MIM_MIN_UM:g} x {MIM_MIN_UM:g} um, capm.1)"
    slow = [found for found in screened if found["reach"] == "mim"]
    if slow:
        shortest = min(found["load_l_um"] for found in slow)
        if shortest <= min(request.lengths(SHORT_LENGTHS_UM)):
            segment = segment_length(shortest, request.segments)
            raise SizingError(f"{target} is out of reach: even the shortest load tried, {request.segments} x {RES_W_UM:g} x {segment:g} um of "
                              f"res_xhigh_po, runs below it at tt with {smallest}; it needs a shorter resistor or a MiM below capm.1")
        if "start" in reaches:
            raise SizingError(f"{target} is out of reach: every pair runs below it at tt with {smallest} down to {shortest:g} um of "
                              f"resistor, and a shorter resistor leaves too little gain to start at {at_tt}")
        raise SizingError(f"{target} is out of reach: every nfet and resistor tried runs below it at tt with {smallest}")
    raise ring.DoesNotStart(f"does not start at {at_tt} with any nfet and resistor tried")


def correct(model, request, chosen):
    """The MiM corrected by a secant on transients of the core as built at tt, at most TRANSIENTS of them.

    The first step takes the estimate's own slope of frequency against the side, so one transient
    within TRANSIENT_TOLERANCE of the target ends it."""
    side, steps = chosen["side_um"], []
    slope = chosen.get("slope") or -2.0
    for k in range(TRANSIENTS):
        layout = variant(request.ring(NfetSize(**chosen["nfet"]), chosen["load_l_um"], side), "as_built")
        estimate = model.steady(layout, request.tt)["freq_hz"]
        measured = model.transient(layout, request.tt, estimate, f"tt_as_built_{k + 1}")["freq_hz"]
        steps.append({"side_um": side, "estimate_hz": estimate, "transient_hz": measured})
        if abs(measured / request.target_hz - 1) <= TRANSIENT_TOLERANCE:
            break
        if len(steps) == 1:
            following = math.exp(math.log(side) + (math.log(request.target_hz) - math.log(measured)) / slope)
        else:
            following = secant_step(steps[-2]["side_um"], steps[-2]["transient_hz"], side, measured, request.target_hz)
        largest = chosen.get("side_max_um") or model.largest_side(request.n, NfetSize(**chosen["nfet"]), chosen["load_l_um"], request.units)
        following = snap(min(max(following, MIM_MIN_UM), largest))
        if following == side or k == TRANSIENTS - 1:
            break
        side = following
    best = min(steps, key=lambda step: abs(step["transient_hz"] / request.target_hz - 1))
    return best["side_um"], steps


def window(model, layout, points, wiring_ff=None):
    """The estimate at each point: schematic and extracted frequency and current, and the start-up
    margin as built, from one batch of each. wiring_ff None takes each stage's own."""
    starts = model.start_many([(variant(layout, "as_built", wiring_ff), point) for point in points])
    steadies = model.steady_many([(variant(layout, "schematic", wiring_ff), point) for point in points]
                                 + [(variant(layout, "extracted", wiring_ff), point) for point in points])
    entries = []
    for k, point in enumerate(points):
        start, schematic, extracted = starts[k], steadies[k], steadies[len(points) + k]
        failed = next((answer for answer in (start, schematic, extracted) if isinstance(answer, Exception)), None)
        if failed is not None:
            entries.append({"point": str(point), "starts": False, "reason": f"{_why(failed)} at {point}"})
            continue
        entries.append({"point": str(point), "starts": True, "schematic_hz": schematic["freq_hz"], "extracted_hz": extracted["freq_hz"],
                        "idd_a": max(schematic["idd_a"], extracted["idd_a"]), "least_gain": start["least_gain"],
                        "critical_gain": start["critical_gain"], "stage": start["stage"]})
    return entries


def window_point(model, layout, point, wiring_ff=None):
    return window(model, layout, [point], wiring_ff)[0]


def summarize(window, idd_max_a, tt_name):
    """Ends, margins, the least-gain and greatest-current points, and what misses, from the window's points."""
    stopped = [entry for entry in window if not entry["starts"]]
    running = [entry for entry in window if entry["starts"]]
    misses = [entry["reason"] for entry in stopped]
    if not running:
        return {"misses": misses}
    by = {entry["point"]: entry for entry in running}
    summary = {}
    for name in ("schematic", "extracted"):
        low, high = extremes({key: entry[f"{name}_hz"] for key, entry in by.items()})
        below, above = margins(by[low][f"{name}_hz"], by[high][f"{name}_hz"])
        summary[name] = {"least_hz": by[low][f"{name}_hz"], "least_at": low, "greatest_hz": by[high][f"{name}_hz"], "greatest_at": high,
                         "margin_low": below, "margin_high": above}
        for edge, margin, at, value in (("least", below, low, by[low][f"{name}_hz"]), ("greatest", above, high, by[high][f"{name}_hz"])):
            if margin < 0:
                misses.append(f"{name}: the {edge} frequency {value / 1e6:.4g} MHz at {at} lies outside {WINDOW_HZ[0] / 1e6:g} to {WINDOW_HZ[1] / 1e6:g} MHz")
        if tt_name in by and not TT_HZ[0] <= by[tt_name][f"{name}_hz"] <= TT_HZ[1]:
            misses.append(f"{name}: {by[tt_name][f'{name}_hz'] / 1e6:.4g} MHz at {tt_name} lies outside {TT_HZ[0] / 1e6:g} to {TT_HZ[1] / 1e6:g} MHz")
        if tt_name in by:
            summary[name]["tt_hz"] = by[tt_name][f"{name}_hz"]
    weakest, _ = extremes({key: entry["least_gain"] for key, entry in by.items()})
    _, hungriest = extremes({key: entry["idd_a"] for key, entry in by.items()})
    ratio = by[weakest]["least_gain"] / by[weakest]["critical_gain"]
    summary["least_gain"] = {"point": weakest, "gain": by[weakest]["least_gain"], "critical_gain": by[weakest]["critical_gain"],
                             "stage": by[weakest]["stage"], "ratio": ratio}
    current = by[hungriest]["idd_a"] + BUFFER_ALLOWANCE_A
    summary["greatest_current"] = {"point": hungriest, "core_a": by[hungriest]["idd_a"], "with_buffer_a": current}
    if ratio < START_MARGIN:
        misses.append(f"the start-up margin at {weakest} is {ratio:.3g}, under {START_MARGIN:g}")
    if current > idd_max_a:
        misses.append(f"{current * 1e6:.4g} uA at {hungriest} with the buffer's allowance is over the budget of {idd_max_a * 1e6:g} uA")
    summary["misses"] = misses
    return summary


def size(request, model):
    """Sizes the ring: the screened candidates, the chosen one with its MiM corrected on transients,
    its window over the specification's points, and the transients that confirm the window."""
    request.check()
    screened = screen_all(model, request, [(nfet, res_l) for nfet in NFETS for res_l in request.lengths(RES_LENGTHS_UM)])
    if all(found["reach"] == "mim" for found in screened):
        screened += screen_all(model, request, [(NFETS[0], res_l) for res_l in request.lengths(SHORT_LENGTHS_UM)])
    chosen = choose(screened, request)
    side, steps = correct(model, request, chosen)
    nfet = NfetSize(**chosen["nfet"])
    layout = request.ring(nfet, chosen["load_l_um"], side)

    points = {str(point): point for point in spec_points()}
    found = window(model, layout, list(points.values()))
    summary = summarize(found, request.idd_max_a, str(TT))

    confirmed = []
    if "schematic" in summary:
        by = {entry["point"]: entry for entry in found if entry["starts"]}
        for name, at, key in (("extracted", summary["extracted"]["least_at"], "extracted_hz"),
                              ("schematic", summary["schematic"]["greatest_at"], "schematic_hz"),
                              ("as_built", summary["least_gain"]["point"], None)):
            shown = variant(layout, name)
            estimate = by[at][key] if key else model.steady(shown, points[at])["freq_hz"]
            try:
                measured = model.transient(shown, points[at], estimate, f"{name}_{points[at].corner}_{points[at].temp_c:g}C_{points[at].vdd_v:g}V")
                confirmed.append({"point": at, "variant": name, "estimate_hz": estimate, "transient_hz": measured["freq_hz"],
                                  "difference": estimate / measured["freq_hz"] - 1})
            except ring.RingError as error:
                confirmed.append({"point": at, "variant": name, "estimate_hz": estimate, "transient_hz": None, "reason": str(error)})
                summary["misses"].append(f"the confirming transient {name} at {at}: {error}")

    tt_as_built = steps[[step["side_um"] for step in steps].index(side)]["estimate_hz"]
    record = {
        "target_hz": request.target_hz, "stages": request.n, "vdd_v": request.vdd_v, "idd_max_a": request.idd_max_a,
        "wiring_ff": list(request.wiring_ff) if isinstance(request.wiring_ff, tuple) else request.wiring_ff,
        **({"couplings_ff": {design.coupling_key(pair): farads for pair, farads in request.couplings_ff}} if request.couplings_ff else {}),
        "overlap_ff_per_um2": OVERLAP_FF_PER_UM2, "buffer_allowance_a": BUFFER_ALLOWANCE_A,
        "start_margin_needed": START_MARGIN, "segments": request.segments, "units": request.units,
        "chosen": {"nfet": chosen["nfet"], "load_l_um": chosen["load_l_um"], "res": dataclasses.asdict(layout.stages[0].res),
                   "mim": dataclasses.asdict(layout.stages[0].mim)},
        "tt_as_built_hz": tt_as_built,
        "candidates": screened,
        "secant": steps,
        "window": summary,
        "confirmed": confirmed,
        "points": found,
    }
    if "schematic" in summary:
        ends = summary["schematic"], summary["extracted"]
        lows = [(ends[1]["least_hz"], WINDOW_HZ[0])] + [(end["tt_hz"], TT_HZ[0]) for end in ends if "tt_hz" in end]
        highs = [(ends[0]["greatest_hz"], WINDOW_HZ[1])] + [(end["tt_hz"], TT_HZ[1]) for end in ends if "tt_hz" in end]
        record["centred_window_hz"] = centred(tt_as_built, lows[:1], highs[:1])
        record["centred_hz"] = centred(tt_as_built, lows, highs)
        scale = record["centred_hz"] / tt_as_built
        record["centred_worst"] = min(min(value * scale / limit - 1 for value, limit in lows), min(1 - value * scale / limit for value, limit in highs))
    record["launches"] = model.launches
    record["transients"] = len(model.transients)
    return layout, record


def _rounded(item):
    if isinstance(item, float):
        return float(f"{item:.6g}")
    if isinstance(item, dict):
        return {key: _rounded(value) for key, value in item.items()}
    if isinstance(item, (list, tuple)):
        return [_rounded(value) for value in item]
    return item


def write(path, layout, record, command):
    """The ring design file of layout with wiring_ff as built and the sizing's record, under a line naming the command."""
    import yaml

    stages = [{"nfet": dataclasses.asdict(stage.nfet), "res": dataclasses.asdict(stage.res), "mim": dataclasses.asdict(stage.mim),
               "wiring_ff": stage.wiring_ff} for stage in layout.stages]
    kept = {key: value for key, value in record.items() if key != "points"}

    def sizes(part):
        return dataclasses.asdict(part) if isinstance(part, NfetSize) else {key: sizes(value) for key, value in part.items()}

    couplings = {design.COUPLINGS: {design.coupling_key(pair): farads for pair, farads in layout.couplings_ff}} if layout.couplings_ff else {}
    body = yaml.safe_dump({"cell": layout.cell, "kind": "ring", "vdd_v": layout.vdd_v, "stages": stages, **couplings,
                           **{section: sizes(parts) for section, parts in PERIPHERY.items()}, "sizing": _rounded(kept)},
                          sort_keys=False, default_flow_style=None, width=120)
    text = f"# written by `{command}`; do not edit, regenerate\n{body}"
    path = Path(path)
    staged = path.with_name(f".{path.name}.partial")
    staged.write_text(text)
    staged.replace(path)


def _wiring(figure):
    return ", ".join(f"{one:g}" for one in figure) if isinstance(figure, list) else f"{figure:g}"


def _mhz(hz):
    return f"{hz / 1e6:.4g} MHz" if hz is not None else "none"


def _pct(fraction, digits=1):
    return f"{fraction * 100:+.{digits}f} %"


def window_lines(window, idd_max_a):
    """The window's table, its start-up margin and its current as text, from a summary that has ends."""
    lines = ["window over the specification's 99 points (estimate):"]
    rows = [("", "least", "at", "greatest", "at", "low margin", "high margin", "at tt")]
    for name in ("schematic", "extracted"):
        ends = window[name]
        rows.append((name, _mhz(ends["least_hz"]), ends["least_at"], _mhz(ends["greatest_hz"]), ends["greatest_at"],
                     _pct(ends["margin_low"]), _pct(ends["margin_high"]), _mhz(ends.get("tt_hz"))))
    lines += aligned(rows)
    least = window["least_gain"]
    lines.append(f"start-up margin: least gain {least['gain']:.4g} (stage {least['stage']}) at {least['point']} against a critical "
                 f"gain of {least['critical_gain']:.4g}, {least['ratio']:.3g} times (needed {START_MARGIN:g})")
    current = window["greatest_current"]
    lines.append(f"current: {current['with_buffer_a'] * 1e6:.4g} uA at {current['point']} ({current['core_a'] * 1e6:.4g} uA core and "
                 f"{BUFFER_ALLOWANCE_A * 1e6:g} uA buffer allowance) against {idd_max_a * 1e6:g} uA")
    return lines


def report(record, path):
    """The sizing's table as text."""
    mhz, pct = _mhz, _pct

    chosen = record["chosen"]
    nfet = chosen["nfet"]
    lines = [f"bobtau ring: {record['stages']} stages for {mhz(record['target_hz'])} at tt, 27 C, {record['vdd_v']:g} V with "
             f"{_wiring(record['wiring_ff'])} fF of wiring a node",
             f"screened at tt, {SLOW_POINT} (extracted), {FAST_POINT} (schematic) and "
             f"{LEAST_GAIN_POINT} (start-up)", ""]
    rows = [("nfet W/L um", "load w x l um", "MiM unit um", "slow end", "fast end", "spread", "worst margin", "start margin", "current")]
    for found in record["candidates"]:
        size = f"{found['nfet']['w_um']:g}/{found['nfet']['l_um']:g}"
        resistor = f"{RES_W_UM:g} x {found['load_l_um']:g}"
        if found["reach"] != "ok":
            why = {"mim": "needs a MiM below capm.1", "area": "needs more area than 0.01 mm2",
                   "start": f"{found.get('why', 'does not start')} at {found.get('point')}"}[found["reach"]]
            rows.append((size, resistor, why, "", "", "", "", "", ""))
            continue
        rows.append((size, resistor, f"{found['side_um']:g}", mhz(found["slow_hz"]), mhz(found["fast_hz"]), f"{found['spread']:.3g}",
                     pct(found["worst"]), f"{found['start_ratio']:.3g}", f"{found['current_a'] * 1e6:.4g} uA"))
    lines += aligned(rows)
    res, mim = chosen["res"], chosen["mim"]
    lines += ["", f"chosen: nfet {nfet['w_um']:g}/{nfet['l_um']:g} um, res_xhigh_po {res['segments']} x {res['w_um']:g} x {res['l_um']:g} um "
                  f"in series, MiM {mim['units']} x {mim['w_um']:g} x {mim['l_um']:g} um in parallel, a stage"]
    first = [found for found in record["candidates"] if found["reach"] == "ok" and found["nfet"]["l_um"] == NFETS[0].l_um
             and found["nfet"]["w_um"] == NFETS[0].w_um]
    picked = [found for found in record["candidates"] if found["nfet"] == nfet and found["load_l_um"] == chosen["load_l_um"]][0]
    if first:
        best_first = max(first, key=lambda found: found["worst"])
        lines.append(f"against the best with the first sizing's nfet {NFETS[0].w_um:g}/{NFETS[0].l_um:g} um, the choice narrows the spread "
                     f"from {best_first['spread']:.3g} to {picked['spread']:.3g} and moves the worst screened margin from "
                     f"{pct(best_first['worst'])} to {pct(picked['worst'])}")

    lines += ["", "transients at tt as built (secant on the MiM):"]
    rows = [("", "MiM side um", "estimate", "transient", "difference")]
    for k, step in enumerate(record["secant"], 1):
        rows.append((str(k), f"{step['side_um']:g}", mhz(step["estimate_hz"]), mhz(step["transient_hz"]),
                     pct(step["estimate_hz"] / step["transient_hz"] - 1, 2)))
    lines += aligned(rows)

    window = record["window"]
    if "schematic" in window:
        lines += [""] + window_lines(window, record["idd_max_a"])
        lines.append(f"the tt frequency as built that balances the window's two ends: {_mhz(record.get('centred_window_hz'))}; with the "
                     f"tt row's {TT_HZ[0] / 1e6:g} to {TT_HZ[1] / 1e6:g} MHz too, the worst margin is largest at {_mhz(record.get('centred_hz'))} "
                     f"({_pct(record['centred_worst'])})")
    if record["confirmed"]:
        lines += ["", "confirming transients:"]
        rows = [("point", "variant", "estimate", "transient", "difference")]
        for entry in record["confirmed"]:
            rows.append((entry["point"], entry["variant"], mhz(entry["estimate_hz"]), mhz(entry["transient_hz"]),
                         pct(entry["difference"], 2) if entry.get("difference") is not None else entry.get("reason", "")))
        lines += aligned(rows)
    lines += [""]
    if window["misses"]:
        lines += ["the window misses:"] + [f"  {miss}" for miss in window["misses"]]
    else:
        lines.append("the window, the tt row, the start-up margin and the current are met")
    lines.append(f"wrote {path}; ngspice launches: {record['launches']}, of them transients: {record['transients']}")
    return "\n".join(lines)
