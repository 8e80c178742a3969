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

# Drain junction and overlap capacitance per um of drain width, a round
# estimate for the integration node until extraction replaces it.
DRAIN_CAP_PER_WIDTH = 1.0e-9     # F/m

# Area estimate: one contacted source or drain strip per finger edge, and a
# fraction added for guard rings, wells and spacing.
DIFFUSION_LENGTH = 0.5e-6        # m
RING_OVERHEAD    = 0.5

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
        "conditions": given,
        "u_t":        u_t,
        "cres":       cres,
        "cx":         node,
        "stop":       stop,
        "sbot":       sbot,
        "i0":         i0,
        "dvs":        dvs,
        "gain":       a_v,
        "noise":      noise,
        "offset":     offset,
        "charge":     charge,
        "energy":     energy(given["vdd"], cres, dvs, charge["latch"], charge["clock"]),
        "delay":      delay(given["t_int"], given["tau_latch"], given["vdd"], a_v,
                            given["dvin"]),
        "area":       area(sizing),
        "reset":      reset_levels(sizing, given["vdd"]),
        "region":     region_at_reset(sizing, given),
    }
