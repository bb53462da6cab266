import numpy as np
from scipy import interpolate

from . import waves
from .launch import TABLE_AXIS
from .ring import DoesNotSustain, RingError

STEADY_PERIODS = 15
STEADY_CHUNKS = 4
MEASURED_PERIODS = 5
SAMPLES_PER_PERIOD = 200
SUSTAINED = 0.95
LEAST_SWING_V = 0.01


def _cell_basis(axis):
    """Each cubic B-spline of RectBivariateSpline's knots on axis as a polynomial in (v - axis[m]) on cell m:
    (cells, splines, 4) coefficients of 1, u, u^2, u^3."""
    knots = np.concatenate([[axis[0]] * 4, axis[2:-2], [axis[-1]] * 4])
    count = knots.size - 4
    basis = np.zeros((axis.size - 1, count, 4))
    for i in range(count):
        spline = interpolate.BSpline(knots, np.eye(count)[i], 3)
        for power, factorial in enumerate((1, 1, 2, 6)):
            basis[:, i, power] = spline(axis[:-1], nu=power) / factorial
    return basis


class Surfaces:
    """nfet tables of drain current and gate and drain charge, each as the bicubic interpolating
    spline of RectBivariateSpline, held cell by cell as polynomials so that every device of a batch
    is evaluated in one pass. Outside the axis the current takes its value at the edge and the
    charges go on along their slope there."""

    def __init__(self, tables, axis=TABLE_AXIS):
        self.axis = axis
        basis = _cell_basis(axis)
        surfaces = []
        for table in tables:
            quantities = []
            for values in table:
                spline = interpolate.RectBivariateSpline(axis, axis, values)
                coefficients = spline.get_coeffs().reshape(basis.shape[1], basis.shape[1])
                quantities.append(np.einsum("mip,ij,njq->mnpq", basis, coefficients, basis, optimize=True))
            surfaces.append(np.stack(quantities, axis=2))
        # (table, vg cell, vd cell, quantity, vg power, vd power)
        self.cells = np.ascontiguousarray(np.moveaxis(np.stack(surfaces).reshape(-1, 3, 4, 4), -1, 0))
        self.count = axis.size - 1
        self.per_volt = (self.count) / (axis[-1] - axis[0])

    def evaluate(self, index, vg, vd):
        """(value, d/dvg, d/dvd), each (id, qg, qd) stacked on the last axis, for the devices of table index at (vg, vd)."""
        axis, count = self.axis, self.count
        inside_g = np.minimum(np.maximum(vg, axis[0]), axis[-1])
        inside_d = np.minimum(np.maximum(vd, axis[0]), axis[-1])
        m = np.minimum(((inside_g - axis[0]) * self.per_volt).astype(int), count - 1)
        n = np.minimum(((inside_d - axis[0]) * self.per_volt).astype(int), count - 1)
        u, w = (inside_g - axis[m])[..., None], (inside_d - axis[n])[..., None, None]
        # cells: (vd power, device, quantity, vg power)
        cells = np.take(self.cells, (index * count + m) * count + n, axis=1)
        across = ((cells[3] * w + cells[2]) * w + cells[1]) * w + cells[0]
        slope = (3 * cells[3] * w + 2 * cells[2]) * w + cells[1]
        value = ((across[..., 3] * u + across[..., 2]) * u + across[..., 1]) * u + across[..., 0]
        by_gate = (3 * across[..., 3] * u + 2 * across[..., 2]) * u + across[..., 1]
        by_drain = ((slope[..., 3] * u + slope[..., 2]) * u + slope[..., 1]) * u + slope[..., 0]
        # past an edge the current holds its edge value and a charge goes on along its edge
        # capacitance, as a ring node can swing a little above VDD through the gate coupling
        past_gate, past_drain = vg - inside_g, vd - inside_d
        if past_gate.any() or past_drain.any():
            value[..., 1:] += by_gate[..., 1:] * past_gate[..., None] + by_drain[..., 1:] * past_drain[..., None]
            by_gate[..., 0] = np.where(past_gate != 0, 0.0, by_gate[..., 0])
            by_drain[..., 0] = np.where(past_drain != 0, 0.0, by_drain[..., 0])
        return value, by_gate, by_drain


def start_state(n, vdd):
    """The defined start: node 1 low, node 2 high, and so on round the ring."""
    return np.array([0.0 if k % 2 == 0 else vdd for k in range(n)])


NEWTON_LIMIT = 8
NEWTON_TOLERANCE_V = 1e-3


