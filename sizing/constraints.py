# ----------------------------------------------------------------------------
# constraints.py  geometric program of the regulator core
# ----------------------------------------------------------------------------
import dataclasses
import math

import numpy as np

from sizing import characterise, gp, measure
from sizing.gp import Constraint, condense, monomial, variable
from sizing.monomial import REGIONS

BETA = 0.5
VREF = characterise.VREF
VOUT = characterise.VOUT
REFERENCE_SOURCE = 10e3     # the tester's reference source, in series with the soft-start
BODY = 0.38                 # gmb / gm of a PMOS whose well sits on VBAT (0.30 to 0.42 in the model's runs)
SINK_WIDTH = 4.0            # um, for the sense and bias sinks' gds
SINK_VSG = 1.0              # V below VBAT, where those sinks' drains sit
CASCODE_VSD = 0.9           # the sense cascode's VSD, sense drain to the sense diode
PAIR_WELL_SHARE = 0.17      # the pair's gate-to-well share of its gate capacitance, as above
RD_WIDTH = measure.RD_UNIT[0]
# Rd's own capacitance to its body per kohm at tt, spread along it
RD_C_PER_KOHM = ((characterise.RPPD_AREA_C * RD_WIDTH + 2 * characterise.RPPD_EDGE_C)
                 / (characterise.RPPD_SHEET / RD_WIDTH) * 1e3)
LOADS = {"idle": 0.0, "full": 10e-3}
CLOADS = (50e-12, 200e-12)
TWO_PI = 2 * math.pi

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
UGF_IDLE_MAX = 300e3
UGF_FULL_MIN = 1.6e6
P2_RATIO = 2.5
POLE_RATIO = 10.0
# The n1 pole cannot reach 10 x UGF at 10 mA while the doublet zero stays
# below 0.1 x UGF at no load with Cd <= 50 pF and the drawn n1 wiring (Cd
# over C(n1) would need to exceed 100 times the UGF spread, about 2500), so
# it is held at 3 x UGF and the phase-margin rows carry its lag.
N1_POLE_RATIO = 3.0
# The doublet zero's lag is in the phase-margin rows. Its bound was 0.1 x
# UGF; Rd Cd must now also fall fast enough for the start-up row at 10 mA,
# and on the transistors the zero at 0.12 of the lowest no-load UGF (Cd 25
# pF) costs 1.9 degrees of margin against 0.06 (design notes, on start-up
# under load).
ZERO_RATIO = 0.15
PHASE_TARGET = 55.0
GAIN_RATIO = 100.0
REJECTION_1K = 10 ** (-41 / 20)
REJECTION_100K = 10 ** (-23 / 20)
QUIESCENT_MAX = 120e-6
SATURATION_MARGIN = 0.15
GATE_LOW = 0.3
START_CHARGE_MAX = 20e-3
# Start-up under load. BIAS_OK lets the soft-start go when VBAT reaches
# RELEASE_VBAT on the 10 us ramp (1.64 V at slow_hot, 2.2 V, in the startup
# bench), and the row reads the output 20 us after the ramp starts. At 10 mA
# Cd must take up its load voltage through Rd, which stage 1 drives with an
# input error of that voltage over gm1 Rd, falling with Rd Cd, and the
# soft-started reference still lags VREF. Their sum at the output is held to
# START_ERROR_MAX, two thirds of the row's 36 mV, the rest kept for offset
# and layout.
START_SAMPLE = 20e-6
RAMP_TIME = 10e-6
RELEASE_VBAT = 1.64
START_ERROR_MAX = 24e-3
CD_MAX = 50.0
DRIVE_ERROR = 0.16
SHARE_LOW = 1.1
# The replica's fixed source xmrf over xm7's no-load current, so that nrep
# meets n1 at no load
REPLICA_NO_LOAD = 1.0
# Peak return ratio at xm7r's gate, 10 mA, 0.5 dB inside the row's -6 dB
INNER_RETURN_MAX = 10 ** (-6.5 / 20)

# Input offset, one sigma, against three sigma of twice the offset in 13 mV
OFFSET_SIGMA_MAX = 2.2e-3
AVT = {"sg13_hv_nmos": 7.0e-3, "sg13_hv_pmos": 4.5e-3}

# arctan(x) ~ 0.8055 x^0.7886, from "Stability and PSR Models for Design
# Optimization of Capacitor-less LDO Regulators", section III.2, eq. 23. It
# dips 0.5 % below arctan near x = 0.6, so the lag bound scales it up by
# ATAN_GUARD and then lies above arctan for every x.
ATAN_COEFFICIENT = 0.8055
ATAN_EXPONENT = 0.7886
ATAN_GUARD = 1.006


def settling_time(vbat):
    """Time from the soft-start's release to the start-up row's sample (s)."""
    return START_SAMPLE - RAMP_TIME * RELEASE_VBAT / vbat


def softstart_lag(settle, resistance, capacitance):
    """Output short of 1.20 V from the soft-started reference at the sample (V)."""
    return VREF / BETA * math.exp(-settle / (resistance * capacitance))


def start_error(e, vbat):
    """Output short of 1.20 V at the start-up row's sample (V): Cd's charge
    through Rd, driven by stage 1 and falling with Rd Cd, and the soft-start's lag."""
    settle = settling_time(vbat)
    doublet = e["doublet_v"] / (BETA * e["gm1"] * e["rd"]) * math.exp(-settle / (e["rd"] * e["cd"]))
    return max(doublet, 0.0) + softstart_lag(settle, 1 / e["g_ref"], e["c_ref"])


def atan_monomial(x):
    return ATAN_COEFFICIENT * x ** ATAN_EXPONENT


def atan_bound(x):
    return ATAN_GUARD * ATAN_COEFFICIENT * x ** ATAN_EXPONENT


# ----------------------------------------------------------------------------
# Variables
# ----------------------------------------------------------------------------
# Units: um, pF, kohm, uA. i1 is the fixed part of the tail reference at tt,
# a1 and a2 the shares of the sense current in the tail and load references,
# and r the load reference's copy of the tail copy (xmcm over xmcd). Cr equals Cc.
DESIGN_BOUNDS = {
    "w_pass": (1000.0, 3000.0), "l_pass": (0.45, 0.6),
    "w1": (2.0, 200.0), "l1": (1.0, 4.0), "w3": (1.0, 100.0), "l3": (1.0, 4.0),
    "w6": (1.0, 100.0), "l6": (0.5, 4.0), "w7": (1.0, 100.0), "l7": (0.5, 4.0),
    "cc": (5.0, 15.0), "cd": (1.0, CD_MAX), "rd": (20.0, 5000.0), "cf": (0.3, 8.0),
    "i1": (0.25, 10.0), "a1": (0.005, 1.0), "a2": (0.005, 1.0), "r": (1.0, 2.0),
}
STATE_BOUNDS = (1e-4, 1e4)


