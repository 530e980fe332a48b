# ---------------------------------------------------------------------------
# predictor.py: tia_ota figures from the gm/ID tables
# ---------------------------------------------------------------------------
import math

import numpy

from drylo.errors import DryloError
from drylo.kits import get_kit
from drylo.topologies.tia_ota.plan import floorplan
from drylo.topologies.tia_ota.record import capacitance_ff, resistance_ohm


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------
# The operating point is solved along the circuit's own current paths: every
# gate voltage comes from a diode or a stack, every current from a mirror at
# its own drain voltage, and three passes settle the drain voltages.
LOAD_FARAD       = 1e-12        # test load to VSS, one side
LOAD_OHM         = 2.5e3        # half the 5 kOhm differential load
PASSES           = 3
LOOP_FREQUENCIES = tuple(10 ** (3 + 0.025 * step) for step in range(281))      # 1 kHz to 10 GHz
CAP_FACTOR       = {"ss": 1.1, "ff": 0.9}                                        # cap_wcs, cap_bcs
RES_OHM_SQUARE   = {"ss": 286.0, "ff": 234.0}                                    # res_wcs, res_bcs


class Point:
    """One device's operating point: currents in A, voltages in V, widths in um."""

    __slots__ = ("role", "current", "width", "l_um", "vgs", "vds", "vsb", "values")

    def __init__(self, role, device, current, vgs, vds, vsb, values):
        self.role    = role
        self.current = current
        self.width   = device["w_um"] * device["m"]
        self.l_um    = device["l_um"]
        self.vgs     = vgs
        self.vds     = vds
        self.vsb     = vsb
        self.values  = values

    @property
    def gm(self):
        return self.values["gm_id"] * self.current

    @property
    def gds(self):
        return self.values["gds_id"] * self.current

    @property
    def margin(self):
        return self.vds - self.values["vdsat"]

    def capacitance(self, column):
        return self.values[column] * self.width

    def noise(self, column="sid_1mhz_w"):
        return self.values[column] * self.width


class _Solver:
    """Lookups of one corner's tables by role."""

    def __init__(self, record, tables):
        kit = get_kit(record["kit"], "record")
        if not isinstance(tables, dict):
            raise DryloError("prediction", "tables", "expected the NMOS and PMOS tables of one corner")
        for kind, model in kit.MOS_MODELS.items():
            table = tables.get(kind)
            if table is None:
                raise DryloError("prediction", f"tables.{kind}", f"missing; expected the {model} table")
            if getattr(table, "device", None) != model:
                raise DryloError(getattr(table, "path", "prediction"), f"tables.{kind}",
                                 f"a table of {getattr(table, 'device', table)!r}; expected {model}")
        self.devices = record["devices"]
        self.tables  = tables
        self.guesses = {}
        self.least   = {kind: (table.grid["vds_v"][0], table.grid["vsb_v"][0]) for kind, table in tables.items()}

    def _table(self, role):
        device = self.devices[role]
        return self.tables[device["kind"]].at_finger(device["w_um"] / device["ng"])

    def _width(self, role):
        device = self.devices[role]
        return device["w_um"] * device["m"]

    # A device squeezed below the grid's least |VDS| is read there but keeps
    # its own |VDS| for its margin, so that a stack that does not fit scores
    # how far it misses instead of ending the prediction.
    def _bounds(self, role, vds, vsb):
        least_vds, least_vsb = self.least[self.devices[role]["kind"]]
        return max(vds, least_vds), max(vsb, least_vsb)

    def biased(self, role, current, vds, vsb=0.0):
        """The point of `role` carrying `current` at the given drain and body voltages."""
        device = self.devices[role]
        values = self._table(role).lookup_by("id_w", current / self._width(role), device["l_um"],
                                             *self._bounds(role, vds, vsb))
        return Point(role, device, current, values["vgs_v"], vds, vsb, values)

    def diode(self, name, role, current, vsb=0.0):
        """A diode-connected `role`, started from its last gate voltage under `name`."""
        vds = self.guesses.get(name)
        for _ in range(1 if vds else 2):
            point = self.biased(role, current, vds or 0.5, vsb)
            vds = point.vgs
        self.guesses[name] = vds
        return point

    def driven(self, role, vgs, vds, vsb=0.0):
        """The point of `role` at a given gate voltage; its current follows."""
        device = self.devices[role]
        values = self._table(role).lookup(device["l_um"], vgs, *self._bounds(role, vds, vsb))
        return Point(role, device, values["id_w"] * self._width(role), vgs, vds, vsb, values)

    def current(self, role, vgs, vds, vsb=0.0):
        """Current at voltages that may leave the grid, scaled down linearly below the least |VDS|."""
        device = self.devices[role]
        table = self._table(role)
        grid = table.grid
        vds_low = grid["vds_v"][0]
        vgs = min(max(vgs, grid["vgs_v"][0]), grid["vgs_v"][-1])
        vsb = min(max(vsb, grid["vsb_v"][0]), grid["vsb_v"][-1])
        scale = 1.0
        if vds < vds_low:
            scale, vds = max(vds, 0.0) / vds_low, vds_low
        vds = min(vds, grid["vds_v"][-1])
        return scale * table.lookup(device["l_um"], vgs, vds, vsb)["id_w"] * self._width(role)