class Batch:
    """The node equations of several rings of n stages in charge form, dq/dt = (VDD - v)/R - id,
    each ring at its own point and step.

    Node k holds device k's drain and device k+1's gate. The tables hold BSIM4's intrinsic charges,
    which leave out the overlap and junction terms, so a linear charge is added to each device
    that makes its capacitances at the operating point equal its terminal figures. A coupling
    between two ring nodes is a linear capacitor between them, and the start and buffer devices
    on a node hold the charge of their capacitance over TABLE_AXIS, taken as linear in each cell."""

    def __init__(self, items):
        n = len(items[0]["figures"])
        if any(len(item["figures"]) != n for item in items):
            raise RingError("a batch holds rings of one stage count")
        keys = list(dict.fromkeys(id(table) for item in items for table in item["tables"]))
        by_key = {id(table): table for item in items for table in item["tables"]}
        self.surfaces = Surfaces([by_key[key] for key in keys])
        self.index = np.array([[keys.index(id(table)) for table in item["tables"]] for item in items])
        figures = [item["figures"] for item in items]
        self.c_ext = np.array([[f.c_ext for f in stages] for stages in figures])
        self.r = np.array([[f.r_ohm for f in stages] for stages in figures])
        self.vdd = np.array([[item["vdd_v"]] for item in items])
        self.n = n
        self.before, self.after = (np.arange(n) - 1) % n, (np.arange(n) + 1) % n
        operating = np.array([[f.v_out for f in stages] for stages in figures])
        value, by_gate, by_drain = self.surfaces.evaluate(self.index, operating[:, self.before], operating)
        self.a_gg = np.array([[f.cgg for f in stages] for stages in figures]) - by_gate[..., 1]
        self.a_gd = -np.array([[f.cgd for f in stages] for stages in figures]) - by_drain[..., 1]
        self.a_dg = -np.array([[f.cdg for f in stages] for stages in figures]) - by_gate[..., 2]
        self.a_dd = np.array([[f.cdd for f in stages] for stages in figures]) - by_drain[..., 2]
        self.conductance = 1 / self.r
        self.coupling = np.zeros((len(items), n, n))
        for ring, stages in enumerate(figures):
            for k, f in enumerate(stages):
                for j, farads in enumerate(f.couplings):
                    if j != k:
                        self.coupling[ring, k, k] += farads
                        self.coupling[ring, k, j] -= farads
        self.periphery = np.zeros((len(items), n, TABLE_AXIS.size))
        for ring, stages in enumerate(figures):
            for k, f in enumerate(stages):
                if f.periphery_c:
                    if len(f.periphery_c) != TABLE_AXIS.size:
                        raise RingError(f"stage {k + 1}'s periphery holds {len(f.periphery_c)} capacitances, not one a point of the table axis")
                    self.periphery[ring, k] = f.periphery_c
        # the charge at each axis point, from zero at the axis' first point
        steps = np.diff(TABLE_AXIS)
        self.periphery_q = np.concatenate([np.zeros((len(items), n, 1)),
                                           np.cumsum((self.periphery[..., 1:] + self.periphery[..., :-1]) / 2 * steps, axis=-1)], axis=-1)
        rows = np.arange(n)
        self.diagonal, self.lower, self.upper = rows * n + rows, rows * n + self.before, rows * n + self.after
        self.rest = np.setdiff1d(np.arange(n * n), np.concatenate([self.diagonal, self.lower, self.upper]))

    def subset(self, keep):
        part = object.__new__(Batch)
        part.__dict__.update(self.__dict__)
        for name in ("index", "c_ext", "r", "conductance", "vdd", "a_gg", "a_gd", "a_dg", "a_dd", "coupling", "periphery", "periphery_q"):
            setattr(part, name, getattr(self, name)[keep])
        return part

    def periphery_charge(self, v):
        """The start and buffer devices' charge and capacitance at node voltages v (rings, n); outside
        the axis the capacitance stays at its edge value."""
        axis = TABLE_AXIS
        inside = np.clip(v, axis[0], axis[-1])
        cell = np.clip(np.searchsorted(axis, inside, side="right") - 1, 0, axis.size - 2)[..., None]
        low, high = np.take_along_axis(self.periphery, cell, -1)[..., 0], np.take_along_axis(self.periphery, cell + 1, -1)[..., 0]
        start = np.take_along_axis(self.periphery_q, cell, -1)[..., 0]
        u = inside - axis[cell[..., 0]]
        slope = (high - low) / (axis[cell[..., 0] + 1] - axis[cell[..., 0]])
        capacitance = low + slope * u
        charge = start + low * u + slope * u * u / 2 + capacitance * (v - inside)
        return charge, capacitance

    def evaluate(self, v, weight):
        """Node charge q, node current f, dq/dv and the Newton matrix dq/dv - weight df/dv at node voltages v (rings, n)."""
        gate = v[:, self.before]
        value, by_gate, by_drain = self.surfaces.evaluate(self.index, gate, v)
        q_gate = value[..., 1] + self.a_gg * gate + self.a_gd * v
        q_drain = value[..., 2] + self.a_dg * gate + self.a_dd * v
        q_periphery, c_periphery = self.periphery_charge(v)
        q = self.c_ext * v + q_drain + q_gate[:, self.after] + q_periphery + np.einsum("rkj,rj->rk", self.coupling, v)
        f = (self.vdd - v) * self.conductance - value[..., 0]
        rings = v.shape[0]
        dq = np.empty((rings, self.n * self.n))
        dq[:, self.diagonal] = self.c_ext + self.a_dd + by_drain[..., 2] + (by_gate[..., 1] + self.a_gg)[:, self.after]
        dq[:, self.lower] = by_gate[..., 2] + self.a_dg
        dq[:, self.upper] = (by_drain[..., 1] + self.a_gd)[:, self.after]
        dq[:, self.rest] = 0.0
        dq[:, self.diagonal] += c_periphery
        dq += self.coupling.reshape(rings, self.n * self.n)
        newton = dq.copy()
        newton[:, self.diagonal] += weight * (self.conductance + by_drain[..., 0])
        newton[:, self.lower] += weight * by_gate[..., 0]
        return q, f, dq.reshape(rings, self.n, self.n), newton.reshape(rings, self.n, self.n)