@dataclasses.dataclass
class Point:
    """Operating conditions and measured ratios of one corner."""
    name: str
    vbat: float
    temp: float
    rd_scale: float       # rppd over its tt value
    cap_scale: float      # cmim over its typical density
    bias_scale: float     # reference current over tt
    divider_current: float
    sense: dict           # load -> sense over array current
    mirrors: dict         # (name, load) -> measured over width ratio
    fixed: dict           # quantities of devices the sizing does not set


def k(value):
    return gp.Posynomial.constant(value)


# ----------------------------------------------------------------------------
# Device monomials
# ----------------------------------------------------------------------------
class Devices:
    """Monomial device quantities from the fits of one point.

    calibration holds, per device, load and quantity, the table value over
    the fit at the last design point; it scales the fit's coefficient, so
    the program sees the table exactly there and the fit's slopes around it.
    """

    def __init__(self, fits, point, calibration=None):
        self.fits = fits
        self.point = point
        self.calibration = calibration or {}

    def value(self, region, quantity, w, l, current, vds):
        """The fit as a number; w, l in um and current in uA."""
        return self.fits[(region, self.point, quantity)](w=w, l=l, i=current * 1e-6, vds=vds)

    def __call__(self, region, quantity, w, l, current, vds, label=None):
        """w, l in um and current in uA, each a monomial or a number."""
        fit = self.fits[(region, self.point, quantity)]
        e = fit.exponents
        scale = self.calibration.get((label, self.point, region.rsplit("_", 1)[1], quantity), 1.0)
        w, l, current = (x if isinstance(x, gp.Posynomial) else k(x) for x in (w, l, current))
        return (monomial(scale * fit.coefficient * vds ** e["vds"] * 1e-6 ** e["i"], {})
                * w ** e["w"] * l ** e["l"] * current ** e["i"])


def state(name, point, load=None):
    return variable(f"{name}[{point}{'/' + load if load else ''}]")


# ----------------------------------------------------------------------------
# Branch currents
# ----------------------------------------------------------------------------
def stage_currents(point, load):
    """Sense, tail and load currents (uA) as posynomials in i1, a1, a2 and r."""
    # The sense finger keeps its width, so its share follows 1 / W of the array.
    sense = ((point.divider_current + LOADS[load]) * point.sense[load] * 1e6 * point.fixed["array_w"]
             / variable("w_pass"))
    m = lambda name: point.mirrors[(name, load)]

    # The driver's reference (IB_DRV) adds a fixed part to the tail and to
    # the tail copy (xm5x, xm5y).
    drive = k(point.bias_scale * point.fixed["drive_reference"])
    tail_reference = point.bias_scale * variable("i1") + sense * m("a1") * variable("a1")
    tail = m("tail") * tail_reference + m("fixed") * drive
    load_reference = (variable("r") * (m("copy") * tail_reference + m("copy_fixed") * drive)
                      + sense * m("a2") * variable("a2"))
    return {"tail_reference": tail_reference, "tail": tail, "tail_copy": tail,
            "load_reference": load_reference, "stage2": m("load") * load_reference, "drive": drive,
            "sense": sense}


def replica_fixed(point, load):
    """Current of the replica's fixed source xmrf (uA), a posynomial.

    xmrf is drawn for xm7's no-load current, and both follow the bias
    scale, so the program ties it to the no-load stage 2 current at each
    corner. With replica_tied off it is the netlist's xmrf over xmr0.
    """
    m = point.mirrors[("replica_fixed", load)]
    if point.fixed.get("replica_tied", True):
        stage2 = stage_currents(point, "idle")["stage2"]
        return REPLICA_NO_LOAD * m / point.mirrors[("replica_fixed", "idle")] * stage2
    return m * point.fixed["replica_fixed"] * k(point.bias_scale * point.fixed["drive_reference"])


def branch_currents(point, load):
    """Reference and stage currents (uA) as posynomials in i1, a1, a2 and r."""
    out = stage_currents(point, load)
    m = lambda name: point.mirrors[(name, load)]
    replica_reference = out["sense"] * m("replica") * point.fixed["replica_share"]
    source = replica_fixed(point, load)
    out.update(replica_reference=replica_reference, replica_fixed=source,
               replica=source + m("replica_load") * replica_reference)
    return out


def quiescent(point):
    """Supply current at no load (uA), a posynomial."""
    c = branch_currents(point, "idle")
    fixed = point.fixed
    # the driver's own reference is counted in its standby current
    return (c["tail_reference"] + c["tail"] + c["tail_copy"] + c["load_reference"] + c["stage2"]
            + c["replica_reference"] + c["replica"] + c["sense"] + point.divider_current * 1e6
            + fixed["bias_core"] + fixed["driver"])