def corner_factors(corner):
    """Capacitance factor and rppd sheet resistance of a corner name such as ss_1v08_m20c."""
    process = corner.split("_")[0]
    return CAP_FACTOR.get(process, 1.0), RES_OHM_SQUARE.get(process, 260.0)


def operating_point(record, tables, vdd):
    """Every device's point and the node voltages of one side, at the output common mode VDD/2."""
    solve = _Solver(record, tables)
    currents = record["currents_ua"]
    reference = currents["reference"] * 1e-6
    vcm = vdd / 2
    nodes = {"VBN": 0.4, "VCN": 0.5, "VCP": vdd - 0.7, "TAIL": 0.2, "FA": vdd - 0.2, "SA": 0.15,
             "GPA": vdd - 0.5, "GNA": 0.45, "ETAIL": 0.15, "VCMFB": vdd - 0.5, "VFN": 0.8, "VFP": 0.3}
    points = {}

    ref = solve.diode("XMREF", "bias_source", reference)
    ref = solve.diode("XMREF", "bias_source", reference)
    nodes["IBIAS"] = vdd - ref.vgs
    points["XMREF"] = ref

    for _ in range(PASSES):
        # NMOS bias
        points["XMBN"] = solve.driven("bias_source", ref.vgs, vdd - nodes["VBN"])
        points["XMNREF"] = solve.diode("XMNREF", "bias_sink", points["XMBN"].current)
        nodes["VBN"] = points["XMNREF"].vgs
        vbn = nodes["VBN"]

        # cascode gates
        points["XMBCN"] = solve.driven("bias_source", ref.vgs, vdd - nodes["VCN"])
        points["XMVCN"] = solve.diode("XMVCN", "cascode_bias_n", points["XMBCN"].current)
        nodes["VCN"] = points["XMVCN"].vgs
        points["XMBCP"] = solve.driven("bias_sink", vbn, nodes["VCP"])
        points["XMVCP"] = solve.diode("XMVCP", "cascode_bias_p", points["XMBCP"].current)
        nodes["VCP"] = vdd - points["XMVCP"].vgs

        # class-AB stacks
        points["XMSN"] = solve.driven("class_ab_source", ref.vgs, vdd - nodes["VFN"])
        points["XMRN1"] = solve.diode("XMRN1", "replica_output_n", points["XMSN"].current)
        points["XMRN2"] = solve.diode("XMRN2", "replica_floating_n", points["XMSN"].current,
                                       points["XMRN1"].vgs)
        nodes["VFN"] = points["XMRN1"].vgs + points["XMRN2"].vgs
        points["XMSP"] = solve.driven("class_ab_sink", vbn, nodes["VFP"])
        points["XMRP1"] = solve.diode("XMRP1", "replica_output_p", points["XMSP"].current)
        points["XMRP2"] = solve.diode("XMRP2", "replica_floating_p", points["XMSP"].current)
        nodes["VFP"] = vdd - points["XMRP1"].vgs - points["XMRP2"].vgs

        # tail and pair
        points["XMT"] = solve.driven("tail", vbn, nodes["TAIL"])
        points["XM1A"] = solve.biased("input_pair", points["XMT"].current / 2, nodes["FA"] - nodes["TAIL"],
                                      nodes["TAIL"])
        nodes["TAIL"] = vcm - points["XM1A"].vgs

        # summing branch
        points["XMNA"] = solve.driven("sink", vbn, nodes["SA"])
        branch = points["XMNA"].current
        points["XMNCA"] = solve.biased("cascode_n", branch, nodes["GNA"] - nodes["SA"], nodes["SA"])
        nodes["SA"] = nodes["VCN"] - points["XMNCA"].vgs
        _class_ab(solve, record, points, nodes, vdd, branch)
        points["XMPCA"] = solve.biased("cascode_p", branch, nodes["FA"] - nodes["GPA"], vdd - nodes["FA"])
        nodes["FA"] = nodes["VCP"] + points["XMPCA"].vgs

        # loads and the current the CMFB steers
        points["XMPFA"] = solve.driven("load_fixed", ref.vgs, vdd - nodes["FA"])
        # A fixed load above the pair and sink leaves the steered load a trickle,
        # and the CMFB window then reports the miss.
        steered = max(points["XM1A"].current + branch - points["XMPFA"].current, 1e-3 * branch)
        points["XMPSA"] = solve.biased("load_steered", steered, vdd - nodes["FA"])
        nodes["VCMFB"] = vdd - points["XMPSA"].vgs

        # CMFB error pair
        points["XMDC"] = solve.driven("error_load", points["XMPSA"].vgs, points["XMPSA"].vgs)
        points["XMET"] = solve.driven("error_tail", vbn, nodes["ETAIL"])
        sensed = points["XMDC"].current
        reference_side = points["XMET"].current - sensed
        points["XME1"] = solve.biased("error_pair", sensed, nodes["VCMFB"] - nodes["ETAIL"], nodes["ETAIL"])
        nodes["ETAIL"] = vcm - points["XME1"].vgs
    nodes["EREF"] = None
    if reference_side > 0:
        points["XMDD"] = solve.diode("XMDD", "error_load", reference_side)
        points["XME2"] = solve.biased("error_pair", reference_side, vdd - points["XMDD"].vgs - nodes["ETAIL"],
                                      nodes["ETAIL"])
        nodes["EREF"] = vdd - points["XMDD"].vgs
    return points, nodes


