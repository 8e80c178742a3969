# ----------------------------------------------------------------------------
# model.py
# Hand model of the FIA comparator
# ----------------------------------------------------------------------------

import math
import re

from scipy.optimize import brentq

from odela import kit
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

# Junction and overlap capacitance per um of device width, a round estimate
# for the integration node and the FIA source nodes until extraction
# replaces it.
DRAIN_CAP_PER_WIDTH = 1.0e-9     # F/m

# Area estimate: one contacted source or drain strip per finger edge, and a
# fraction added for guard rings, wells and spacing.
DIFFUSION_LENGTH = 0.5e-6        # m
RING_OVERHEAD    = 0.5

# Integrated gain: midpoint steps over the integration time, and passes that
# settle each switch resistance on its own source level.
INTEGRATION_STEPS = 100
SWITCH_PASSES     = 3

# ---------------------------------------------------------------- operating point record
# Threshold and drain current of one FIA half (nfet_01v8_lvt w=5 l=0.35 nf=2,
# pfet_01v8_lvt w=10 l=0.35 nf=2) at |VGS| 0.55 V, |VDS| 0.3 V, VBS 0, 27 C,
# printed by the ngspice .op decks tests/cases/fia_vth_CORNER.sp and kept in
# tests/cases/fia_vth.txt. ngspice gives the pfet threshold as a magnitude.
# Note that the kit's sf corner comes out with the faster nfet and slower pfet
# in this record, the reverse of the library's own header.

RECORD_VGS     = 0.55
RECORD_SQUARES = {"nfet": 5.0 / 0.35, "pfet": 10.0 / 0.35}

#               vth_n       id_n          vth_p       id_p
OP_RECORD = {
    "tt": (0.5387940, 4.955072e-06, 0.3362580, 3.487423e-05),
    "ss": (0.5647378, 2.719736e-06, 0.4449785, 1.417116e-05),
    "ff": (0.5130912, 8.659619e-06, 0.2266102, 6.342440e-05),
    "sf": (0.4988946, 1.067330e-05, 0.5024936, 8.202653e-06),
    "fs": (0.5787009, 2.108296e-06, 0.1633941, 7.558919e-05),
}

# ---------------------------------------------------------------- conditions
# Timing, latch noise and slope factor are starting values of the sizer,
# to be replaced by simulated figures.

DEFAULT_CONDITIONS = {
    "corner":      "tt",
    "vdd":         1.2,          # V
    "temperature": 27.0,         # C
    "vcm":         0.6,          # V, i-Vcm
    "n":           1.3,          # weak-inversion slope factor
    "t_int":       2.0e-9,       # s, integration time before regeneration
    "t_reset":     10e-9,        # s, clock low time, reservoir recharge
    "tau_latch":   150e-12,      # s, latch regeneration time constant
    "latch_noise": 2.0e-3,       # V rms, latch input-referred noise
    "dvin":        1.0e-3,       # V, differential input for the delay
    "c_load":      10e-15,       # F on each output
}

VCM_POINTS = (0.3, 0.6, 0.9)

# Integration node of each side and the devices on it
SIDES = {
    "XP": {"pmos": "MP2", "nmos": "MN2", "reset": "MXP", "latch": "MI1",
           "cx": "CXP", "cs": "CSP"},
    "XN": {"pmos": "MP1", "nmos": "MN1", "reset": "MXN", "latch": "MI2",
           "cx": "CXN", "cs": "CSN"},
}
CLOCK_SWITCHES = ("MRP", "MRN", "MSP", "MSN", "MXP", "MXN")


# ---------------------------------------------------------------- input checks