# ----------------------------------------------------------------------------
# Constraint set
# ----------------------------------------------------------------------------
def build(points, fits, at, calibration=None):
    """Constraints of every corner, condensed about the point at.

    Every constraint is a Posynomial at most 1. Sums that have to bound a
    quantity from below are replaced by their monomial condensation about
    at, which lies below the sum everywhere, so every constraint stays on
    the safe side; the caller repeats the solve until at stops moving.
    """
    out = []
    add = lambda name, expression: out.append(Constraint(name, expression))

    # A power of a posynomial is not a posynomial, so each arctan argument
    # gets a variable that bounds it from above.
    def above(name, expression):
        bound = variable(name)
        add(f"{name} bound", expression / bound)
        return bound

    w_pass, l_pass = variable("w_pass"), variable("l_pass")
    w1, l1, w3, l3 = variable("w1"), variable("l1"), variable("w3"), variable("l3")
    w6, l6, w7, l7 = variable("w6"), variable("l6"), variable("w7"), variable("l7")
    cc, cd, rd, cf = variable("cc"), variable("cd"), variable("rd"), variable("cf")

    for point in points:
        p = point.name
        dev = Devices(fits, p, calibration)
        fixed = point.fixed
        vbat = point.vbat
        scale_c = point.cap_scale
        cc_f = cc * 1e-12 * scale_c
        cd_f = cd * 1e-12 * scale_c
        cf_f = cf * 1e-12 * scale_c
        rd_ohm = rd * 1e3 * point.rd_scale
        vsg = {}
        cg_full = None

        for load in LOADS:
            tag = f"{p} {load}"
            currents = branch_currents(point, load)
            pass_current = (point.divider_current + LOADS[load]) * 1e6

            # current bounds
            t_hi, t_lo = state("t_hi", p, load), state("t_lo", p, load)
            s_hi, s_lo = state("s_hi", p, load), state("s_lo", p, load)
            add(f"tail current upper bound [{tag}]", currents["tail"] / t_hi)
            add(f"tail current lower bound [{tag}]", t_lo / condense(currents["tail"], at))
            add(f"stage 2 current upper bound [{tag}]", currents["stage2"] / s_hi)
            add(f"stage 2 current lower bound [{tag}]", s_lo / condense(currents["stage2"], at))
            r_hi, r_lo = state("rep_hi", p, load), state("rep_lo", p, load)
            add(f"replica current upper bound [{tag}]", currents["replica"] / r_hi)
            add(f"replica current lower bound [{tag}]", r_lo / condense(currents["replica"], at))

            # devices
            region = lambda role: f"{role}_{load}"
            vsd_pass = vbat - VOUT
            q_pass = lambda q: dev(region("pass"), q, w_pass, l_pass, pass_current, vsd_pass, "MP")
            vsg[load] = q_pass("vgs")
            gmp = q_pass("gm")
            half_hi, half_lo = t_hi / 2, t_lo / 2
            q1 = lambda q, i: dev(region("pair"), q, w1, l1, i, fixed["vsd1"], "M1")
            q3 = lambda q, i: dev(region("mirror"), q, w3, l3, i, fixed["vgs3"], "M3")
            q6 = lambda q, i: dev(region("amp"), q, w6, l6, i, vbat - fixed["vsg_pass"][load], "M6")
            q6r = lambda q, i: dev(region("amp"), q, w6, l6, i, fixed["vgs3"], "M6R")
            q7 = lambda q, i: dev(region("load"), q, w7, l7, i, fixed["vsg_pass"][load], "M7")
            gm1_lo, gm1_hi = q1("gm", half_lo), q1("gm", half_hi)
            gm6_lo, gm6_hi = q6("gm", s_lo), q6("gm", s_hi)
            gm3_lo, gm3_hi = q3("gm", half_lo), q3("gm", half_hi)
            g_out1 = q1("gds", half_hi) + q3("gds", half_hi)
            g_out2 = q6("gds", s_hi) + q7("gds", s_hi)
            gm_replica_lo = q6r("gm", r_lo)
            branch_hi = rd_ohm + 1 / gm_replica_lo

            # fit regions
            for name, width, current_hi, current_lo, role in (
                    ("M1/M2", w1, half_hi, half_lo, "pair"), ("M3/M4", w3, half_hi, half_lo, "mirror"),
                    ("M6", w6, s_hi, s_lo, "amp"), ("M7", w7, s_hi, s_lo, "load")):
                low, high = REGIONS[region(role)].density
                add(f"{name} density below region top [{tag}]", current_hi * 1e-6 / (width * high))
                add(f"{name} density above region floor [{tag}]", width * low / (current_lo * 1e-6))
            low, high = REGIONS[region("pass")].density
            add(f"MP density below region top [{tag}]", k(pass_current * 1e-6 / high) / w_pass)
            add(f"MP density above region floor [{tag}]", w_pass * low / (pass_current * 1e-6))

            # capacitances
            cgs_pass = q_pass("cgs")
            cgd_pass = q_pass("cgd")
            cg = (cgs_pass + q6("cdb", s_hi) + q6("cgd", s_hi) + q7("cdb", s_hi) + q7("cgd", s_hi)
                  + k(fixed["gate_load"][load]))
            if load == "full":
                cg_full = cg
            miller = cc_f + cgd_pass
            # Rd's spread capacitance loads n1 by a third of it once Cd shorts its far end
            c_n1 = (q1("cdb", half_hi) + q1("cgd", half_hi) + q3("cdb", half_hi) + q3("cgd", half_hi)
                    + q6("cgs", s_hi) + q6("cgd", s_hi) + k(fixed["wire_n1"]) + RD_C_PER_KOHM * rd / 3)
            c_mirror = 2 * q3("cgs", half_hi) + q3("cdb", half_hi) + q1("cdb", half_hi) + q1("cgd", half_hi)
            c_vfb = q1("cgs", half_hi) + q1("cgd", half_hi) + k(fixed["wire_vfb"])
            r_divider = BETA * (1 - BETA) * VOUT / point.divider_current

            # high-frequency stage 1 impedance, a lower bound; the doublet
            # branch is Rd plus the replica's 1/gm
            branch = condense(rd_ohm + 1 / q6r("gm", r_hi), at)
            z1 = state("z1", p, load)
            add(f"stage 1 impedance, 100 kHz [{tag}]", z1 * 1e6 * (g_out1 + 1 / branch))
            z1k = state("z1k", p, load)
            add(f"stage 1 impedance, 1 kHz [{tag}]", z1k * 1e6 * (g_out1 + TWO_PI * 1e3 * cd_f))

            # UGF bounds. The output conductance loads the Miller loop, so the
            # crossing sees Cc gmp + (Cc + Cg) Go in place of Cc gmp.
            g_output = q_pass("gds") + point.divider_current / VOUT
            ugf_hi = (BETA * gm1_hi * gm6_hi * branch_hi * gmp
                      / (TWO_PI * condense(cc_f * gmp + (cc_f + cg) * g_output, at)))
            ugf_lo_inverse = (TWO_PI * (miller * gmp + (miller + cg) * g_output)
                              / (BETA * gm1_lo * gm6_lo * z1 * 1e6 * gmp))

            if load == "idle":
                add(f"UGF no load <= 300 kHz [{p}]", ugf_hi / UGF_IDLE_MAX)
            else:
                add(f"UGF 10 mA >= 1.6 MHz [{p}]", UGF_FULL_MIN * ugf_lo_inverse)

            # output pole and phase margin
            for cload in CLOADS:
                ctag = f"{cload * 1e12:.0f} pF"
                c_out = cload * scale_c + q_pass("cdb") + 2 * cf_f + k(fixed["wire_vout"])
                split = (c_out * (cc_f + cg) + cc_f * cg) / (gmp * cc_f)
                p2_inverse = TWO_PI * split
                if load == "idle" and cload == max(CLOADS):
                    add(f"UGF no load <= p2 / 2.5, {ctag} [{p}]", P2_RATIO * ugf_hi * p2_inverse)
                ratio = lambda name, x: above(f"{name}[{p}/{load}/{ctag}]", x)
                lag = (atan_bound(ratio("x_p2", ugf_hi * p2_inverse))
                       + atan_bound(ratio("x_rhp", ugf_hi * TWO_PI * miller / gmp))
                       + atan_bound(ratio("x_n1", ugf_hi * TWO_PI * branch_hi * c_n1))
                       + atan_bound(ratio("x_mirror", ugf_hi * TWO_PI * c_mirror / gm3_lo))
                       + atan_bound(ratio("x_pair", ugf_hi * TWO_PI * fixed["pair_tau"][load]))
                       + atan_bound(ratio("x_divider", ugf_hi * TWO_PI * r_divider * c_vfb))
                       + (1 / (TWO_PI * rd_ohm * cd_f)) * ugf_lo_inverse)
                add(f"phase margin >= 55 deg, {ctag} [{tag}]", lag / math.radians(90 - PHASE_TARGET))

            # internal poles
            add(f"N1 pole >= 3 UGF [{tag}]", N1_POLE_RATIO * ugf_hi * TWO_PI * branch_hi * c_n1)
            add(f"mirror pole >= 10 UGF [{tag}]", POLE_RATIO * ugf_hi * TWO_PI * c_mirror / gm3_lo)
            copies = fixed["sense_copy_c"] * (point.mirrors[("a1", load)] * variable("a1")
                                              + point.mirrors[("a2", load)] * variable("a2"))
            add(f"sense node pole >= 10 UGF [{tag}]",
                POLE_RATIO * ugf_hi * TWO_PI * (k(fixed["sense_node_c"][load]) + copies)
                / fixed["sense_gm"][load])
            q5 = lambda q, i: dev(region("load"), q, fixed["tail_ref_w"], fixed["tail_ref_l"], i, 0.8)
            tail_reference_lo = t_lo / point.mirrors[("tail", load)]
            tail_reference_hi = t_hi / point.mirrors[("tail", load)]
            add(f"tail reference pole >= 10 UGF [{tag}]",
                POLE_RATIO * ugf_hi * TWO_PI * (3 * q5("cgs", tail_reference_hi) + k(fixed["tail_ref_c"]))
                / q5("gm", tail_reference_lo))
            qc = lambda q, i: dev(region("mirror"), q, fixed["copy_w"], fixed["copy_l"], i, 0.7)
            add(f"tail copy pole >= 10 UGF [{tag}]",
                POLE_RATIO * ugf_hi * TWO_PI * ((1 + variable("r")) * qc("cgs", tail_reference_hi)
                                                + k(fixed["copy_c"]))
                / qc("gm", tail_reference_lo))

            # doublet
            add(f"doublet zero <= {ZERO_RATIO:g} UGF [{tag}]",
                (1 / (TWO_PI * rd_ohm * cd_f)) * ugf_lo_inverse / ZERO_RATIO)
            if load == "idle":
                add(f"doublet start-up charge <= 20 mV [{p}]",
                    2 * fixed["doublet_voltage"] / (rd_ohm * gm1_lo * START_CHARGE_MAX))
            else:
                # exp(-T / tau) is log-concave in tau, so its tangent monomial
                # about the point at lies above it
                settle = settling_time(vbat)
                tau = at["rd"] * 1e3 * point.rd_scale * at["cd"] * 1e-12 * scale_c
                decay = math.exp(-settle / tau) * (rd_ohm * cd_f / tau) ** (settle / tau)
                lag = softstart_lag(settle, fixed["reference_r"] * point.rd_scale + REFERENCE_SOURCE,
                                    fixed["reference_c"] * scale_c + fixed["wire_ref"])
                add(f"start-up output error at 10 mA <= {START_ERROR_MAX * 1e3:g} mV [{p}]",
                    (2 * fixed["doublet_voltage_full"] / (rd_ohm * gm1_lo) * decay + k(lag))
                    / START_ERROR_MAX)

            # rejection and gain
            # Cr's feed-forward stands in for the Miller current, short of it
            # by xm7's mirror error and the ld pole, bounded as |1 - m H| <=
            # |1 - m| + m w Cr / gm7d. Nothing of it returns through n1, since
            # the replica has its own reference. With Cr credited, the pair's
            # wells carry a share of the residue: the tail follows VBAT by
            # gmb / (gm + gmb) and couples into the soft-started reference,
            # which VOUT follows at 1 / beta.
            denominator = BETA * gm1_lo * gm6_lo
            add(f"gain at 1 kHz >= 100 gds of stage 2 [{tag}]",
                GAIN_RATIO * g_out2 / (gm1_lo * gm6_lo * z1k * 1e6))
            mirror_error = max(abs(1 - point.mirrors[("load", load)]), 1e-3)
            gm7d_lo = dev(region("load"), "gm", w7, l7, s_lo / point.mirrors[("load", load)], 1.0, "M7D")
            cr_f = cc_f + k(fixed["wire_ld"])
            reference_c = fixed["reference_c"] * scale_c + fixed["wire_ref"]
            reference_g = 1 / (fixed["reference_r"] * point.rd_scale + REFERENCE_SOURCE)
            pair_cgs = q1("cgs", half_hi)
            to_reference = (PAIR_WELL_SHARE + BODY / (1 + BODY) * (1 - PAIR_WELL_SHARE)) * pair_cgs
            for frequency, impedance, limit, label in ((1e3, z1k, REJECTION_1K, "1 kHz <= -41 dB"),
                                                       (1e5, z1, REJECTION_100K, "100 kHz <= -23 dB")):
                omega = TWO_PI * frequency
                ld_pole = omega * cr_f / gm7d_lo
                feed_forward_error = cc_f * (mirror_error + point.mirrors[("load", load)] * ld_pole)
                residual = (q6("gds", s_hi) + omega * (cgd_pass + feed_forward_error
                                                       + k(fixed["gate_load_ground"][load]) + q6("cdb", s_hi)))
                # |g + jwC| of the reference node, bounded below by its larger part
                reference = omega * to_reference / (BETA * max(reference_g, omega * reference_c))
                if load == "full" or frequency < 1e4:
                    add(f"rejection {label} [{tag}]",
                        (residual * (1 + q_pass("gds") / gmp) / (denominator * impedance * 1e6) + reference)
                        / limit)

            # inner loop through the doublet's return replica. xmrc copies a
            # fixed share of the sense current into nr, and xm6r turns it
            # into the level that Cd returns to n1, so the loop's gain rests
            # on M6's gm against the replica diode's. The share and the rest
            # of the network enter as a scale measured on it at the last
            # design point.
            if load == "full":
                add(f"inner return ratio <= -6.5 dB [{p}]",
                    fixed["inner_scale"] * gm6_hi / (gm_replica_lo * INNER_RETURN_MAX))

            # local loop through the sense finger stays degenerative
            m = lambda name: point.mirrors[(name, load)]
            pull_down = m("a1") * m("tail") * variable("a1") * gm6_hi / (2 * gm3_lo)
            pull_up = m("load") * (m("copy") * variable("r") * m("a1") * variable("a1")
                                   + m("a2") * variable("a2"))
            add(f"load share >= 1.1 x pull-down share [{tag}]", SHARE_LOW * pull_down / condense(pull_up, at))

            # offset
            offset_squared = (2 * AVT["sg13_hv_pmos"] ** 2 / (w1 * l1)
                              + 2 * AVT["sg13_hv_nmos"] ** 2 / (w3 * l3) * (gm3_hi / gm1_lo) ** 2)
            add(f"input offset sigma <= 2.2 mV [{tag}]", offset_squared / OFFSET_SIGMA_MAX ** 2)

            # headroom with slack variables
            slack = lambda name: state(f"slack_{name}", p, load)
            vsg1_lo = q1("vgs", half_lo)
            source_level = condense(VREF + vsg1_lo, at)
            for name, stack in (("M1 drain", q3("vgs", half_hi) + q1("vdsat", half_hi)),
                                ("M2 drain", q6("vgs", s_hi) + q1("vdsat", half_hi))):
                add(f"{name} headroom [{tag}]", (stack + slack(name)) / source_level)
                add(f"{name} slack >= 0.15 V [{tag}]", SATURATION_MARGIN / slack(name))
            add(f"tail headroom [{tag}]",
                (fixed["tail_vdsat"] + q1("vgs", half_hi) + VREF + slack("tail")) / vbat)
            add(f"tail slack >= 0.15 V [{tag}]", SATURATION_MARGIN / slack("tail"))
            add(f"M3 saturation [{tag}]", (q3("vdsat", half_hi) + SATURATION_MARGIN) / q3("vgs", half_lo))
            add(f"M4 saturation [{tag}]", (q3("vdsat", half_hi) + SATURATION_MARGIN) / q6("vgs", s_lo))
            add(f"M6 headroom [{tag}]", (q6("vdsat", s_hi) + vsg[load] + slack("M6")) / vbat)
            add(f"M6 slack >= 0.15 V [{tag}]", SATURATION_MARGIN / slack("M6"))
            add(f"M7 saturation [{tag}]", (q7("vdsat", s_hi) + SATURATION_MARGIN) / vsg[load])

        # gate charge of the 0 to 10 mA edge, credited to the driver alone
        swing = state("dvsg", p)
        add(f"pass VSG swing bound [{p}]", vsg["full"] / condense(swing + vsg["idle"], at))
        add(f"gate charge, driver alone, D <= 160 mV [{p}]",
            (cc_f + cg_full) * swing / (fixed["driver_gain"] * cf_f * DRIVE_ERROR))

        if vbat <= 2.2 + 1e-9:
            add(f"pass drive 10 mA, gate 0.3 V [{p}]", vsg["full"] / (vbat - GATE_LOW))

    tt = next(point for point in points if point.name == "tt")
    add("quiescent <= 120 uA [tt]", quiescent(tt) * 1e-6 / QUIESCENT_MAX)
    return out