def _class_ab(solve, record, points, nodes, vdd, branch):
    """Output current at which the floating pair carries the summing branch's current."""
    vout = vdd / 2

    def floating(current):
        gpa = vdd - solve.biased("output_p", current, vout).vgs
        gna = solve.biased("output_n", current, vout).vgs
        through = (solve.current("floating_p", gpa - nodes["VFP"], gpa - gna)
                   + solve.current("floating_n", nodes["VFN"] - gna, gpa - gna, gna))
        return through - branch

    # Secant on log current, kept inside a bracket that halves on failure
    low, high = math.log(1e-6), math.log(5e-3)
    x0 = math.log(solve.guesses.get("output", record["currents_ua"]["output"] * 1e-6))
    x1 = x0 + 0.05
    f0, f1 = floating(math.exp(x0)), floating(math.exp(x1))
    for _ in range(30):
        if f1 == f0:
            break
        x2 = x1 - f1 * (x1 - x0) / (f1 - f0)
        if not low < x2 < high:
            x2 = (low + high) / 2
        x0, f0 = x1, f1
        x1, f1 = x2, floating(math.exp(x2))
        if f1 > 0:
            low = max(low, x1)
        else:
            high = min(high, x1)
        if abs(f1) < 1e-4 * branch:
            break
    else:
        raise DryloError("prediction", "output", "the class-AB loop found no output current")

    output = math.exp(x1)
    solve.guesses["output"] = output
    points["XMOPA"] = solve.biased("output_p", output, vout)
    points["XMONA"] = solve.biased("output_n", output, vout)
    nodes["GPA"] = vdd - points["XMOPA"].vgs
    nodes["GNA"] = points["XMONA"].vgs
    gap = nodes["GPA"] - nodes["GNA"]
    points["XMFPA"] = solve.driven("floating_p", nodes["GPA"] - nodes["VFP"], gap)
    points["XMFNA"] = solve.driven("floating_n", nodes["VFN"] - nodes["GNA"], gap, nodes["GNA"])