class NoConvergence(RingError):
    """Newton's method took more than its limit of iterations at a step; rings are the batch's rings that did not converge."""

    def __init__(self, message, rings):
        super().__init__(message)
        self.rings = rings


def _solve(batch, guess, weight, target, limit):
    """v with q(v) - weight f(v) = target for every ring, from guess: (v, q, iterations).

    A ring stops once its update is within NEWTON_TOLERANCE_V. That update is still applied, so
    what is left is of the order of its square, and q is carried to the updated v along dq/dv."""
    v = guess.copy()
    q = np.empty_like(v)
    active = np.ones(v.shape[0], dtype=bool)
    iterations = np.zeros(v.shape[0], dtype=int)
    for _ in range(limit):
        q_now, f_now, dq, newton = batch.evaluate(v, weight)
        step = np.linalg.solve(newton, (target - q_now + weight * f_now)[..., None])
        update = active[:, None]
        v = np.where(update, v + step[..., 0], v)
        q = np.where(update, q_now + (dq @ step)[..., 0], q)
        iterations += active
        active &= np.abs(step[..., 0]).max(axis=1) > NEWTON_TOLERANCE_V
        if not active.any():
            return v, q, iterations
    raise NoConvergence(f"the large-signal model's Newton solve did not converge within {limit} iterations", list(np.flatnonzero(active)))


def integrate(batch, start, step, count, limit=NEWTON_LIMIT):
    """count BDF2 steps of step (one a ring) from start, the first a backward Euler step: the node
    voltages at every step, (count + 1, rings, n). Each step starts from the cubic through the last
    four points (the line through the last two on the first steps)."""
    h = step[:, None]
    waves = np.empty((count + 1, *start.shape))
    waves[0] = start
    q_before = batch.evaluate(start, h)[0]
    waves[1], q, _ = _solve(batch, start, h, q_before, limit)
    for k in range(2, count + 1):
        if k > 3:
            guess = 4 * waves[k - 1] - 6 * waves[k - 2] + 4 * waves[k - 3] - waves[k - 4]
        else:
            guess = 2 * waves[k - 1] - waves[k - 2]
        target = (4 * q - q_before) / 3
        q_before = q
        waves[k], q, _ = _solve(batch, guess, 2 / 3 * h, target, limit)
    return waves


def samples_per_period(n):
    """Steps a period of the large-signal model for a ring of n stages.

    A node's edge takes about a 2n-th of the period, so the count grows with n to keep the
    steps an edge. At 200 steps a period, seven stages did not converge at the slow end."""
    return SAMPLES_PER_PERIOD * n // 3