def objective(points):
    """Quiescent current at tt (uA) with a small capacitor and gate area tie-break."""
    tt = next(point for point in points if point.name == "tt")
    area = (variable("cc") + variable("cd") + 2 * variable("cf")) / (characterise.CMIM_DENSITY * 1e12)
    gates = (2 * variable("w1") * variable("l1") + 2 * variable("w3") * variable("l3")
             + 2 * variable("w6") * variable("l6") + 3 * variable("w7") * variable("l7"))
    return quiescent(tt) + 1e-6 * area + 1e-4 * gates


def bounds(points):
    out = dict(DESIGN_BOUNDS)
    for point in points:
        for load in LOADS:
            for name in ("t_hi", "t_lo", "s_hi", "s_lo", "rep_hi", "rep_lo", "z1", "z1k"):
                out[f"{name}[{point.name}/{load}]"] = STATE_BOUNDS
            for name in ("M1 drain", "M2 drain", "tail", "M6"):
                out[f"slack_{name}[{point.name}/{load}]"] = (1e-3, 5.0)
        out[f"dvsg[{point.name}]"] = (1e-3, 3.0)
        for load in LOADS:
            for cload in CLOADS:
                for name in ("x_p2", "x_rhp", "x_n1", "x_mirror", "x_pair", "x_divider"):
                    out[f"{name}[{point.name}/{load}/{cload * 1e12:.0f} pF]"] = (1e-6, 1e3)
    return out