# ---------------------------------------------------------------------------
# Headroom and start-up
# ---------------------------------------------------------------------------
# Saturation margin |VDS| - |VDSsat| of every device that is not a diode
SATURATED = {
    "tail":                "XMT",
    "input_pair":          "XM1A",
    "load_fixed":          "XMPFA",
    "load_steered":        "XMPSA",
    "cascode_p":           "XMPCA",
    "floating_p":          "XMFPA",
    "floating_n":          "XMFNA",
    "cascode_n":           "XMNCA",
    "sink":                "XMNA",
    "output_p":            "XMOPA",
    "output_n":            "XMONA",
    "class_ab_source":     "XMSN",
    "class_ab_sink":       "XMSP",
    "error_tail":          "XMET",
    "error_pair":          "XME1",
    "bias_mirror_n":       "XMBN",
    "cascode_bias_source": "XMBCN",
    "cascode_bias_sink":   "XMBCP",
}


# The CMFB window is a share of the error tail's current, held to its own
# 10 % in headroom() and to no margin in volts.
HEADROOM_MARGINS = {"cmfb_window": 0.0}


def headroom(points, nodes):
    """Saturation margin of each stack in V, and the CMFB window; negative is violated."""
    margins = {name: points[instance].margin for name, instance in SATURATED.items()}

    # The error pair must steer the loads' current with both of its sides on.
    tail = points["XMET"].current
    share = points["XMDC"].current / tail
    margins["cmfb_window"] = min(share, 1 - share) - 0.1
    return margins


BISECTIONS = 12            # a stack's inner node to VDD / 4096


class _Branch:
    """The summing branch's two stacks in the start-up states, the input pair and CMFB off or fully on."""

    def __init__(self, solve, points, nodes, vdd):
        self.solve, self.vdd = solve, vdd
        self.vbn, self.vcp, self.vcn = nodes["VBN"], nodes["VCP"], nodes["VCN"]
        self.gate = points["XMREF"].vgs
        self.half_tail = points["XMT"].current / 2
        self.full = solve.diode("full", "error_load", points["XMET"].current).vgs
        self.gap = nodes["GPA"] - nodes["GNA"]

    def up(self, node, on):
        """Current of the loads through the PMOS cascode into the PMOS output gate at `node`."""
        solve, vdd = self.solve, self.vdd
        low, high = node, vdd
        cascode = 0.0
        for _ in range(BISECTIONS):
            fold = (low + high) / 2
            load = solve.current("load_fixed", self.gate, vdd - fold)
            if on:
                load += solve.current("load_steered", self.full, vdd - fold) - self.half_tail
            cascode = solve.current("cascode_p", fold - self.vcp, fold - node, vdd - fold)
            if load > cascode:
                low = fold
            else:
                high = fold
        return max(cascode, 0.0)

    def down(self, node):
        """Current of the NMOS cascode and sink out of the NMOS output gate at `node`."""
        solve = self.solve
        low, high = 0.0, node
        sink = 0.0
        for _ in range(BISECTIONS):
            source = (low + high) / 2
            sink = solve.current("sink", self.vbn, source)
            if solve.current("cascode_n", self.vcn - source, node - source, source) > sink:
                low = source
            else:
                high = source
        return sink

    def net_off(self, gate_p):
        """Net current into the branch, pair and CMFB off, PMOS output gate at `gate_p`."""
        return self.up(gate_p, False) - self.down(gate_p - self.gap)

    def net_on(self, gate_n):
        """Net current into the branch, pair and CMFB fully on, NMOS output gate at `gate_n`."""
        return self.up(gate_n + self.gap, True) - self.down(gate_n)


def startup(solve, points, nodes, vdd):
    """Start-up margins in uA at the operating voltage; positive where the branch turns the right way.

    Each stack's current is monotone in the node voltage, the pull-up falling
    and the pull-down rising as the node rises, so the net current at the
    operating voltage bounds it over the node's whole range. With the outputs
    at VSS the pair and the CMFB are off and the sink must win above the
    operating point. With the outputs at VDD both are fully on and the loads
    must win below it.
    """
    branch = _Branch(solve, points, nodes, vdd)
    return {"low": -branch.net_off(nodes["GPA"]) * 1e6, "high": branch.net_on(nodes["GNA"]) * 1e6}


