# ----------------------------------------------------------------------------
# model.py
# Hand model of the FIA comparator
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq, root

from odela import kit, lut, netlist
from odela.kit import OdelaError

# ---------------------------------------------------------------- constants
# SI units throughout, sizing values arrive in um.

Q           = 1.602176634e-19    # C
K_B         = 1.380649e-23       # J/K
KELVIN      = 273.15
UM          = 1e-6

# sw_cap_mim_ca and sw_cap_mim_dw of the nominal capacitor parameters
MIM_DENSITY = 2.0e-3             # F/m^2
MIM_EDGE    = 0.15e-6            # m, added to each of w and l

# epsrox 3.9 and toxe 4.148 nm of the lvt transistor models
COX         = 8.3e-3             # F/m^2

# Area estimate: one contacted source or drain strip per finger edge, and a
# fraction added for guard rings, wells and spacing.
DIFFUSION_LENGTH = 0.5e-6        # m
RING_OVERHEAD    = 0.5

# ---------------------------------------------------------------- conditions
# The slope factor is a starting value of the sizer. t_int None takes the
# integration time from the latch enable of the transient, and tau_latch and
# latch_noise None take the figures of the latch at regeneration. A number
# given for any of them overrides the derived figure.

DEFAULT_CONDITIONS = {
    "corner":      "tt",
    "vdd":         1.2,          # V
    "temperature": 27.0,         # C
    "vcm":         0.6,          # V, i-Vcm
    "n":           1.3,          # weak-inversion slope factor
    "t_int":       None,         # s, integration time before regeneration
    "t_reset":     10e-9,        # s, clock low time, reservoir recharge
    "tau_latch":   None,         # s, latch regeneration time constant
    "latch_noise": None,         # V rms, latch noise at its own input
    "dvin":        1.0e-3,       # V, differential input for the delay
    "c_load":      10e-15,       # F on each output
}

OVERRIDES = ("t_int", "tau_latch", "latch_noise")

VCM_POINTS = (0.3, 0.6, 0.9)

KICK_NODE = "latb"                   # the capacitors on it are charged by the clock
CLOCK_SWITCHES = ("MRP", "MRN", "MSP", "MSN", "MXP", "MXN", "MYP", "MYN")


# ---------------------------------------------------------------- input checks

_number   = kit.number
_positive = kit.positive


def conditions(**overrides):
    merged = dict(DEFAULT_CONDITIONS)
    merged.update(overrides)
    return check_conditions(merged)


def check_conditions(given):
    if not isinstance(given, dict):
        raise OdelaError("operating conditions must be a table")
    missing = [key for key in DEFAULT_CONDITIONS if key not in given]
    if missing:
        raise OdelaError(f"operating conditions lack {', '.join(missing)}")
    checked = dict(given)
    if checked["corner"] not in kit.CORNERS:
        raise OdelaError(f"unknown corner {checked['corner']!r}, "
                         f"use one of {' '.join(kit.CORNERS)}")
    for key in DEFAULT_CONDITIONS:
        if key == "corner":
            continue
        if key in OVERRIDES and checked[key] is None:
            continue
        if key in ("temperature", "vcm"):
            checked[key] = _number(checked[key], key)
        else:
            checked[key] = _positive(checked[key], key)
    if checked["temperature"] <= -KELVIN:
        raise OdelaError("temperature is below absolute zero")
    if not 0 < checked["vcm"] < checked["vdd"]:
        raise OdelaError(f"i-Vcm {checked['vcm']:g} V lies outside the "
                         f"{checked['vdd']:g} V supply")
    return checked


def _section(sizing, key):
    if not isinstance(sizing, dict) or not isinstance(sizing.get(key), dict):
        raise OdelaError(f"sizing lacks the [{key}] table")
    return sizing[key]


def fet(sizing, name):
    devices = _section(sizing, "device")
    if name not in devices or not isinstance(devices[name], dict):
        raise OdelaError(f"sizing lacks device {name}")
    entry = devices[name]
    for key in ("type", "w", "l", "nf"):
        if key not in entry:
            raise OdelaError(f"device {name} lacks {key}")
    return {
        "type": kit.device(str(entry["type"])).name,
        "w":    _positive(entry["w"], f"{name} w") * UM,
        "l":    _positive(entry["l"], f"{name} l") * UM,
        "nf":   _fingers(entry["nf"], name),
    }