# ----------------------------------------------------------------------------
# Predicted figures
# ----------------------------------------------------------------------------
def true_currents(values, point, load):
    """Reference and stage currents (A) of a design point."""
    return {name: (x(values) if isinstance(x, gp.Posynomial) else x) * 1e-6
            for name, x in branch_currents(point, load).items()}


def small_signal(values, point, lookups, load):
    """Element values of the small-signal network at one load (SI units)."""
    fixed = point.fixed
    vbat = point.vbat
    currents = true_currents(values, point, load)
    pass_current = point.divider_current + LOADS[load]
    look = lambda role, q, w, l, i, vds: lookups[(role, point.name)](q, i, w, l, vds)
    mp = lambda q: look("pass", q, values["w_pass"], values["l_pass"], pass_current, vbat - VOUT)
    vsg_pass = mp("vgs")
    half = currents["tail"] / 2
    stage2 = currents["stage2"]
    reference = currents["load_reference"]
    replica = currents["replica"]
    replica_reference = currents["replica_reference"]
    drive = currents["drive"]
    source = currents["replica_fixed"]
    w6r = values["w6"]
    vgs3 = look("mirror", "vgs", values["w3"], values["l3"], half, 0.7)
    vgs6 = look("amp", "vgs", values["w6"], values["l6"], stage2, vbat - vsg_pass)
    vgs6r = look("amp", "vgs", w6r, values["l6"], replica, 0.7)
    vsg1 = look("pair", "vgs", values["w1"], values["l1"], half, 0.8)
    vsd1 = VREF + vsg1 - max(vgs3, vgs6)
    m1 = lambda q: look("pair", q, values["w1"], values["l1"], half, vsd1)
    m3 = lambda q: look("mirror", q, values["w3"], values["l3"], half, vgs3)
    m6 = lambda q: look("amp", q, values["w6"], values["l6"], stage2, vbat - vsg_pass)
    m6r = lambda q: look("amp", q, w6r, values["l6"], replica, vgs6r)
    m7 = lambda q: look("load", q, values["w7"], values["l7"], stage2, vsg_pass)
    m7d = lambda q: look("load", q, values["w7"], values["l7"], reference, 1.0)
    m7r = lambda q: look("load", q, values["w7"], values["l7"], replica - source, vbat - vgs6r)
    mrd = lambda q: look("load", q, values["w7"], values["l7"], replica_reference, 1.0)
    mrf = lambda q: look("load", q, fixed["replica_source_w"], fixed["replica_source_l"], source,
                         vbat - vgs6r)
    m5x = lambda q: look("load", q, fixed["fixed_tail_w"], fixed["fixed_tail_l"],
                         point.mirrors[("fixed", load)] * drive, 1.0)
    m5 = lambda q: look("load", q, fixed["tail_ref_w"], fixed["tail_ref_l"], currents["tail_reference"], 1.0)
    mc = lambda q: look("mirror", q, fixed["copy_w"], fixed["copy_l"], currents["tail_reference"], 0.7)
    scale_c = point.cap_scale
    cascode_gm = look("pass", "gm", fixed["cascode_w"], fixed["cascode_l"], currents["sense"], CASCODE_VSD)
    # output conductance of an NMOS sink one VSG below VBAT, at a nominal width
    sink = lambda role, length, current: look(role, "gds", SINK_WIDTH, length, max(current, 1e-9),
                                              vbat - SINK_VSG)
    mrc = lambda q: look("amp", q, fixed["replica_sink_w"], fixed["replica_sink_l"], replica_reference,
                         vbat - SINK_VSG)
    m = lambda name: point.mirrors[(name, load)]
    sense_c = fixed["sense_node_c"][load] + fixed["sense_copy_c"] * (m("a1") * values["a1"] + m("a2") * values["a2"])
    cc = values["cc"] * 1e-12 * scale_c
    return {
        "gm1": m1("gm"), "g1": m1("gds") + m3("gds"), "gm3": m3("gm"), "gm6": m6("gm"),
        "gds6": m6("gds"), "gds7": m7("gds"), "gm7": m7("gm"), "gm7d": m7d("gm"), "gm_replica": m6r("gm"),
        "gm7r": m7r("gm"), "gds7r": m7r("gds"), "gm_nr": mrd("gm"),
        "g_nr": sink("amp", fixed["replica_sink_l"], replica_reference), "gds_rf": mrf("gds"),
        "gmp": mp("gm"), "gdsp": mp("gds"), "gm_sense": point.sense[load] * fixed["array_w"] / values["w_pass"] * mp("gm"),
        "gds_sense": look("pass", "gds", fixed["sense_w"], values["l_pass"], currents["sense"],
                          vbat - fixed["sense_drain"][load]),
        "gm_cascode": cascode_gm, "gmb_cascode": BODY * cascode_gm,
        "g_ld": sink("amp", 1.0, m("a2") * values["a2"] * currents["sense"])
                + sink("mirror", fixed["copy_l"], m("copy") * values["r"] * currents["tail_reference"]),
        "g_tail_reference": sink("amp", 1.0, m("a1") * values["a1"] * currents["sense"])
                            + sink("mirror", 2.0, currents["tail_reference"]),
        "g_drive_reference": sink("mirror", 2.0, drive),
        "c_n1": m1("cdb") + m1("cgd") + m3("cdb") + m3("cgd") + m6("cgs") + fixed["wire_n1"],
        "cgd6": m6("cgd"), "pair_tau": fixed["pair_tau"][load],
        "c_mirror": 2 * m3("cgs") + m3("cdb") + m1("cdb") + m1("cgd"),
        "cg_vbat": mp("cgs") + m7("cdb") + m7("cgd") + fixed["gate_load_vbat"][load],
        "cg_ground": m6("cdb") + fixed["gate_load_ground"][load],
        "c_ld_vbat": 2 * m7d("cgs") + m7d("cdb"), "cr": cc + fixed["wire_ld"],
        "c_nr_vbat": 2 * mrd("cgs") + mrd("cdb"), "c_nr": mrc("cdb") + mrc("cgd") + fixed["wire_nr"],
        "c_rep": m6r("cgs") + m6r("cdb") + m7r("cdb") + m7r("cgd") + mrf("cdb") + mrf("cgd") + fixed["wire_nrep"],
        "c_nd": fixed["wire_nd"],
        "gds5": m5("gds") + m5x("gds"), "cgs1": (1 - PAIR_WELL_SHARE) * m1("cgs"), "gmb1": BODY * m1("gm"),
        "c_ref_vbat": PAIR_WELL_SHARE * m1("cgs"),
        "c_vfb": m1("cgs") + m1("cgd") + fixed["wire_vfb"],
        "r_divider": BETA * (1 - BETA) * VOUT / point.divider_current,
        "c_tail_vbat": 2 * m1("cdb") + m5("cdb"),
        "c_tail": 2 * m1("cdb") + m5("cdb") + 2 * (1 - PAIR_WELL_SHARE) * m1("cgs"),
        "g_ref": 1 / (fixed["reference_r"] * point.rd_scale + REFERENCE_SOURCE),
        "c_ref": fixed["reference_c"] * scale_c + fixed["wire_ref"],
        "cgd_pass": mp("cgd"), "cdb_pass": mp("cdb"),
        "cc": cc, "cd": values["cd"] * 1e-12 * scale_c,
        "cf": values["cf"] * 1e-12 * scale_c, "rd": values["rd"] * 1e3 * point.rd_scale,
        "c_rd": RD_C_PER_KOHM * values["rd"],
        "p_sense": fixed["sense_gm"][load] / sense_c,
        "p_tail": min(m5("gm") / (3 * m5("cgs") + fixed["tail_ref_c"]),
                      mc("gm") / ((1 + values["r"]) * mc("cgs") + fixed["copy_c"])),
        "tail_share": m("a1") * values["a1"], "load_share": m("a2") * values["a2"],
        "copy": m("copy") * values["r"], "tail_mirror": m("tail"), "load_mirror": m("load"),
        "replica_share": m("replica") * fixed["replica_share"],
        "fixed_mirror": m("fixed"), "fixed_copy": m("copy_fixed") * values["r"],
        "fixed_replica": source / drive,
        "g_divider": point.divider_current / VOUT,
        "wire_vout": fixed["wire_vout"],
        "vsg_pass": vsg_pass, "vsd1": vsd1, "vgs3": vgs3, "vgs6": vgs6, "vsg1": vsg1,
        "vdsat1": m1("vdsat"), "vdsat3": m3("vdsat"), "vdsat6": m6("vdsat"), "vdsat7": m7("vdsat"),
        "tail": currents["tail"], "stage2": stage2, "tail_reference": currents["tail_reference"],
        "load_reference": reference, "sense": currents["sense"], "replica": replica,
        "replica_reference": replica_reference,
        "doublet_v": vgs6 - vgs6r,
        "share_ratio": (m("load") * (m("copy") * values["r"] * m("a1") * values["a1"] + m("a2") * values["a2"]))
                       / (m("a1") * m("tail") * values["a1"] * m6("gm") / (2 * m3("gm"))),
        "offset": math.sqrt(2 * AVT["sg13_hv_pmos"] ** 2 / (values["w1"] * values["l1"])
                            + 2 * AVT["sg13_hv_nmos"] ** 2 / (values["w3"] * values["l3"])
                            * (m3("gm") / m1("gm")) ** 2),
    }