def startup_sweep(record, tables, vdd, count=12):
    """Net current into the summing branch over the node's whole range, in uA, in both states.

    Pairs of node voltage and current: from the operating point to VDD with the
    outputs at VSS, and from VSS to the operating point with the outputs at VDD.
    """
    solve = _Solver(record, tables)
    points, nodes = operating_point(record, tables, vdd)
    branch = _Branch(solve, points, nodes, vdd)
    low, high = [], []
    for step in range(count + 1):
        above = nodes["GPA"] + (vdd - nodes["GPA"]) * step / count
        below = nodes["GNA"] * step / count
        low.append((above, branch.net_off(above) * 1e6))
        high.append((below, branch.net_on(below) * 1e6))
    return {"low": low, "high": high}


# ---------------------------------------------------------------------------
# Small-signal figures
# ---------------------------------------------------------------------------
def _crossing(magnitudes, phases, frequencies):
    """Frequency of the 0 dB crossing and the phase there, interpolated on log frequency."""
    for index in range(1, len(frequencies)):
        if magnitudes[index] < 1 <= magnitudes[index - 1]:
            a, b = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            fraction = a / (a - b)
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return math.exp(low + fraction * (high - low)), phase
    raise DryloError("prediction", "loop", "the loop gain does not cross 0 dB between 100 kHz and 10 GHz")


def _miller(omega, stage, r2, c2):
    """Output voltage per ampere into the PMOS output gate, four nodes solved at each angular frequency.

    The nodes are the PMOS output gate, the NMOS output gate, the junction of
    the Miller capacitor and its nulling resistor, and the output. The
    floating pair joins the two gates: it takes gm_fp times the PMOS gate's
    voltage from it and gm_fn times the NMOS gate's voltage back, and gives
    both to the NMOS gate.
    """
    s = 1j * omega
    across = stage["gds_f"] + s * stage["c_f"]
    gate_p = 1 / stage["r_up"] + s * (stage["c_p"] + stage["miller"] + stage["cgd_p"]) + across
    gate_n = 1 / stage["r_down"] + s * (stage["c_n"] + stage["cgd_n"]) + across
    admittance = numpy.zeros(omega.shape + (4, 4), complex)
    admittance[:, 0, 0] = gate_p + stage["gm_fp"]
    admittance[:, 0, 1] = -stage["gm_fn"] - across
    admittance[:, 0, 2] = -s * stage["miller"]
    admittance[:, 0, 3] = -s * stage["cgd_p"]
    admittance[:, 1, 0] = -stage["gm_fp"] - across
    admittance[:, 1, 1] = gate_n + stage["gm_fn"]
    admittance[:, 1, 3] = -s * stage["cgd_n"]
    admittance[:, 2, 0] = -s * stage["miller"]
    admittance[:, 2, 2] = s * stage["miller"] + 1 / stage["nulling"]
    admittance[:, 2, 3] = -1 / stage["nulling"]
    admittance[:, 3, 0] = stage["gm_p"] - s * stage["cgd_p"]
    admittance[:, 3, 1] = stage["gm_n"] - s * stage["cgd_n"]
    admittance[:, 3, 2] = -1 / stage["nulling"]
    admittance[:, 3, 3] = 1 / r2 + s * (c2 + stage["cgd_p"] + stage["cgd_n"]) + 1 / stage["nulling"]
    injected = numpy.zeros(omega.shape + (4, 1), complex)
    injected[:, 0, 0] = 1
    return numpy.linalg.solve(admittance, injected)[:, 3, 0]


def _loop(gain):
    """Magnitude and continuous phase in degrees of a loop gain, its low-frequency phase taken as 0."""
    gain = gain * (1 if gain[0].real > 0 else -1)
    return numpy.abs(gain).tolist(), numpy.degrees(numpy.unwrap(numpy.angle(gain))).tolist()