def _fingers(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise OdelaError(f"{name} nf must be a positive integer, not {value!r}")
    return value


def fets_named(sizing, prefix):
    """Every device whose name is the prefix plus an optional letter suffix."""
    pattern = re.compile(rf"{prefix}[A-Z]?")
    names = sorted(name for name in _section(sizing, "device")
                   if pattern.fullmatch(name))
    if not names:
        raise OdelaError(f"sizing has no device {prefix}")
    return [fet(sizing, name) for name in names]


def mim(sizing, name):
    capacitors = _section(sizing, "capacitor")
    if name not in capacitors or not isinstance(capacitors[name], dict):
        raise OdelaError(f"sizing lacks capacitor {name}")
    entry = capacitors[name]
    for key in ("w", "l"):
        if key not in entry:
            raise OdelaError(f"capacitor {name} lacks {key}")
    return mim_capacitance(_positive(entry["w"], f"{name} w"),
                           _positive(entry["l"], f"{name} l"))


# ---------------------------------------------------------------- basic relations

def thermal_voltage(temperature=27.0):
    return K_B * (temperature + KELVIN) / Q


def mim_capacitance(w_um, l_um):
    return MIM_DENSITY * (w_um * UM + MIM_EDGE) * (l_um * UM + MIM_EDGE)


def gate_capacitance(device):
    return COX * device["w"] * device["l"]


def gain(cres, dvs, n, cx_total, u_t):
    """Weak-inversion gain 2 Cres dVs / (n Cx U_T), for comparison with the transient."""
    for value, label in ((cres, "Cres"), (dvs, "dVs"), (n, "n"),
                         (cx_total, "Cx total"), (u_t, "U_T")):
        _positive(value, label)
    return 2 * cres * dvs / (n * cx_total * u_t)


# ---------------------------------------------------------------- FIA transient on the tables
# The clock buffers, the reservoir with its switches, the FIA with its reset
# gates and the latch tail are integrated in time, with every current and
# capacitance read from the tables of odela lut. The rest of the latch is
# present only as a load, with its nodes held at their reset levels.

TABLES      = Path("build") / "lut"
FREE_NODES  = ("clkb", "clkd", "latb", "ckb", "rtop", "rbot", "stop", "sbot", "XP", "XN",
               "tail")
HIGH_NODES  = ("VDD", "lpb", "lnb")  # held at VDD, A, B, lp and ln at VSS
CLOCK_RISE  = 50e-12                 # s, 0 to VDD, as in the tran bench
TOLERANCE   = 1e-6                   # V, absolute and relative, of the integration
MAX_STEP    = 2e-12                  # s
AVERAGE_POINTS = 41                  # capacitance samples of a comparison mean
LATCH_HORIZON  = 5e-9                # s, latest latch enable looked for
INSTANCE    = re.compile(r"^X(\w+)\s+(.*?)\s+sky130_fd_pr__(\w+)\s+(.*)$")
PARAMETER   = re.compile(r"(\w+)=([-+0-9.eE]+)")
CONDUCTION  = ("id", "gm", "gds", "gmb")
FIA_SIDES   = {"XN": ("MP1", "MN1", "INP"), "XP": ("MP2", "MN2", "INN")}
OUTPUTS     = ("XP", "XN")
INPUT_SPLIT = {"INP": 0.5, "INN": -0.5}  # V per volt of dVin


_TABLES = {}


def _table(path):
    """A table read once for each file version, because every device and run reads it."""
    try:
        stamp = path.stat()
        key = (str(path.resolve()), stamp.st_mtime_ns, stamp.st_size)
    except OSError:
        return lut.load(path)
    if key not in _TABLES:
        _TABLES[key] = lut.load(path)
    return _TABLES[key]


def device_lookup(tables, kind, corner, finger, length):
    """Table lookup of one device, with conduction taken linear in 1/L between table lengths.

    odela lut interpolates every value linearly in L. Between 0.5 and 1 um
    that puts ID of pfet_01v8_lvt at L = 0.55 um 5.5% above the kit model
    (0.42 um finger, tt, VSG = VSD = 1.2 V), and the latch enable delay,
    set by MCK2P and MCK2N, early. In 1/L it comes within 1%.
    """
    path  = Path(tables) / kind / f"{corner}.npz"
    table = _table(path)
    found = lut.Lookup(table, finger, length, path)
    lengths = np.asarray(table["l"], dtype=float)
    above = int(np.searchsorted(lengths, length))
    if above == 0 or above == len(lengths) or math.isclose(lengths[above], length):
        return found

    short, long = (lut.Lookup(table, finger, lengths[k], path) for k in (above - 1, above))
    weight = (1 / length - 1 / lengths[above - 1]) / (1 / lengths[above] - 1 / lengths[above - 1])
    for name in CONDUCTION:
        k = lut.LOOKUP_VALUES.index(name)
        found.values[..., k] = (1 - weight) * short.values[..., k] + weight * long.values[..., k]
    return found


def circuit(sizing):
    """Transistors and MIM capacitors of the rendered schematic."""
    text = netlist.render(sizing, "hand model")
    devices, capacitors = [], []
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if not match:
            continue
        name, nodes, model, rest = match.groups()
        values = {key: float(value) for key, value in PARAMETER.findall(rest)}
        nodes = nodes.split()
        if model == "cap_mim_m3_1":
            capacitors.append((nodes[0], nodes[1], mim_capacitance(values["w"], values["l"])))
        else:
            devices.append({"name": name, "type": model, "nodes": nodes,
                            "finger": values["w"] / values["nf"], "l": values["l"],
                            "fingers": int(values["nf"])})
    if not devices or not capacitors:
        raise OdelaError("the rendered schematic holds no device")
    return devices, capacitors


class Transient:
    """The FIA and its clocking in time at one corner, supply and i-Vcm."""

    def __init__(self, sizing, given, tables=TABLES):
        given = check_conditions(given)
        self.vdd, self.vcm = given["vdd"], given["vcm"]
        self.t_reset = given["t_reset"]
        devices, capacitors = circuit(sizing)

        self.free = {node: index for index, node in enumerate(FREE_NODES)}
        self.devices = [device for device in devices
                        if any(node in self.free for node in device["nodes"])]
        self.lookup = lut.LookupSet(
            device_lookup(tables, device["type"], given["corner"], device["finger"], device["l"])
            for device in self.devices)
        self.column  = {name: k for k, name in enumerate(lut.LOOKUP_VALUES)}
        self.sign    = np.array([-1.0 if device["type"].startswith("pfet") else 1.0
                                 for device in self.devices])
        self.fingers = np.array([device["fingers"] for device in self.devices], dtype=float)
        self.capacitors = capacitors

        self.side = {}
        for node, (pmos, nmos, gate) in FIA_SIDES.items():
            members = [k for k, device in enumerate(self.devices)
                       if re.fullmatch(rf"({pmos}|{nmos})[A-Z]?", device["name"])
                       and device["nodes"][0] == node and device["nodes"][1] == gate]
            if not members:
                raise OdelaError(f"the schematic has no FIA device on {node}")
            self.side[node] = members

        # devices that conduct into XP or XN, the FIA and the reset gates
        self.output_paths = [j for j, device in enumerate(self.devices)
                             if device["nodes"][0] in OUTPUTS
                             or device["nodes"][2] in OUTPUTS]

        # node indices, the free nodes first and the driven ones after them
        named = {node for device in self.devices for node in device["nodes"]}
        named |= {node for top, bottom, _ in capacitors for node in (top, bottom)}
        self.driven_nodes = sorted(named - set(FREE_NODES))
        self.nodes = {node: index for index, node in
                      enumerate(FREE_NODES + tuple(self.driven_nodes))}
        self.terminals = np.array([[self.nodes[node] for node in device["nodes"]]
                                   for device in self.devices])

        # coupled terminals of the five device capacitances, forward and swapped
        drain, gate, source, bulk = self.terminals.T
        self.pairs = {
            False: (np.stack([gate, gate, drain, source, gate], axis=1),
                    np.stack([source, drain, bulk, bulk, bulk], axis=1)),
            True:  (np.stack([gate, gate, source, drain, gate], axis=1),
                    np.stack([drain, source, bulk, bulk, bulk], axis=1)),
        }
        self.size = len(self.nodes)
        self.mim_first  = np.array([self.nodes[top] for top, _, _ in capacitors])
        self.mim_second = np.array([self.nodes[bottom] for _, bottom, _ in capacitors])
        self.mim_values = np.array([value for _, _, value in capacitors])
        self.capacitance_columns = [self.column[name] for name in
                                    ("cgs", "cgd", "cdd", "css", "cgg")]

    # ------------------------------------------------ fixed nodes
    def fixed(self, node, time, clock_low):
        """Level and slope of a node that is not integrated."""
        if node in HIGH_NODES:
            return self.vdd, 0.0
        if node in ("INP", "INN"):
            return self.vcm, 0.0
        if node == "CLK" and not clock_low and time > 0:
            if time < CLOCK_RISE:
                return self.vdd * time / CLOCK_RISE, self.vdd / CLOCK_RISE
            return self.vdd, 0.0
        return 0.0, 0.0

    def level(self, node, state, time, clock_low):
        if node in self.free:
            return state[self.free[node]], 0.0
        return self.fixed(node, time, clock_low)

    def node_levels(self, state, time, clock_low):
        """Level and slope of every node, in the order of self.nodes."""
        held = np.array([self.fixed(node, time, clock_low) for node in self.driven_nodes])
        free = len(FREE_NODES)
        levels = np.empty(self.size)
        slopes = np.zeros(self.size)
        levels[:free] = state[:free]
        levels[free:], slopes[free:] = held[:, 0], held[:, 1]
        return levels, slopes

    # ------------------------------------------------ devices
    def operate(self, state, time, clock_low):
        """Terminal levels and slopes, orientation and table values of every device."""
        node_levels, node_slopes = self.node_levels(state, time, clock_low)
        levels = np.stack([node_levels[self.terminals], node_slopes[self.terminals]],
                          axis=-1)                                  # (device, terminal, 2)
        drain, gate, source, bulk = (levels[:, k, 0] * self.sign for k in range(4))

        # Source and drain swap when the drain side is the lower one, NMOS
        # sense, so the table is always read in its forward direction.
        swapped = drain < source
        low  = np.where(swapped, drain, source)
        high = np.where(swapped, source, drain)
        values = self.lookup(gate - low, high - low, low - bulk) * self.fingers[:, None]
        return levels, swapped, values

    def capacitance(self, state, time, clock_low, operated=None):
        """Node capacitance matrix at one state, and the couplings to driven nodes.

        The couplings are arrays of free node, driven node (its place in
        self.driven_nodes) and value. Every sum is taken in the order of
        devices, then capacitors, so that the figures repeat to the last bit
        those of a device-by-device assembly. A changed order moves the gain
        by up to 1e-4, because the solver's Jacobian follows the rounding.
        """
        levels, swapped, values = operated or self.operate(state, time, clock_low)
        cgs, cgd, cdd, css, cgg = (values[:, k] for k in self.capacitance_columns)
        cgs, cgd = np.maximum(cgs, 0.0), np.maximum(cgd, 0.0)
        coupled = np.stack([cgs, cgd, np.maximum(cdd - cgd, 0.0), np.maximum(css - cgs, 0.0),
                            np.maximum(cgg - cgs - cgd, 0.0)], axis=1)

        forward, reverse = self.pairs[False], self.pairs[True]
        turned = swapped[:, None]
        first  = np.concatenate([np.where(turned, reverse[0], forward[0]).ravel(),
                                 self.mim_first])
        second = np.concatenate([np.where(turned, reverse[1], forward[1]).ravel(),
                                 self.mim_second])
        value  = np.concatenate([coupled.ravel(), self.mim_values])

        # each coupling adds to its own diagonal and takes from the other's entry
        size = self.size
        index = np.stack([first * size + first, first * size + second,
                          second * size + second, second * size + first], axis=1).ravel()
        weight = np.stack([value, -value, value, -value], axis=1).ravel()
        full = np.bincount(index, weight, size * size).reshape(size, size)

        free = len(FREE_NODES)
        to_driven = (first < free) & (second >= free)
        from_driven = (second < free) & (first >= free)
        rows = np.where(to_driven, first, second)
        columns = np.where(to_driven, second, first) - free
        keep = to_driven | from_driven
        return full[:free, :free], (rows[keep], columns[keep], value[keep])

    def derivative(self, time, state, clock_low):
        """Node slopes at one state, with the capacitances of that state.

        Earlier forms of this model held each phase at the mean capacitances
        of a first pass. On the reset to the inputs that put XP at 0.39 V
        0.3 ns after the clock edge, against 0.47 V on the schematic (tt,
        i-Vcm 0.6 V). Capacitances that follow the state give the same
        figures at solver tolerances from 1e-5 to 1e-8.
        """
        operated = self.operate(state, time, clock_low)
        levels, swapped, values = operated
        matrix, driven = self.capacitance(state, time, clock_low, operated)
        # conduction leaves the higher of drain and source
        current = values[:, self.column["id"]]
        drain, source = self.terminals[:, 0], self.terminals[:, 2]
        forward = levels[:, 0, 0] >= levels[:, 2, 0]
        higher = np.where(forward, drain, source)
        lower  = np.where(forward, source, drain)

        # charge drawn through the couplings to driven nodes that move
        rows, columns, coupled = driven
        slopes = np.array([self.fixed(node, time, clock_low)[1] for node in self.driven_nodes])
        index = np.concatenate([np.stack([higher, lower], axis=1).ravel(), rows])
        weight = np.concatenate([np.stack([-current, current], axis=1).ravel(),
                                 coupled * slopes[columns]])
        into = np.bincount(index, weight, self.size)[:len(FREE_NODES)]
        return np.linalg.solve(matrix, into), values, swapped, matrix, driven

    # ------------------------------------------------ differential gain
    def _charge_rate(self, values, swapped, offsets):
        """Rate of change of the XP and XN offset charges per volt of dVin.

        Each device that conducts into XP or XN is linearised about its own
        operating point, with its higher side in NMOS sense as the drain,
        and the inputs move by half of dVin each. The reset gates therefore
        hold XP and XN at the inputs until they open.
        """
        column = self.column
        offset = dict(INPUT_SPLIT, XP=offsets[0], XN=offsets[1])
        into = dict.fromkeys(OUTPUTS, 0.0)
        for j in self.output_paths:
            drain, gate, source, bulk = (offset.get(node, 0.0) for node in self.devices[j]["nodes"])
            names = self.devices[j]["nodes"][0], self.devices[j]["nodes"][2]
            if swapped[j]:
                drain, source = source, drain
                names = names[::-1]
            row = values[j]
            current = (row[column["gm"]] * (gate - source)
                       + row[column["gds"]] * (drain - source)
                       + row[column["gmb"]] * (bulk - source))
            if names[0] in into:
                into[names[0]] -= current
            if names[1] in into:
                into[names[1]] += current
        return [into[node] for node in OUTPUTS]

    def _input_charge(self, driven):
        """Charge that the input offsets hold on XP and XN through their couplings."""
        rows = [self.free[node] for node in OUTPUTS]
        coupled_rows, columns, coupled = driven
        split = np.array([INPUT_SPLIT.get(node, 0.0) for node in self.driven_nodes])
        place = np.full(len(FREE_NODES), len(OUTPUTS))
        place[rows] = np.arange(len(OUTPUTS))
        chosen = (place[coupled_rows] < len(OUTPUTS)) & (split[columns] != 0)
        held = np.bincount(place[coupled_rows[chosen]], coupled[chosen] * split[columns[chosen]],
                           len(OUTPUTS))
        return rows, held

    def charges(self, offsets, matrix, driven):
        rows, held = self._input_charge(driven)
        return matrix[np.ix_(rows, rows)] @ np.asarray(offsets, dtype=float) - held

    def offsets(self, charges, matrix, driven):
        """XP and XN offsets per volt of dVin from their charges at one capacitance matrix."""
        rows, held = self._input_charge(driven)
        return np.linalg.solve(matrix[np.ix_(rows, rows)], np.asarray(charges) + held)

    # ------------------------------------------------ runs
    def reset(self):
        """Node levels at the end of the clock low time."""
        start = np.zeros(len(FREE_NODES))
        for node in ("clkb", "latb", "rtop", "stop", "tail"):
            start[self.free[node]] = self.vdd
        for node in OUTPUTS:
            start[self.free[node]] = self.vcm
        solved = solve_ivp(lambda time, state: self.derivative(time, state, True)[0],
                           (0.0, self.t_reset), start, method="BDF",
                           rtol=TOLERANCE, atol=TOLERANCE)
        if not solved.success:
            raise OdelaError(f"the reset phase did not integrate: {solved.message}")
        return solved.y[:, -1]

    def compare(self, t_end=None, start=None):
        """Integrate from the clock edge to t_end after its VDD/2 crossing.

        Without t_end the run ends where latb falls through VDD/2, or fails
        at LATCH_HORIZON. The XP and XN offsets are carried as charges,
        because the gates of MI1 and MI2 take a share of them as the latch
        inputs turn on while latb falls, and an offset carried as a voltage
        would not follow that. The mean capacitances over the run are held
        afterwards for the node figures.
        """
        start = self.reset() if start is None else start

        def rate(time, state):
            change, values, swapped, matrix, driven = self.derivative(time, state[:-2], False)
            offsets = self.offsets(state[-2:], matrix, driven)
            return np.concatenate([change, self._charge_rate(values, swapped, offsets)])

        latb = self.free["latb"]

        def enable(time, state):
            return state[latb] - self.vdd / 2
        enable.direction = -1
        enable.terminal  = t_end is None

        # the reset leaves XP - XN at dVin
        matrix, driven = self.capacitance(start, 0.0, False)
        held = self.charges([INPUT_SPLIT["INP"], INPUT_SPLIT["INN"]], matrix, driven)

        edge = CLOCK_RISE / 2
        end  = LATCH_HORIZON if t_end is None else _positive(t_end, "t_int")
        solved = solve_ivp(rate, (0.0, edge + end), np.concatenate([start, held]),
                           method="BDF", rtol=TOLERANCE, atol=TOLERANCE, dense_output=True,
                           max_step=MAX_STEP, events=enable)
        if not solved.success:
            raise OdelaError(f"the comparison phase did not integrate: {solved.message}")
        self.average(solved)
        return Trajectory(self, solved, edge)

    def average(self, solved):
        """Hold the mean capacitance matrix over a comparison at AVERAGE_POINTS times."""
        times = np.linspace(solved.t[0], solved.t[-1], AVERAGE_POINTS)
        self.matrix = sum(self.capacitance(solved.sol(time)[:len(FREE_NODES)], time, False)[0]
                          for time in times) / len(times)


class Trajectory:
    """Node levels, currents and gain of one integrated comparison."""

    def __init__(self, transient, solved, edge):
        self.transient = transient
        self.solved    = solved
        self.edge      = edge
        crossings = solved.t_events[0]
        self.latch_enable = float(crossings[0] - edge) if len(crossings) else None

    def at(self, t_int):
        """Figures at t_int after the clock edge."""
        transient, free, column = self.transient, self.transient.free, self.transient.column
        time  = self.edge + t_int
        state = self.solved.sol(time)
        nodes = {node: float(state[index]) for node, index in free.items()}
        operated = transient.operate(state[:-2], time, False)
        _, swapped, values = operated
        matrix, driven = transient.capacitance(state[:-2], time, False, operated)
        offsets = transient.offsets(state[-2:], matrix, driven)

        pmos = [j for j in transient.side["XN"] + transient.side["XP"]
                if transient.sign[j] < 0]
        nmos = [j for j in transient.side["XN"] + transient.side["XP"]
                if transient.sign[j] > 0]
        current = float(sum(values[j, column["id"]] for j in pmos))
        return {
            "t_int":       t_int,
            "gain":        float(offsets[0] - offsets[1]),
            "nodes":       nodes,
            "res":         nodes["rtop"] - nodes["rbot"],
            "domain":      nodes["stop"] - nodes["sbot"],
            "xcm":         (nodes["XP"] + nodes["XN"]) / 2,
            "switch_drop": nodes["rtop"] - nodes["stop"] + nodes["sbot"] - nodes["rbot"],
            "current":     current,
            "gm_id_n":     _ratio(values, nmos, column),
            "gm_id_p":     _ratio(values, pmos, column),
            "saturated_n": all(not swapped[j] and _saturated(values[j], column, transient,
                                                            j, state[:-2]) for j in nmos),
            "saturated_p": all(not swapped[j] and _saturated(values[j], column, transient,
                                                            j, state[:-2]) for j in pmos),
        }


def integration(sizing, given, tables=TABLES):
    """Reset, connect edge and integration at the conditions' corner and i-Vcm.

    The figures are taken at t_int, or at the latch enable of the transient
    when t_int is None.
    """
    given     = check_conditions(given)
    transient = Transient(sizing, given, tables)
    start     = transient.reset()
    run       = transient.compare(given["t_int"], start)
    t_int     = given["t_int"]
    if t_int is None:
        if run.latch_enable is None:
            raise OdelaError(f"latb did not fall within {LATCH_HORIZON * 1e9:g} ns "
                             "of the clock edge")
        t_int = run.latch_enable

    figures = run.at(t_int)
    middle  = run.at(t_int / 2)
    figures["gm_over_i"] = middle["gm_id_n"] + middle["gm_id_p"]
    free    = transient.free
    res_start = start[free["rtop"]] - start[free["rbot"]]
    figures.update({
        "latch_enable": run.latch_enable,
        "stop_reset":   float(start[free["stop"]]),
        "sbot_reset":   float(start[free["sbot"]]),
        "res_start":    float(res_start),
        "dvs":          float((res_start - figures["res"]) / 2),
        "cx":           float(transient.matrix[free["XN"], free["XN"]]),
    })
    return figures


def _ratio(values, members, column):
    current = sum(values[j, column["id"]] for j in members)
    return float(sum(values[j, column["gm"]] for j in members) / current) if current > 0 \
        else float("nan")


def _saturated(row, column, transient, j, state):
    drain, _, source, _ = (transient.level(node, state, 0.0, False)[0]
                           for node in transient.devices[j]["nodes"])
    return abs(drain - source) >= row[column["vdsat"]]


# ---------------------------------------------------------------- latch at regeneration
# The latch is taken at its balanced point with the head on and both inputs
# at the FIA output level of the latch enable. The output buffers' first
# inverters load lp and ln, and the reset devices are off.

LATCH_DEVICES = ("MH", "MI1", "MI2", "MLPP", "MLPN", "MLNP", "MLNN",
                 "MRA", "MRB", "MRLP", "MRLN", "MB1PP", "MB1PN", "MB1NP", "MB1NN")
LATCH_UNKNOWNS = ("tail", "A", "lp", "lpb")           # B, ln and lnb mirror A, lp and lpb
LATCH_MIRROR   = {"B": "A", "ln": "lp", "lnb": "lpb"}
LATCH_SOLVE    = 1e-9                                 # A, current balance of the solution


def drain_noise(tables, kind, corner, finger, length):
    """Thermal drain noise density of one finger over (VSB, VDS, VGS), A^2/Hz.

    The table's density is mixed per unit width between table widths and in
    1/L between table lengths, as the conduction of device_lookup is.
    """
    path  = Path(tables) / kind / f"{corner}.npz"
    table = _table(path)
    lengths, widths = (np.asarray(table[axis], dtype=float) for axis in ("l", "w"))

    def weights(axis, value, label, inverse=False):
        index, weight = lut._bracket(axis, value, label, path)
        if inverse and weight:
            low, high = axis[index], axis[index + 1]
            weight = (1 / value - 1 / low) / (1 / high - 1 / low)
        upper = min(index + 1, len(axis) - 1)
        return [(index, 1 - weight), (upper, weight)]

    plane = 0
    for li, lw in weights(lengths, length, "length", inverse=True):
        for wi, ww in weights(widths, finger, "finger width"):
            if lw * ww:
                plane = plane + lw * ww * table["sth"][li, wi] / widths[wi]
    axes = tuple(np.asarray(table[axis], dtype=float) for axis in ("vsb", "vds", "vgs"))
    grid = RegularGridInterpolator(axes, plane * finger)

    def density(vsb, vds, vgs):
        point = [min(max(value, axis[0]), axis[-1]) for value, axis in zip((vsb, vds, vgs), axes)]
        return float(grid(point)[0])
    return density


class Latch:
    """The latch of the rendered schematic at its balanced point."""

    def __init__(self, sizing, given, tables=TABLES):
        given = check_conditions(given)
        self.vdd = given["vdd"]
        devices, _ = circuit(sizing)
        named = {device["name"]: device for device in devices}
        missing = [name for name in LATCH_DEVICES if name not in named]
        if missing:
            raise OdelaError(f"the schematic has no latch device {', '.join(missing)}")
        self.devices = [named[name] for name in LATCH_DEVICES]
        self.index   = {name: j for j, name in enumerate(LATCH_DEVICES)}
        self.lookup  = lut.LookupSet(
            device_lookup(tables, device["type"], given["corner"], device["finger"], device["l"])
            for device in self.devices)
        self.noise   = [drain_noise(tables, device["type"], given["corner"], device["finger"],
                                    device["l"]) for device in self.devices]
        self.column  = {name: k for k, name in enumerate(lut.LOOKUP_VALUES)}
        self.sign    = np.array([-1.0 if device["type"].startswith("pfet") else 1.0
                                 for device in self.devices])
        self.fingers = np.array([device["fingers"] for device in self.devices], dtype=float)

    def levels(self, unknowns, xcm):
        found = {"VDD": self.vdd, "VSS": 0.0, "latb": 0.0, "XP": xcm, "XN": xcm}
        found.update(zip(LATCH_UNKNOWNS, unknowns))
        found.update({node: found[mirror] for node, mirror in LATCH_MIRROR.items()})
        return found

    def operate(self, found):
        """Orientation, table values and drain noise of every device."""
        terminals = np.array([[found[node] for node in device["nodes"]]
                              for device in self.devices])
        drain, gate, source, bulk = (terminals[:, k] * self.sign for k in range(4))
        swapped = drain < source
        low  = np.where(swapped, drain, source)
        high = np.where(swapped, source, drain)
        vgs, vds, vsb = gate - low, high - low, low - bulk
        values = self.lookup(vgs, vds, vsb) * self.fingers[:, None]
        noise  = np.array([density(vsb[j], vds[j], vgs[j])
                           for j, density in enumerate(self.noise)]) * self.fingers
        return terminals, swapped, values, noise

    def currents(self, found):
        """Current into each node of LATCH_UNKNOWNS."""
        terminals, _, values, _ = self.operate(found)
        into = dict.fromkeys(found, 0.0)
        for j, device in enumerate(self.devices):
            drain, _, source, _ = device["nodes"]
            higher, lower = ((drain, source) if terminals[j, 0] >= terminals[j, 2]
                             else (source, drain))
            into[higher] -= values[j, self.column["id"]]
            into[lower]  += values[j, self.column["id"]]
        return np.array([into[node] for node in LATCH_UNKNOWNS])

    def capacitance(self, found):
        """Nodal capacitance matrix over every node of the latch, and its node order."""
        nodes = sorted(found)
        place = {node: k for k, node in enumerate(nodes)}
        terminals, swapped, values, _ = self.operate(found)
        matrix = np.zeros((len(nodes), len(nodes)))
        column = self.column
        for j, device in enumerate(self.devices):
            drain, gate, source, bulk = (place[node] for node in device["nodes"])
            if swapped[j]:
                drain, source = source, drain
            row = values[j]
            cgs, cgd = max(row[column["cgs"]], 0.0), max(row[column["cgd"]], 0.0)
            for first, second, value in (
                    (gate, source, cgs), (gate, drain, cgd),
                    (drain, bulk, max(row[column["cdd"]] - cgd, 0.0)),
                    (source, bulk, max(row[column["css"]] - cgs, 0.0)),
                    (gate, bulk, max(row[column["cgg"]] - cgs - cgd, 0.0))):
                matrix[first, first] += value
                matrix[second, second] += value
                matrix[first, second] -= value
                matrix[second, first] -= value
        return matrix, place

    def regeneration(self, xcm, temperature=27.0):
        """Time constant and input-referred noise of the latch, with inputs at xcm.

        tau is the differential capacitance of lp over the transconductance
        of the cross-coupled pair on it, with A, B and the tail held by the
        head and input devices in triode. The drain noise of the conducting
        devices of one branch is referred to the input through the gm of an
        input device that steers the branch current in saturation, over the
        noise bandwidth 1/(4 tau) of regeneration, and both branches add.
        The head's noise is common to both branches and is left out.
        """
        found = self.balance(xcm)
        _, _, values, noise = self.operate(found)
        matrix, place = self.capacitance(found)
        column = self.column
        lp, ln = place["lp"], place["ln"]
        capacitance = matrix[lp, lp] - matrix[lp, ln]

        pmos, nmos = self.index["MLPP"], self.index["MLNP"]
        cross = (values[pmos, column["gm"]] + values[nmos, column["gm"]]
                 - values[pmos, column["gds"]] - values[nmos, column["gds"]])
        if cross <= 0:
            raise OdelaError("the cross-coupled pair has no gain at the balanced latch")
        tau = capacitance / cross

        steering = self.steering(found, values[self.index["MI1"], column["id"]])
        branch = sum(noise[self.index[name]] for name in ("MLPP", "MLNP")) + steering["noise"]
        input_noise = math.sqrt(2 * branch / (4 * tau)) / steering["gm"]
        return {"levels": found, "capacitance": capacitance, "gm_cross": cross, "tau": tau,
                "gm_input": steering["gm"], "branch_noise": branch,
                "input_noise": input_noise}

    def steering(self, found, current):
        """gm and drain noise of MI1 carrying current in saturation at VSD = VDD/2."""
        j = self.index["MI1"]
        device = self.devices[j]
        vsb = found[device["nodes"][3]] - found[device["nodes"][2]]
        vds = self.vdd / 2
        count = len(self.devices)

        def conduct(vgs):
            gates = np.where(np.arange(count) == j, vgs, 0.0)
            return self.lookup(gates, np.full(count, vds), np.full(count, vsb))[j] \
                * self.fingers[j]

        def excess(vgs):
            return conduct(vgs)[self.column["id"]] - current

        if excess(self.vdd) <= 0 or excess(0.0) >= 0:
            raise OdelaError("the latch input device cannot carry the branch current")
        vgs = brentq(excess, 0.0, self.vdd, xtol=1e-6)
        return {"vgs": vgs, "gm": float(conduct(vgs)[self.column["gm"]]),
                "noise": self.noise[j](vsb, vds, vgs) * self.fingers[j]}

    def balance(self, xcm):
        """Node levels of the balanced latch, with both inputs at xcm."""
        start = [self.vdd, self.vdd, self.vdd / 2, self.vdd / 2]
        solved = root(lambda unknowns: self.currents(self.levels(unknowns, xcm)) * 1e6,
                      start, method="hybr")
        found = self.levels(solved.x, xcm)
        if not solved.success or np.max(np.abs(self.currents(found))) > LATCH_SOLVE:
            raise OdelaError(f"the latch found no balanced point with its inputs at "
                             f"{xcm:.3f} V: {solved.message}")
        return found


# ---------------------------------------------------------------- noise

def fia_noise(cres, dvs, gm_over_i):
    """Input-referred FIA thermal noise, V rms.

    Each inverter carries the shot noise of both its devices, 2q(Ip + In) =
    4qI, on a branch current I that draws Cres dVs from each reservoir plate
    over the integration, and both inputs add. That gives sigma^2 =
    4q / ((gm/I)^2 Cres dVs), four times the weak-inversion form
    q (n U_T)^2 / (Cres dVs), which read half the noise bench with only the
    FIA sources on (runs/noise_model.md). gm/I is the inverter's, gm of
    both devices over the branch current.
    """
    for value, label in ((cres, "Cres"), (dvs, "dVs"), (gm_over_i, "gm/I")):
        _positive(value, label)
    return math.sqrt(4 * Q / (gm_over_i ** 2 * cres * dvs))


def reset_noise(cx_total, a_v, temperature=27.0):
    _positive(cx_total, "Cx total")
    _positive(a_v, "gain")
    return math.sqrt(K_B * (temperature + KELVIN) / cx_total) / a_v


def latch_noise(latch_input_noise, a_v):
    _positive(a_v, "gain")
    return _positive(latch_input_noise, "latch noise") / a_v


def root_sum_square(*terms):
    return math.sqrt(sum(term * term for term in terms))


# ---------------------------------------------------------------- offset

def pair_sigma(avt_vum, area_1_um2, area_2_um2):
    """Threshold difference of two devices, V. A_VT in V*um, areas in um^2."""
    _positive(avt_vum, "A_VT")
    return avt_vum * math.sqrt(1 / _positive(area_1_um2, "device area")
                               + 1 / _positive(area_2_um2, "device area"))


def inverter_offset(sigma_n, sigma_p, gm_n=1.0, gm_p=1.0):
    """Input offset of the inverter pair, weighting each mismatch by its gm."""
    _positive(gm_n, "gm_n")
    _positive(gm_p, "gm_p")
    return math.hypot(gm_n * sigma_n, gm_p * sigma_p) / (gm_n + gm_p)


def _area_um2(devices):
    return sum(device["w"] * device["l"] for device in devices) / UM ** 2


def fia_offset(sizing, gm_n=1.0, gm_p=1.0):
    """FIA offset sigma, each pair's mismatch weighted by its gm."""
    sigma = {}
    for kind, prefixes in (("nfet", ("MN1", "MN2")), ("pfet", ("MP1", "MP2"))):
        first, second = (fets_named(sizing, prefix) for prefix in prefixes)
        constant = kit.avt(first[0]["type"])
        sigma[kind] = pair_sigma(constant, _area_um2(first), _area_um2(second))
    return inverter_offset(sigma["nfet"], sigma["pfet"], gm_n, gm_p)


def latch_offset(sizing):
    first, second = fet(sizing, "MI1"), fet(sizing, "MI2")
    return pair_sigma(kit.avt(first["type"]), _area_um2([first]), _area_um2([second]))


# ---------------------------------------------------------------- energy, delay, area

def device_group(name):
    if re.fullmatch(r"M[PN][12][A-Z]?", name):
        return "fia"
    if name.startswith("MCK") or name in CLOCK_SWITCHES:
        return "clock"
    return "latch"


def switched_charge(sizing, vdd, c_load):
    """Charge drawn from VDD for the latch and outputs, and for the clock.

    Every non-FIA gate is taken as charged once per decision, with one
    output load, and every capacitor on latb (CXP, CXN, CSP and CSN) as
    charged to VDD by latb while the reset gates hold its other plate at
    the input.
    """
    charge = {"latch": c_load * vdd, "clock": 0.0}
    for name in _section(sizing, "device"):
        group = device_group(name)
        if group != "fia":
            charge[group] += gate_capacitance(fet(sizing, name)) * vdd
    _, capacitors = circuit(sizing)
    for top, bottom, value in capacitors:
        if KICK_NODE in (top, bottom):
            charge["clock"] += value * vdd
    return charge


def energy(vdd, cres, dvs, latch_charge, clock_charge):
    return vdd * (2 * cres * dvs + latch_charge + clock_charge)


def delay(t_int, tau_latch, vdd, a_v, dvin):
    """Clock to output. Regeneration time is zero once the gained input exceeds VDD/2."""
    ratio = vdd / (2 * _positive(a_v, "gain") * _positive(dvin, "dVin"))
    return t_int + tau_latch * max(0.0, math.log(ratio))


def device_area(device):
    strips = device["nf"] + 1
    return (device["w"] * device["l"]
            + strips * device["w"] / device["nf"] * DIFFUSION_LENGTH)


def area(sizing):
    devices = sum(device_area(fet(sizing, name)) for name in _section(sizing, "device"))
    mims    = sum(mim(sizing, name) / MIM_DENSITY for name in _section(sizing, "capacitor"))
    return (devices + mims) * (1 + RING_OVERHEAD)


# ---------------------------------------------------------------- full evaluation

def evaluate(sizing, given, tables=TABLES, points=VCM_POINTS):
    """Every figure at the conditions, with the operating region at each i-Vcm of points."""
    given = check_conditions(given)
    u_t   = thermal_voltage(given["temperature"])
    n     = given["n"]
    cres  = mim(sizing, "CRES")

    # every device and capacitor is checked here, before the transient
    size   = area(sizing)
    charge = switched_charge(sizing, given["vdd"], given["c_load"])

    flow  = integration(sizing, given, tables)
    a_v   = _positive(flow["gain"], "transient gain")
    dvs   = _positive(flow["dvs"], "source droop")
    cx    = flow["cx"]

    # latch at regeneration, with its inputs where the integration left them
    latch = Latch(sizing, given, tables).regeneration(flow["xcm"])
    tau_latch   = latch["tau"] if given["tau_latch"] is None else given["tau_latch"]
    latch_input = (latch["input_noise"] if given["latch_noise"] is None
                   else given["latch_noise"])

    noise = {
        "fia":   fia_noise(cres, dvs, flow["gm_over_i"]),
        "reset": reset_noise(cx, a_v, given["temperature"]),
        "latch": latch_noise(latch_input, a_v),
    }
    noise["total"] = root_sum_square(*noise.values())

    gm_n = flow["gm_id_n"] * flow["current"]
    gm_p = flow["gm_id_p"] * flow["current"]
    offset = {"fia": fia_offset(sizing, gm_n, gm_p), "latch": latch_offset(sizing) / a_v}
    offset["total"] = root_sum_square(*offset.values())

    region = {}
    for vcm in points:
        point = flow if math.isclose(vcm, given["vcm"]) else \
            integration(sizing, dict(given, vcm=vcm), tables)
        region[vcm] = {"nmos": point["saturated_n"], "pmos": point["saturated_p"],
                       "gain": point["gain"], "xcm": point["xcm"]}

    return {
        "conditions":  given,
        "u_t":         u_t,
        "cres":        cres,
        "cx":          cx,
        "dvs":         dvs,
        "gain":        a_v,
        "gain_weak":   gain(cres, dvs, n, cx, u_t),
        "noise":       noise,
        "offset":      offset,
        "charge":      charge,
        "energy":      energy(given["vdd"], cres, dvs, charge["latch"], charge["clock"]),
        "delay":       delay(flow["t_int"], tau_latch, given["vdd"], a_v, given["dvin"]),
        "tau_latch":   tau_latch,
        "latch_input_noise": latch_input,
        "latch":       latch,
        "area":        size,
        "region":      region,
        "integration": flow,
    }