NODES = ("n1", "gate", "vout", "ld", "nrep", "tail", "ref", "nr")


def network_matrix(e, s, cload):
    """Nodal admittance matrix with the loop opened at the divider, nodes as NODES.

    The sense finger feeds the tail and load references through the sense
    diode, and the tail reaches the pull-down through the stage 1 mirror
    level. The doublet's return replica has its own reference nr, a small
    share of the sense current, besides a fixed current straight into nrep,
    so the load's share and Cr's feed-forward reach GATE through ld and
    never the doublet's return.

    The pair's wells sit on VBAT, so the tail follows VBAT by the pair's
    body transconductance, and through its junctions and the tail source.
    The tail's ripple reaches the soft-started reference through the pair's
    own gate capacitance; the reference is held only by the soft-start RC,
    so its ripple passes to VOUT at the closed loop's gain.
    """
    # Rd as an RC line with its own spread capacitance, the wiring at its
    # foot and Cd in series, chained as ABCD matrices between n1 and nrep
    theta = np.sqrt(s * e["rd"] * e["c_rd"] + 0j)
    sinhc = np.sinh(theta) / theta if abs(theta) > 1e-9 else 1.0
    line = np.array([[np.cosh(theta), e["rd"] * sinhc], [s * e["c_rd"] * sinhc, np.cosh(theta)]])
    foot = np.array([[1, 0], [s * e["c_nd"], 1]])
    doublet = np.array([[1, 1 / (s * e["cd"])], [0, 1]])
    (a, b), (_, d) = line @ foot @ doublet
    y11, y12, y22 = d / b, -1 / b, a / b
    gm1 = e["gm1"] * (1 + 1 / (1 + s * e["c_mirror"] / e["gm3"])) / 2 / (1 + s * e["pair_tau"])
    miller = s * (e["cc"] + e["cgd_pass"])
    c_out = cload + e["cdb_pass"] + 2 * e["cf"] + e["wire_vout"]
    terms = sense_terms(e, s)
    sense, tail, gm_sense = terms["sense"], terms["tail"], terms["gm_sense"]

    # the tail's share lifts the mirror level; n1 follows it only through
    # the pair's and mirror's output conductance g1, so the share reaches
    # the pull-down at DC with the loop open and hardly once n1 is held
    mirror_level = e["g1"] * gm_sense * terms["mirror_per_sense"]
    load_reference = gm_sense * terms["up_per_sense"]
    replica_reference = gm_sense * terms["replica_per_sense"]

    # ld: xm7d's diode, its sinks' output conductance, Cr and the gates of
    # xm7d and xm7
    y_ld = e["gm7d"] + e["g_ld"] + s * (e["c_ld_vbat"] + e["cr"])
    # nr: xmrd's diode, xmrc's output conductance, the gates of xmrd and
    # xm7r and the wiring, with no Cr
    y_nr = e["gm_nr"] + e["g_nr"] + s * (e["c_nr_vbat"] + e["c_nr"])
    # nrep: the replica diode xm6r, the output conductance of xm7r and of
    # the fixed source xmrf, and the net's own capacitance besides Cd
    y_rep = e["gm_replica"] + e["gds7r"] + e["gds_rf"] + s * e["c_rep"]

    # tail and reference: the tail's common mode leaks into n1 only past the
    # mirror's pole
    gm_pair = e["gm1"]
    mirror_leak = gm_pair * (1 - 1 / (1 + s * e["c_mirror"] / e["gm3"]))
    y_tail = 2 * (gm_pair + e["gmb1"]) + e["gds5"] + s * e["c_tail"]
    y_ref = e["g_ref"] + s * (e["c_ref"] + e["cgs1"])
    return np.array([
        [e["g1"] + s * e["c_n1"] + y11 + s * e["cgd6"], -s * e["cgd6"] + mirror_level, 0, 0, y12,
         -mirror_leak, -gm1, 0],
        [e["gm6"] - s * e["cgd6"],
         e["gds6"] + e["gds7"] + s * (e["cg_vbat"] + e["cg_ground"] + e["cgd6"]) + miller,
         -miller, e["gm7"], 0, 0, 0, 0],
        [0, e["gmp"] - miller, e["gdsp"] + e["g_divider"] + s * c_out + miller, 0, 0, 0, 0, 0],
        [0, -load_reference, 0, y_ld, 0, 0, 0, 0],
        [y12, 0, 0, 0, y_rep + y22, 0, 0, e["gm7r"]],
        [0, 0, 0, 0, 0, y_tail, -(gm_pair + s * e["cgs1"]), 0],
        [0, 0, 0, 0, 0, -s * e["cgs1"], y_ref, 0],
        [0, -replica_reference, 0, 0, 0, 0, 0, y_nr]], dtype=complex), gm1