def _number(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise OdelaError(f"{label} must be a number, not {value!r}")
    return float(value)


def _positive(value, label):
    value = _number(value, label)
    if value <= 0:
        raise OdelaError(f"{label} must be positive, not {value:g}")
    return value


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
        if key in ("temperature", "vcm"):
            checked[key] = _number(checked[key], key)
        else:
            checked[key] = _positive(checked[key], key)
    if checked["temperature"] <= -KELVIN:
        raise OdelaError("temperature is below absolute zero")
    if "i0" in checked:
        checked["i0"] = _positive(checked["i0"], "i0")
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


def ekv_level(overdrive, n, u_t):
    return math.log1p(math.exp(overdrive / (2 * n * u_t))) ** 2


def _softplus(x):
    return max(x, 0.0) + math.log1p(math.exp(-abs(x)))


def _logistic(x):
    if x >= 0:
        return 1 / (1 + math.exp(-x))
    return math.exp(x) / (1 + math.exp(x))


def ekv_overdrive(level, n, u_t):
    """Overdrive that gives an EKV level, the inverse of ekv_level."""
    root = math.sqrt(_positive(level, "EKV level"))
    return (2 * _positive(n, "n") * _positive(u_t, "U_T")
            * (root + math.log(-math.expm1(-root))))


def gm_over_id(overdrive, n, u_t):
    """EKV gm/ID, 1/(n U_T) in weak inversion and 2/overdrive in strong."""
    n, u_t = _positive(n, "n"), _positive(u_t, "U_T")
    x = _number(overdrive, "overdrive") / (2 * n * u_t)
    return _logistic(x) / (_softplus(x) * n * u_t)


def triode_resistance(spec, overdrive, n, u_t):
    """Drain-source resistance at zero VDS for a device of specific current spec."""
    spec = _positive(spec, "specific current")
    n, u_t = _positive(n, "n"), _positive(u_t, "U_T")
    x = _number(overdrive, "overdrive") / (2 * n * u_t)
    return u_t / (spec * _softplus(x) * _logistic(x))


def gate_source_capacitance(device, overdrive, n, u_t):
    """Intrinsic gate-source capacitance in saturation from the EKV inversion charge.

    q is the inversion charge at the source, normalised so that the level
    is q^2 + q. The result runs from q W L Cox in weak inversion to
    2/3 W L Cox in strong inversion.
    """
    level  = ekv_level(_number(overdrive, "overdrive"), _positive(n, "n"),
                       _positive(u_t, "U_T"))
    charge = (math.sqrt(1 + 4 * level) - 1) / 2
    return (gate_capacitance(device)
            * charge * (2 * charge + 3) / (3 * (charge + 1) ** 2))


def specific_current(kind, corner, n, u_t):
    """Current per square, fitted to the recorded operating point."""
    vth_n, id_n, vth_p, id_p = OP_RECORD[corner]
    vth, current = (vth_n, id_n) if kind == "nfet" else (vth_p, id_p)
    return current / (RECORD_SQUARES[kind] * ekv_level(RECORD_VGS - vth, n, u_t))


def squares(devices):
    return sum(device["w"] / device["l"] for device in devices)


# ---------------------------------------------------------------- FIA bias

def floating_sources(sizing, vcm, given):
    """Source levels (stop, sbot) and total FIA current at the start of integration.

    Cres holds VDD across the floating domain, which settles where the NMOS
    and PMOS currents of both inverters are equal.
    """
    given = check_conditions(given)
    vcm   = _number(vcm, "vcm")
    n, vdd, corner = given["n"], given["vdd"], given["corner"]
    u_t   = thermal_voltage(given["temperature"])
    vth_n, _, vth_p, _ = OP_RECORD[corner]

    nmos = squares(fets_named(sizing, "MN1") + fets_named(sizing, "MN2"))
    pmos = squares(fets_named(sizing, "MP1") + fets_named(sizing, "MP2"))
    spec_n = specific_current("nfet", corner, n, u_t) * nmos
    spec_p = specific_current("pfet", corner, n, u_t) * pmos

    def current_n(vgs):
        return spec_n * ekv_level(vgs - vth_n, n, u_t)

    def current_p(vsg):
        return spec_p * ekv_level(vsg - vth_p, n, u_t)

    try:
        vgs_n = brentq(lambda vgs: current_n(vgs) - current_p(vdd - vgs),
                       0.0, vdd, xtol=1e-9)
    except ValueError:
        raise OdelaError(f"no balanced FIA bias at vdd {vdd:g} V")
    return vcm + (vdd - vgs_n), vcm - vgs_n, current_n(vgs_n)


def droop(i0, t_int, cres, n, u_t):
    """Source droop dVs(T) in weak inversion for a total FIA current i0."""
    for value, label in ((i0, "i0"), (t_int, "t_int"), (cres, "Cres"),
                         (n, "n"), (u_t, "U_T")):
        _positive(value, label)
    return n * u_t * math.log1p(i0 * t_int / (2 * cres * n * u_t))


# ---------------------------------------------------------------- integration node

def integration_capacitance(sizing, side):
    """Cx, Cs and the drain parasitic estimate of one side, in F.

    The kick capacitor Cs stays on the node during integration, so it
    integrates with Cx. The parasitic counts the FIA and reset drains at
    DRAIN_CAP_PER_WIDTH and the gate of the latch input device.
    """
    nets  = SIDES[side]
    cx    = mim(sizing, nets["cx"])
    cs    = mim(sizing, nets["cs"])
    drain = (fets_named(sizing, nets["pmos"]) + fets_named(sizing, nets["nmos"])
             + [fet(sizing, nets["reset"])])
    parasitic = (DRAIN_CAP_PER_WIDTH * sum(device["w"] for device in drain)
                 + gate_capacitance(fet(sizing, nets["latch"])))
    return {"cx": cx, "cs": cs, "parasitic": parasitic,
            "total": cx + cs + parasitic}


def worst_integration_capacitance(sizing):
    """The larger total of the two sides, which sets the lower gain."""
    return max((integration_capacitance(sizing, side) for side in SIDES),
               key=lambda entry: entry["total"])


def reset_levels(sizing, vdd):
    """Output level of each side after the clock kick through Cs."""
    levels = {}
    for side in SIDES:
        node = integration_capacitance(sizing, side)
        levels[side] = vdd * node["cs"] / node["total"]
    return levels


def gain(cres, dvs, n, cx_total, u_t):
    for value, label in ((cres, "Cres"), (dvs, "dVs"), (n, "n"),
                         (cx_total, "Cx total"), (u_t, "U_T")):
        _positive(value, label)
    return 2 * cres * dvs / (n * cx_total * u_t)


# ---------------------------------------------------------------- connect edge

def switch_drop(current, r_top, r_bottom):
    """Drop across MSP and MSN, which carry the whole FIA current in series."""
    return (_positive(current, "FIA current")
            * (_positive(r_top, "MSP resistance") + _positive(r_bottom, "MSN resistance")))


def reservoir_after_sharing(cres, v_res, c_top, top_rise, c_bottom, bottom_fall):
    """Reservoir voltage once it has charged the source nodes at the connect edge."""
    cres     = _positive(cres, "Cres")
    c_top    = _positive(c_top, "stop capacitance")
    c_bottom = _positive(c_bottom, "sbot capacitance")
    charge   = (c_top * _number(top_rise, "stop rise")
                + c_bottom * _number(bottom_fall, "sbot fall"))
    return _number(v_res, "reservoir voltage") - charge / cres


def stop_at_reset(vcm, vth_p, spec_p, c_stop, t_reset, n, u_t):
    """stop after the FIA PMOS has discharged it into XP and XN at VSS.

    The discharge is taken from the PMOS threshold, in weak inversion, over
    the clock low time.
    """
    n, u_t = _positive(n, "n"), _positive(u_t, "U_T")
    spread = (_positive(spec_p, "specific current") * _positive(t_reset, "t_reset")
              / (_positive(c_stop, "stop capacitance") * n * u_t))
    return _number(vcm, "vcm") + _number(vth_p, "vth_p") - n * u_t * math.log1p(spread)


def source_node_capacitance(devices, overdrive, n, u_t):
    """Gate-source and junction capacitance of the FIA devices on one source node."""
    return sum(gate_source_capacitance(device, overdrive, n, u_t)
               + DRAIN_CAP_PER_WIDTH * device["w"] for device in devices)


def _switch(sizing, name, device_type):
    device = fet(sizing, name)
    if device["type"] != device_type:
        raise OdelaError(f"{name} must be a {device_type}, the device of the operating "
                         f"point record, not a {device['type']}")
    return device


def fia_bias(sizing, given):
    """Specific currents and thresholds of the FIA devices and connect switches."""
    given = check_conditions(given)
    n, corner = given["n"], given["corner"]
    u_t = thermal_voltage(given["temperature"])
    vth_n, _, vth_p, _ = OP_RECORD[corner]
    nmos = fets_named(sizing, "MN1") + fets_named(sizing, "MN2")
    pmos = fets_named(sizing, "MP1") + fets_named(sizing, "MP2")
    top    = _switch(sizing, "MSP", "pfet_01v8_lvt")
    bottom = _switch(sizing, "MSN", "nfet_01v8_lvt")
    per_square_n = specific_current("nfet", corner, n, u_t)
    per_square_p = specific_current("pfet", corner, n, u_t)
    return {
        "n":           n,
        "u_t":         u_t,
        "vdd":         given["vdd"],
        "vth_n":       vth_n,
        "vth_p":       vth_p,
        "nmos":        nmos,
        "pmos":        pmos,
        "spec_n":      per_square_n * squares(nmos),
        "spec_p":      per_square_p * squares(pmos),
        "spec_top":    per_square_p * squares([top]),
        "spec_bottom": per_square_n * squares([bottom]),
        "t_reset":     given["t_reset"],
    }


def _domain_for_current(bias, current, vcm):
    n, u_t = bias["n"], bias["u_t"]
    overdrive_n = ekv_overdrive(current / bias["spec_n"], n, u_t)
    overdrive_p = ekv_overdrive(current / bias["spec_p"], n, u_t)
    stop = vcm + bias["vth_p"] + overdrive_p
    sbot = vcm - bias["vth_n"] - overdrive_n

    # MSP has its gate at VSS and source at rtop, MSN its gate at VDD and
    # source at rbot, so each gate drive includes that switch's own drop.
    r_top = r_bottom = 0.0
    for _ in range(SWITCH_PASSES):
        r_top = triode_resistance(bias["spec_top"], stop + current * r_top - bias["vth_p"],
                                  n, u_t)
        r_bottom = triode_resistance(bias["spec_bottom"],
                                     bias["vdd"] - sbot + current * r_bottom - bias["vth_n"],
                                     n, u_t)
    return {
        "current":     current,
        "stop":        stop,
        "sbot":        sbot,
        "domain":      stop - sbot,
        "drop":        switch_drop(current, r_top, r_bottom),
        "r_top":       r_top,
        "r_bottom":    r_bottom,
        "overdrive_n": overdrive_n,
        "overdrive_p": overdrive_p,
    }


def domain_point(bias, res, vcm):
    """FIA current and source levels for the reservoir voltage res.

    The current is the one at which the balanced NMOS and PMOS of both
    inverters and the two connect switches together take up res.
    """
    res, vcm = _number(res, "reservoir voltage"), _number(vcm, "vcm")

    def excess(log_current):
        point = _domain_for_current(bias, math.exp(log_current), vcm)
        return point["domain"] + point["drop"] - res

    try:
        log_current = brentq(excess, math.log(1e-21), math.log(1.0), xtol=1e-9)
    except ValueError:
        raise OdelaError(f"no FIA bias for a reservoir voltage of {res:g} V")
    return _domain_for_current(bias, math.exp(log_current), vcm)


def connect_edge(bias, vcm, cres):
    """Source levels before the connect edge and the reservoir voltage after it.

    Cres arrives charged to VDD, with sbot at VSS and stop discharged below
    the PMOS threshold. It then charges both source nodes to their levels at
    the shared voltage, so the shared voltage is solved for.
    """
    n, u_t = bias["n"], bias["u_t"]
    vcm = _number(vcm, "vcm")

    # The PMOS is below threshold through the reset, so only its junction counts.
    junction = sum(DRAIN_CAP_PER_WIDTH * device["w"] for device in bias["pmos"])
    stop_reset = stop_at_reset(vcm, bias["vth_p"], bias["spec_p"], junction,
                               bias["t_reset"], n, u_t)
    sbot_reset = 0.0

    def shared(res):
        point = domain_point(bias, res, vcm)
        c_top = source_node_capacitance(bias["pmos"], point["overdrive_p"], n, u_t)
        c_bottom = source_node_capacitance(bias["nmos"], point["overdrive_n"], n, u_t)
        level = reservoir_after_sharing(cres, bias["vdd"], c_top, point["stop"] - stop_reset,
                                        c_bottom, sbot_reset - point["sbot"])
        return level, c_top, c_bottom

    try:
        res = brentq(lambda res: shared(res)[0] - res, 0.0, 2 * bias["vdd"], xtol=1e-9)
    except ValueError:
        raise OdelaError("no reservoir voltage after the connect edge")
    _, c_top, c_bottom = shared(res)
    return {"stop_reset": stop_reset, "sbot_reset": sbot_reset, "res_shared": res,
            "c_stop": c_top, "c_sbot": c_bottom}


def integrate_gain(bias, vcm, res_start, cres, cx_total, t_int, steps=INTEGRATION_STEPS):
    """FIA gain integrated from the connect edge to t_int in fixed midpoint steps.

    Cres falls by the FIA current, and the gain rises by gm_n + gm_p of one
    inverter, which carries half of that current, over the node capacitance.
    """
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise OdelaError(f"step count must be a positive integer, not {steps!r}")
    cres     = _positive(cres, "Cres")
    cx_total = _positive(cx_total, "Cx total")
    step     = _positive(t_int, "t_int") / steps
    n, u_t   = bias["n"], bias["u_t"]

    res, a_v, sum_n, sum_p = _number(res_start, "reservoir voltage"), 0.0, 0.0, 0.0
    for _ in range(steps):
        start  = domain_point(bias, res, vcm)
        middle = domain_point(bias, res - start["current"] * step / (2 * cres), vcm)
        gm_id_n = gm_over_id(middle["overdrive_n"], n, u_t)
        gm_id_p = gm_over_id(middle["overdrive_p"], n, u_t)
        a_v   += (gm_id_n + gm_id_p) * middle["current"] / 2 * step / cx_total
        res   -= middle["current"] * step / cres
        sum_n += gm_id_n
        sum_p += gm_id_p

    end = domain_point(bias, res, vcm)
    return {"gain": a_v, "res_end": res, "end": end,
            "gm_id_n": sum_n / steps, "gm_id_p": sum_p / steps}


def integrated_gain(sizing, given, steps=INTEGRATION_STEPS):
    """Connect edge and integration at the conditions' i-Vcm, up to t_int."""
    given = check_conditions(given)
    bias  = fia_bias(sizing, given)
    cres  = mim(sizing, "CRES")
    node  = worst_integration_capacitance(sizing)
    edge  = connect_edge(bias, given["vcm"], cres)
    run   = integrate_gain(bias, given["vcm"], edge["res_shared"], cres, node["total"],
                           given["t_int"], steps)
    end   = run["end"]
    return {
        "t_int":       given["t_int"],
        "stop_reset":  edge["stop_reset"],
        "res_shared":  edge["res_shared"],
        "c_stop":      edge["c_stop"],
        "c_sbot":      edge["c_sbot"],
        "res":         run["res_end"],
        "domain":      end["domain"],
        "stop":        end["stop"],
        "sbot":        end["sbot"],
        "switch_drop": end["drop"],
        "current":     end["current"],
        "r_msp":       end["r_top"],
        "r_msn":       end["r_bottom"],
        "gm_id_n":     run["gm_id_n"],
        "gm_id_p":     run["gm_id_p"],
        "gain":        run["gain"],
    }


# ---------------------------------------------------------------- operating region

def saturated(vgs, vds, vth, u_t):
    return vds >= max(4 * u_t, vgs - vth)


def operating_region(v_out, sources, vth_n, vth_p, u_t):
    """Saturation of the FIA NMOS and PMOS for each i-Vcm.

    sources maps each i-Vcm to its (stop, sbot) levels. The PMOS is taken by
    magnitude, with vth_p positive.
    """
    region = {}
    for vcm, (stop, sbot) in sources.items():
        vgs_n, vds_n = vcm - sbot, v_out - sbot
        vsg_p, vsd_p = stop - vcm, stop - v_out
        region[vcm] = {
            "nmos":  saturated(vgs_n, vds_n, vth_n, u_t),
            "pmos":  saturated(vsg_p, vsd_p, vth_p, u_t),
            "vds_n": vds_n,
            "vsd_p": vsd_p,
        }
    return region


def region_at_reset(sizing, given, points=VCM_POINTS):
    """Region at each i-Vcm, saturated only where both sides are."""
    given = check_conditions(given)
    vth_n, _, vth_p, _ = OP_RECORD[given["corner"]]
    u_t = thermal_voltage(given["temperature"])
    sources = {vcm: floating_sources(sizing, vcm, given)[:2] for vcm in points}

    region = {}
    for level in reset_levels(sizing, given["vdd"]).values():
        for vcm, entry in operating_region(level, sources, vth_n, vth_p, u_t).items():
            if vcm not in region:
                region[vcm] = dict(entry)
                continue
            merged = region[vcm]
            merged["nmos"]  = merged["nmos"] and entry["nmos"]
            merged["pmos"]  = merged["pmos"] and entry["pmos"]
            merged["vds_n"] = min(merged["vds_n"], entry["vds_n"])
            merged["vsd_p"] = min(merged["vsd_p"], entry["vsd_p"])
    return region


# ---------------------------------------------------------------- noise

def fia_noise(cres, dvs, n, u_t):
    """Input-referred FIA thermal noise, V rms."""
    for value, label in ((cres, "Cres"), (dvs, "dVs"), (n, "n"), (u_t, "U_T")):
        _positive(value, label)
    return math.sqrt(Q * (n * u_t) ** 2 / (cres * dvs))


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


def fia_offset(sizing):
    """FIA offset sigma with equal gm, as both devices carry the same current."""
    sigma = {}
    for kind, prefixes in (("nfet", ("MN1", "MN2")), ("pfet", ("MP1", "MP2"))):
        first, second = (fets_named(sizing, prefix) for prefix in prefixes)
        constant = kit.avt(first[0]["type"])
        sigma[kind] = pair_sigma(constant, _area_um2(first), _area_um2(second))
    return inverter_offset(sigma["nfet"], sigma["pfet"])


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
    output load, and each kick capacitor Cs as charged to VDD by the clock.
    """
    charge = {"latch": c_load * vdd, "clock": 0.0}
    for name in _section(sizing, "device"):
        group = device_group(name)
        if group != "fia":
            charge[group] += gate_capacitance(fet(sizing, name)) * vdd
    for side in SIDES.values():
        charge["clock"] += mim(sizing, side["cs"]) * vdd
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

def evaluate(sizing, given):
    given = check_conditions(given)
    u_t   = thermal_voltage(given["temperature"])
    n     = given["n"]
    cres  = mim(sizing, "CRES")
    node  = worst_integration_capacitance(sizing)

    stop, sbot, i_start = floating_sources(sizing, given["vcm"], given)
    i0   = given.get("i0", i_start)
    dvs  = droop(i0, given["t_int"], cres, n, u_t)
    a_v  = gain(cres, dvs, n, node["total"], u_t)

    noise = {
        "fia":   fia_noise(cres, dvs, n, u_t),
        "reset": reset_noise(node["total"], a_v, given["temperature"]),
        "latch": latch_noise(given["latch_noise"], a_v),
    }
    noise["total"] = root_sum_square(*noise.values())

    offset = {"fia": fia_offset(sizing), "latch": latch_offset(sizing) / a_v}
    offset["total"] = root_sum_square(*offset.values())

    charge = switched_charge(sizing, given["vdd"], given["c_load"])

    return {
        "conditions":  given,
        "u_t":         u_t,
        "cres":        cres,
        "cx":          node,
        "stop":        stop,
        "sbot":        sbot,
        "i0":          i0,
        "dvs":         dvs,
        "gain":        a_v,
        "noise":       noise,
        "offset":      offset,
        "charge":      charge,
        "energy":      energy(given["vdd"], cres, dvs, charge["latch"], charge["clock"]),
        "delay":       delay(given["t_int"], given["tau_latch"], given["vdd"], a_v,
                             given["dvin"]),
        "area":        area(sizing),
        "reset":       reset_levels(sizing, given["vdd"]),
        "region":      region_at_reset(sizing, given),
        "integration": integrated_gain(sizing, given),
    }