def large_signal(items, limit=NEWTON_LIMIT):
    """The steady frequency, supply current and swing of each item, all stepped together: a list of
    figures, or of DoesNotSustain where a ring's swing does not hold.

    An item is a dict of figures (StageFigures in ring order), tables (each stage's nfet table),
    vdd_v and guess_hz. A ring runs STEADY_PERIODS periods of its guess at samples_per_period(n)
    steps a period from the defined start, and its figures come from the last MEASURED_PERIODS whole
    periods of its last node. A ring near its critical gain settles slowly from the full swing of
    the defined start, so a ring whose swing does not hold yet goes on from where it stopped,
    STEADY_CHUNKS runs at most, while the others are done."""
    results = [None] * len(items)
    groups = {}
    for index, item in enumerate(items):
        groups.setdefault(len(item["figures"]), []).append(index)
    for n, members in groups.items():
        samples = samples_per_period(n)
        count = STEADY_PERIODS * samples
        batch = Batch([items[index] for index in members])
        state = np.array([start_state(n, items[index]["vdd_v"]) for index in members])
        step = np.array([1 / (items[index]["guess_hz"] * samples) for index in members])
        running = list(range(len(members)))
        for chunk in range(STEADY_CHUNKS):
            try:
                waves = integrate(batch.subset(running), state[running], step[running], count, limit)
            except NoConvergence as error:
                raise RingError(f"{error} at {items[members[running[error.rings[0]]]].get('point', 'a point')}") from None
            following = []
            for j, local in enumerate(running):
                index = members[local]
                t = step[local] * np.arange(count + 1)
                try:
                    found = measure_steady(t, waves[:, j, :].T, batch.r[local], items[index]["vdd_v"])
                    results[index] = {**found, "periods_run": (chunk + 1) * STEADY_PERIODS}
                except DoesNotSustain as error:
                    if chunk == STEADY_CHUNKS - 1:
                        results[index] = error
                    else:
                        following.append(local)
                        state[local] = waves[-1, j]
            running = following
            if not running:
                break
    return results


def steady(ring, point, figures, tables, guess_hz):
    """Steady frequency, supply current and node swing of one ring from its node equations with the tabulated nfets."""
    found = large_signal([{"figures": figures, "tables": [tables[stage.nfet] for stage in ring.stages], "vdd_v": point.vdd_v,
                           "guess_hz": guess_hz, "point": point}])[0]
    if isinstance(found, Exception):
        raise found
    return found


def measure_steady(t, v, r, vdd, measured=MEASURED_PERIODS, supply=None, source="the large-signal model"):
    """Frequency, mean supply current and swing over the last measured whole periods of the last node.

    The current is supply where it is given (one value a sample), else the resistors' current.
    """
    last = v[-1]
    half = t >= t[-1] / 2
    swing = last[half].max() - last[half].min()
    # a settled ring crosses its own middle on rounding noise alone
    if not swing >= LEAST_SWING_V:
        raise DoesNotSustain(f"{source} swings {swing:.3g} V, under {LEAST_SWING_V:g} V: the ring does not oscillate in it")
    middle = (last[half].max() + last[half].min()) / 2
    rising = np.flatnonzero((last[:-1] < middle) & (last[1:] >= middle))
    crossings = t[rising] + (middle - last[rising]) / (last[rising + 1] - last[rising]) * (t[rising + 1] - t[rising])
    if len(crossings) < measured + 1 + 5:
        raise DoesNotSustain(f"{source} gives {max(len(crossings) - 1, 0)} whole periods, "
                        f"fewer than the {measured + 5} it needs: the ring does not sustain in it")
    start, end = crossings[-measured - 1], crossings[-1]
    window = (t >= start) & (t <= end)
    # the last period against the one five periods before it
    earlier = (t >= crossings[-7]) & (t <= crossings[-6])
    final = (t >= crossings[-2]) & (t <= end)
    swing_now = v[:, final].max(axis=1) - v[:, final].min(axis=1)
    swing_before = v[:, earlier].max(axis=1) - v[:, earlier].min(axis=1)
    if np.any(swing_now < SUSTAINED * swing_before):
        raise DoesNotSustain(f"the swing in {source} decays: the ring does not sustain in it")
    current = ((vdd - v) / r[:, None]).sum(axis=0) if supply is None else supply
    return {
        "freq_hz": measured / (end - start),
        "idd_a": float(waves.mean(t, current, start, end)),
        "swing_v": [[float(low), float(high)] for low, high in zip(v[:, window].min(axis=1), v[:, window].max(axis=1))],
    }