def sense_terms(e, s):
    """Sense finger and adaptive-bias transfer terms, per volt on GATE."""
    sense = 1 / (1 + s / e["p_sense"])
    tail = e["tail_share"] / (1 + s / e["p_tail"])
    # the cascode's source follows VBAT by its own body effect, which eases
    # the finger's VSD swing when the finger runs near triode at a low VBAT
    follow = e["gm_cascode"] + e["gmb_cascode"] + e["gds_sense"]
    return {"sense": sense, "tail": tail,
            "gm_sense": e["gm_sense"] * (e["gm_cascode"] + e["gmb_cascode"]) / follow,
            "gds_sense": e["gds_sense"] * e["gm_cascode"] / follow,
            "mirror_per_sense": sense * tail * e["tail_mirror"] / (2 * e["gm3"]),
            "up_per_sense": sense * (e["load_share"] + e["copy"] * tail),
            "replica_per_sense": sense * e["replica_share"]}


def network(e, s, cload, supply):
    """Node voltages (NODES) for a test source.

    supply False: loop opened at the divider, unit test voltage into VFB
    through the divider, VBAT grounded; supply True: loop closed, unit
    ripple on VBAT.
    """
    matrix, gm1 = network_matrix(e, s, cload)
    terms = sense_terms(e, s)
    source = np.zeros(len(NODES), dtype=complex)
    gm_pair = e["gm1"]
    feedback = gm_pair + s * e["cgs1"]
    # The divider's Thevenin resistance against VFB's capacitance. The pair's
    # gate counts whole, because near the crossing the tail's own capacitance
    # keeps it from following VFB.
    beta = BETA / (1 + s * e["r_divider"] * e["c_vfb"])
    if supply:
        matrix[0, 2] += beta * gm1
        matrix[5, 2] -= beta * feedback
        # the cascode holds the sense drain, so VBAT also moves the sense
        # current through the finger's own gds
        sense_supply = terms["gm_sense"] + terms["gds_sense"]
        source[0] = e["g1"] * sense_supply * terms["mirror_per_sense"]
        source[1] = e["gds7"] + e["gm7"] + s * e["cg_vbat"]
        source[2] = e["gmp"] + e["gdsp"] + s * e["cdb_pass"]
        # ld sits one VSG below VBAT through xm7d, and Cr to VSS draws
        # Cr dVBAT/dt through it, which xm7 passes to GATE
        source[3] = e["gm7d"] + s * e["c_ld_vbat"] - sense_supply * terms["up_per_sense"]
        # nr sits one VSG below VBAT through xmrd and carries no Cr, so
        # only the sense current's supply share moves it
        source[7] = e["gm_nr"] + s * e["c_nr_vbat"] - sense_supply * terms["replica_per_sense"]
        # the tail reference and the driver's reference sit one VSG below
        # VBAT, so their sinks' output conductance draws a supply current
        # that the tail, the tail copy and the replica's fixed source carry
        reference = e["g_tail_reference"] / (1 + s / e["p_tail"])
        drive = e["g_drive_reference"]
        source[0] += e["g1"] * (reference * e["tail_mirror"] + drive * e["fixed_mirror"]) / (2 * e["gm3"])
        source[3] -= reference * e["copy"] + drive * e["fixed_copy"]
        source[4] = e["gm7r"] + e["gds7r"] + e["gds_rf"] + drive * e["fixed_replica"]
        source[5] = 2 * e["gmb1"] + e["gds5"] + s * e["c_tail_vbat"]
        source[6] = s * e["c_ref_vbat"]
    else:
        source[0] = -beta * gm1
        source[5] = beta * feedback
    return np.linalg.solve(matrix, source)