def predict(record, tables, corner, vdd, plan=None):
    """Figures of the benches' names, headroom in V and start-up currents in uA at one corner.

    `plan` is the record's floorplan, made here when not given; a study that
    predicts one record at many corners plans it once.
    """
    kit = get_kit(record["kit"], "record")
    cap_factor, sheet = corner_factors(corner)
    points, nodes = operating_point(record, tables, vdd)
    solve = _Solver(record, tables)
    plan = plan or floorplan(record)
    wiring = {net: length * kit.WIRE_FF_PER_UM * 1e-15 for net, length in plan.wires_um.items()}

    # Passives
    miller = capacitance_ff(kit, record["capacitors"]["miller"]) * 1e-15 * cap_factor
    lead = capacitance_ff(kit, record["capacitors"]["sense_lead"]) * 1e-15 * cap_factor
    nulling = resistance_ohm(kit, record["resistors"]["nulling"]) * sheet / kit.RPPD_OHM_PER_SQUARE
    sense = resistance_ohm(kit, record["resistors"]["sense"]) * sheet / kit.RPPD_OHM_PER_SQUARE

    # First stage
    pair, fixed, steered = points["XM1A"], points["XMPFA"], points["XMPSA"]
    cascode_p, cascode_n, sink = points["XMPCA"], points["XMNCA"], points["XMNA"]
    floating_p, floating_n = points["XMFPA"], points["XMFNA"]
    output_p, output_n = points["XMOPA"], points["XMONA"]
    gm1 = pair.gm
    folding = 1 / (pair.gds + fixed.gds + steered.gds)
    up = folding * (1 + cascode_p.gm / cascode_p.gds)
    down = (1 + cascode_n.gm / cascode_n.gds) / sink.gds
    r1 = up * down / (up + down)

    # Node capacitances: every terminal on the node whose other end is at AC
    # ground; a gate's share to its bulk is cgg - cgs - cgd.
    def to_bulk(point):
        return point.capacitance("cgg_w") - point.capacitance("cgs_w") - point.capacitance("cgd_w")

    c_fold = (pair.capacitance("cdb_w") + fixed.capacitance("cdb_w") + steered.capacitance("cdb_w")
              + fixed.capacitance("cgd_w") + steered.capacitance("cgd_w") + cascode_p.capacitance("cgs_w")
              + wiring["folding"])
    c_gna = (output_n.capacitance("cgs_w") + to_bulk(output_n) + cascode_n.capacitance("cdb_w")
             + cascode_n.capacitance("cgd_w") + floating_p.capacitance("cgd_w") + floating_n.capacitance("cgs_w")
             + wiring["first_stage"] / 2)
    c1 = (output_p.capacitance("cgs_w") + to_bulk(output_p) + cascode_p.capacitance("cdb_w")
          + cascode_p.capacitance("cgd_w") + floating_n.capacitance("cdb_w") + floating_n.capacitance("cgd_w")
          + floating_p.capacitance("cgs_w") + wiring["first_stage"] / 2)
    c_out = output_p.capacitance("cdb_w") + output_n.capacitance("cdb_w") + wiring["output"]

    # Second stage
    omega = 2 * math.pi * numpy.asarray(LOOP_FREQUENCIES)
    stage = {
        "r_up":    up,
        "r_down":  down,
        "c_p":     c1,
        "c_n":     c_gna,
        "miller":  miller,
        "nulling": nulling,
        "gm_p":    output_p.gm,
        "gm_n":    output_n.gm,
        "gm_fp":   floating_p.gm,
        "gm_fn":   floating_n.gm,
        "gds_f":   floating_p.gds + floating_n.gds,
        "c_f":     floating_p.capacitance("cdb_w"),
        "cgd_p":   output_p.capacitance("cgd_w"),
        "cgd_n":   output_n.capacitance("cgd_w"),
    }
    follow = floating_p.gm / floating_n.gm
    r2 = 1 / (output_p.gds + output_n.gds + 1 / LOAD_OHM + 1 / sense)
    fold_pole = cascode_p.gm / c_fold

    # The folding node shares each signal current between the PMOS cascode's
    # source and its own conductance and capacitance.
    folded = cascode_p.gm / (cascode_p.gm + 1 / folding + 1j * omega * c_fold)

    # Differential loop, unity gain
    c2 = LOAD_FARAD + c_out + lead + pair.capacitance("cgg_w")
    loop = gm1 * folded * _miller(omega, stage, r2, c2)
    magnitudes, phases = _loop(loop)
    gbw, phase = _crossing(magnitudes, phases, LOOP_FREQUENCIES)
    a0 = abs(gm1 * cascode_p.gm / (cascode_p.gm + 1 / folding) * _miller(numpy.zeros(1), stage, r2, c2)[0])

    # Common-mode loop: sense network, error pair, mirror, loads, Miller stage
    error, error_load = points["XME1"], points["XMDC"]
    mirror_node = (2 * steered.capacitance("cgg_w") + error_load.capacitance("cgg_w")
                   + error_load.capacitance("cdb_w") + error.capacitance("cdb_w"))
    mirror_pole = error_load.gm / mirror_node
    cms = error.capacitance("cgs_w")
    lead_zero = 1 / (sense * lead)
    sense_pole = 1 / (sense / 2 * (2 * lead + cms))
    steer = error.gm / 2 * steered.gm / error_load.gm
    sensed = (1 + 1j * omega / lead_zero) / (1 + 1j * omega / sense_pole) / (1 + 1j * omega / mirror_pole)
    r2_cm = 1 / (output_p.gds + output_n.gds)
    c2_cm = LOAD_FARAD + c_out
    forward = folded * _miller(omega, stage, r2_cm, c2_cm)
    cmfb = steer * sensed * forward
    magnitudes_cm, phases_cm = _loop(cmfb)
    ugf_cm, phase_cm = _crossing(magnitudes_cm, phases_cm, LOOP_FREQUENCIES)

    # Return ratio of the pair's own common-mode path with the CMFB closed
    tail = points["XMT"]
    tail_cap = tail.capacitance("cdb_w") + 2 * pair.capacitance("cdb_w")
    pair_cm = gm1 / (1 + 2 * gm1 / (tail.gds + 1j * omega * tail_cap))
    cmfb = cmfb * (1 if cmfb[0].real > 0 else -1)
    worst_return = float(numpy.max(numpy.abs(pair_cm * forward / (1 + cmfb))))

    # Noise, one side's drain currents into the summing node
    side = sum(points[name].noise() for name in ("XM1A", "XMPFA", "XMPSA", "XMNA"))
    white = sum(points[name].noise("sid_white_w") for name in ("XM1A", "XMPFA", "XMPSA", "XMNA"))
    noise = math.sqrt(2 * side) / gm1

    # Supply current as the dc bench counts it, the reference twice
    reference = points["XMREF"].current
    drawn = (reference + points["XMBN"].current + points["XMBCN"].current + points["XMBCP"].current
             + points["XMSN"].current + points["XMSP"].current
             + 2 * (fixed.current + steered.current + output_p.current) + points["XMET"].current)

    figures = {
        "loopgain.a0_db":   20 * math.log10(a0),
        "loopgain.gbw_mhz": gbw / 1e6,
        "loopgain.pm_deg":  180 + phase,
        "cmfb.pm_deg":      180 + phase_cm,
        "cmfb.ugf_mhz":     ugf_cm / 1e6,
        "cmfb.cm_return":   worst_return,
        "noise.vn_1mhz_nv": noise * 1e9,
        "dc.idd_ma":        (drawn + reference) * 1e3,
        "tia_ota.area_um2": plan.area_um2,
    }
    details = {
        "gm1_ms":          gm1 * 1e3,
        "gm2_ms":          (output_p.gm + output_n.gm * follow) * 1e3,
        "first_stage_db":  20 * math.log10(gm1 * r1),
        "output_ua":       output_p.current * 1e6,
        "flicker_share":   1 - white / side,
        "miller_pf":       miller * 1e12,
        "nulling_ohm":     nulling,
        "c1_pf":           c1 * 1e12,
        "c2_pf":           c2 * 1e12,
        "poles_mhz":       {name: pole / (2 * math.pi * 1e6) for name, pole in
                            (("folding", fold_pole), ("cmfb_mirror", mirror_pole),
                             ("cmfb_sense", sense_pole), ("cmfb_lead_zero", lead_zero))},
    }
    return {"figures": figures, "headroom_v": headroom(points, nodes),
            "startup_ua": startup(solve, points, nodes, vdd), "details": details}