def inner_return(e, cload, frequency):
    """Return ratio at xm7r's gate, with VFB and the soft-started reference held.

    The break moves xm7r's gate to a unit test source; the ratio is minus
    what comes back on nr. With the loop opened at the divider and no test
    voltage, VFB is held; the reference row is replaced by v(ref) = 0.
    """
    matrix, _ = network_matrix(e, 2j * math.pi * frequency, cload)
    nrep, nr, ref = NODES.index("nrep"), NODES.index("nr"), NODES.index("ref")
    source = np.zeros(len(NODES), dtype=complex)
    source[nrep] = -matrix[nrep, nr]
    matrix[nrep, nr] = 0
    matrix[ref, :] = 0
    matrix[ref, ref] = 1
    return -np.linalg.solve(matrix, source)[nr]


def inner_peak(e, cload, frequencies=np.logspace(1, 7, 241)):
    """Peak of the inner return ratio (dB) and its frequency."""
    magnitude = np.abs([inner_return(e, cload, f) for f in frequencies])
    k = int(np.argmax(magnitude))
    return 20 * math.log10(magnitude[k]), float(frequencies[k])


def inner_scale(e):
    """The network's inner return ratio over gm6 / gm(M6R), at 10 mA."""
    peak = 10 ** (inner_peak(e, max(CLOADS))[0] / 20)
    return peak * e["gm_replica"] / e["gm6"]


def loop_figures(e, cload):
    frequencies = np.logspace(1, 8, 1401)
    gain = np.array([-network(e, 2j * math.pi * f, cload, False)[2] for f in frequencies])
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    dc_sign = 1.0 if gain[0].real > 0 else -1.0
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        return {"ugf": math.nan, "pm": math.nan, "dc_gain_db": 20 * math.log10(magnitude[0]), "dc_sign": dc_sign}
    j = below[0]
    t = math.log(magnitude[j - 1]) / (math.log(magnitude[j - 1]) - math.log(magnitude[j]))
    ugf = math.exp(math.log(frequencies[j - 1]) + t * math.log(frequencies[j] / frequencies[j - 1]))
    crossing = phase[j - 1] + t * (phase[j] - phase[j - 1])
    pm = 180 + (crossing + 180) % 360 - 180
    return {"ugf": ugf, "pm": pm, "dc_gain_db": 20 * math.log10(magnitude[0]), "dc_sign": dc_sign}


def rejection(e, cload, frequency):
    v = network(e, 2j * math.pi * frequency, cload, True)
    return abs(v[2])


def predict(values, points, lookups):
    """Figures of a design at every point, load and load capacitance."""
    out = {}
    for point in points:
        for load in LOADS:
            e = small_signal(values, point, lookups, load)
            entry = {"elements": e}
            for cload in CLOADS:
                tag = int(round(cload * 1e12))
                figures = loop_figures(e, cload)
                entry[f"ugf_{tag}"] = figures["ugf"]
                entry[f"pm_{tag}"] = figures["pm"]
                entry[f"dc_gain_{tag}"] = figures["dc_gain_db"] * figures["dc_sign"]
                entry[f"rejection_1k_{tag}"] = 20 * math.log10(rejection(e, cload, 1e3))
                entry[f"rejection_100k_{tag}"] = 20 * math.log10(rejection(e, cload, 1e5))
                c_out = cload + e["cdb_pass"] + 2 * e["cf"] + e["wire_vout"]
                cg = e["cg_vbat"] + e["cg_ground"]
                cm = e["cc"] + e["cgd_pass"]
                entry[f"p2_{tag}"] = e["gmp"] * cm / (c_out * (cm + cg) + cm * cg) / TWO_PI
                entry[f"inner_{tag}"] = inner_peak(e, cload)[0]
            entry["start"] = start_error(e, point.vbat)
            out[(point.name, load)] = entry
    return out


# ----------------------------------------------------------------------------
# Fit calibration
# ----------------------------------------------------------------------------
CALIBRATED = ["gm", "gds", "cgs", "cgd", "cdb", "vgs", "vdsat"]


def calibration(values, points, fits, lookups):
    """Table over fit for every sized device at every point and load."""
    out = {}
    for point in points:
        dev = Devices(fits, point.name)
        fixed = point.fixed
        vbat = point.vbat
        for load in LOADS:
            currents = true_currents(values, point, load)
            pass_current = point.divider_current + LOADS[load]
            half = currents["tail"] / 2
            stage2 = currents["stage2"]
            devices = {
                "MP": ("pass", values["w_pass"], values["l_pass"], pass_current, vbat - VOUT),
                "M1": ("pair", values["w1"], values["l1"], half, fixed["vsd1"]),
                "M3": ("mirror", values["w3"], values["l3"], half, fixed["vgs3"]),
                "M6": ("amp", values["w6"], values["l6"], stage2, vbat - fixed["vsg_pass"][load]),
                "M6R": ("amp", values["w6"], values["l6"], currents["replica"], fixed["vgs3"]),
                "M7": ("load", values["w7"], values["l7"], stage2, fixed["vsg_pass"][load]),
                "M7D": ("load", values["w7"], values["l7"], currents["load_reference"], 1.0),
            }
            for label, (role, w, l, current, vds) in devices.items():
                table = lookups[(role, point.name)]
                for quantity in CALIBRATED:
                    fitted = dev.value(f"{role}_{load}", quantity, w, l, current * 1e6, vds)
                    looked = table(quantity, current, w, l, vds)
                    if fitted > 0 and looked > 0:
                        out[(label, point.name, load, quantity)] = looked / fitted
    return out
