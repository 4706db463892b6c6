# ----------------------------------------------------------------------------
# constraints.py  loop, rejection and bias constraints of the core
# ----------------------------------------------------------------------------
import math

from sizing import characterise
from sizing.characterise import CMIM_DENSITY, RPPD_SHEET
from sizing.monomial import REGIONS

BETA = 0.5
VOUT = 1.2
VREF = 0.6
DIVIDER_CURRENT = 66e-6
SENSE_RATIO = 1000.0
LOADS = {"idle": 0.0, "full": 10e-3}
CLOADS = (50e-12, 200e-12)

# Bias and booster figures held fixed, at tt
BIAS_CORE = 8e-6
BOOSTER_STANDBY = 7e-6
BOOSTER_CURRENT = 40e-6
STEP_TIME = 1e-6
RAMP_TIME = 10e-6
TAIL_SATURATION = 0.2
WIRE_N1 = 5e-15
WIRE_MIRROR = 5e-15

# Limits
UGF_IDLE_MAX = 300e3
UGF_FULL_MIN = 1.4e6
P2_RATIO = 2.5
POLE_RATIO = 10.0
ZERO_RATIO = 0.1
PHASE_TARGET = 55.0
GAIN_RATIO = 100.0
REJECTION_1K = 10 ** (-40 / 20)
REJECTION_100K_LIMIT = 10 ** (-22 / 20)
REJECTION_100K_AIM = 10 ** (-23 / 20)
QUIESCENT_MAX = 120e-6
GATE_LOW = 0.3
GATE_HIGH_MARGIN = 0.05

# Input offset, one sigma. Three sigma of twice the offset (the divider gain)
# takes 13 mV of the 15 mV mismatch budget, leaving the rest to the divider.
OFFSET_SIGMA_MAX = 2.2e-3
AVT = {"sg13_hv_nmos": 7.0e-3, "sg13_hv_pmos": 4.5e-3}

# arctan(x) ~ 0.8055 x^0.7886 (lies within -0.5 to +8 % of arctan over
# 0.3 <= x <= 1.3, and within -0.5 to +32 % over 0.1 <= x <= 1.3)
ATAN_COEFFICIENT = 0.8055
ATAN_EXPONENT = 0.7886
ATAN_RANGE = (0.1, 1.3)
ATAN_ERROR = (-0.5, 32.0)


def atan_monomial(x):
    return ATAN_COEFFICIENT * x ** ATAN_EXPONENT


# ----------------------------------------------------------------------------
# Corner scaling of the passives
# ----------------------------------------------------------------------------
RPPD_CORNER = {"tt": 260.0, "slow": 286.0, "fast": 234.0}
CMIM_CORNER = {"tt": 1.0, "slow": 1.1, "fast": 0.9}
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6


def resistor_scale(corner):
    delta = characterise.CORNERS[corner]["temp"] - 27
    return RPPD_CORNER[corner] / RPPD_SHEET * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2)


def divider_current(corner):
    return DIVIDER_CURRENT / resistor_scale(corner)


# The beta multiplier gives I = ln(8) n UT / R, so every bias current follows
# absolute temperature over the rppd value; n is taken as constant.
def bias_scale(corner):
    kelvin = characterise.CORNERS[corner]["temp"] + 273.15
    return kelvin / 300.15 / resistor_scale(corner)


# ----------------------------------------------------------------------------
# Variables
# ----------------------------------------------------------------------------
# Units: um, pF, ohm, uA. i1 and i2 are the stage 1 tail and stage 2 load
# references at tt, which scale with the bias over corners. a1 is the share
# of the sense current added to the tail reference. a2 follows as a1 i2 / i1,
# so that M6 and M3/M4 keep equal current per square at every load and
# corner, which holds the systematic offset at zero.
BOUNDS = {
    "w_pass": (1000.0, 3000.0), "l_pass": (0.45, 0.6), "cc": (5.0, 15.0),
    "w1": (1.0, 400.0), "l1": (0.8, 4.0), "w3": (1.0, 400.0), "l3": (0.8, 4.0),
    "l6": (0.8, 4.0), "w7": (1.0, 400.0), "l7": (0.8, 4.0),
    "rd": (1e3, 1e7), "cd": (1.0, 50.0),
    "i1": (0.25, 40.0), "i2": (0.25, 40.0), "a1": (0.01, 2.0),
}


def bias_split(values):
    """Fixed parts at tt and adaptive ratios of the two bias currents (A, A/A)."""
    a1 = values["a1"]
    return {"i1": (values["i1"] * 1e-6, a1), "i2": (values["i2"] * 1e-6, a1 * values["i2"] / values["i1"])}


def bias_currents(values, corner, sense):
    split = bias_split(values)
    scale = bias_scale(corner)
    return tuple(split[k][0] * scale + split[k][1] * sense for k in ("i1", "i2"))


def derived(values):
    ratio = values["i2"] / (values["i1"] / 2)
    return {"w6": values["w3"] * ratio * values["l6"] / values["l3"], "l6": values["l6"]}


# ----------------------------------------------------------------------------
# Small-signal model
# ----------------------------------------------------------------------------
def device(fits, region, corner, w, l, current, vds):
    get = lambda q: fits[(region, corner, q)](w=w, l=l, i=current, vds=vds)
    return {q: get(q) for q in ("gm", "gds", "cgs", "cgd", "cdb", "vgs", "vdsat")}


def evaluate(values, fits):
    """Figures of the core at every corner and load."""
    extra = derived(values)
    figures = {}
    for corner, info in characterise.CORNERS.items():
        vbat = info["vbat"]
        rscale = resistor_scale(corner)
        cscale = CMIM_CORNER[corner]
        rd = values["rd"] * rscale
        cd = values["cd"] * 1e-12 * cscale
        cc = values["cc"] * 1e-12 * cscale
        for load, current in LOADS.items():
            f = {}
            pass_current = divider_current(corner) + current
            sense = pass_current / SENSE_RATIO
            i1, i2 = bias_currents(values, corner, sense)
            f["sense"] = sense
            f["i1"], f["i2"], f["pass_current"] = i1, i2, pass_current

            region = "pass_idle" if load == "idle" else "pass_full"
            mp = device(fits, region, corner, values["w_pass"], values["l_pass"],
                        pass_current, vbat - VOUT)
            m3 = device(fits, "amp_nmos", corner, values["w3"], values["l3"], i1 / 2, 0.6)
            m3 = device(fits, "amp_nmos", corner, values["w3"], values["l3"], i1 / 2,
                        max(m3["vgs"], 0.3))
            m1 = device(fits, "pair_pmos", corner, values["w1"], values["l1"], i1 / 2, 0.8)
            vsd1 = max(VREF + m1["vgs"] - m3["vgs"], 0.3)
            m1 = device(fits, "pair_pmos", corner, values["w1"], values["l1"], i1 / 2, vsd1)
            vgate = max(vbat - mp["vgs"], 0.3)
            m6 = device(fits, "amp_nmos", corner, extra["w6"], extra["l6"], i2, vgate)
            m7 = device(fits, "load_pmos", corner, values["w7"], values["l7"], i2,
                        max(mp["vgs"], 0.3))
            f.update(vsg_pass=mp["vgs"], vsg1=m1["vgs"], vgs3=m3["vgs"], vsd1=vsd1,
                     vdsat1=m1["vdsat"], vdsat6=m6["vdsat"], vdsat7=m7["vdsat"],
                     vgate=vbat - mp["vgs"])

            # stage 1 and stage 2
            g_out1 = m1["gds"] + m3["gds"]
            gm6_eff = m6["gm"]
            g_out2 = m6["gds"] + m7["gds"]
            g_high = m1["gm"] * gm6_eff / (g_out1 + 1 / rd)

            def transconductance(frequency):
                omega = 2 * math.pi * frequency
                z1 = 1 / (g_out1 + 1 / (rd + 1 / (1j * omega * cd)))
                return m1["gm"] * z1 * gm6_eff

            # output stage
            cc_eff = cc + mp["cgd"]
            cg = mp["cgs"] + m6["cdb"] + m7["cdb"] + m6["cgd"] + m7["cgd"]
            ugf = BETA * g_high / (2 * math.pi * cc_eff)
            offset = math.sqrt(2 * AVT["sg13_hv_pmos"] ** 2 / (values["w1"] * values["l1"])
                               + 2 * AVT["sg13_hv_nmos"] ** 2 / (values["w3"] * values["l3"])
                               * (m3["gm"] / m1["gm"]) ** 2)
            f.update(offset=offset, ugf=ugf, cg=cg, cc_eff=cc_eff, gm_pass=mp["gm"], g_out2=g_out2,
                     g_out1=g_out1, gm1=m1["gm"], gm6_eff=gm6_eff)
            for cload in CLOADS:
                cl = cload * cscale + mp["cdb"]
                p2 = mp["gm"] * cc_eff / (cl * (cc_eff + cg) + cc_eff * cg) / (2 * math.pi)
                f[f"p2_{int(cload * 1e12)}"] = p2
            f["zero_rhp"] = mp["gm"] / (2 * math.pi * cc_eff)

            # internal poles and the doublet
            c_n1 = m1["cdb"] + m1["cgd"] + m3["cdb"] + m3["cgd"] + m6["cgs"] + 2 * m6["cgd"] + WIRE_N1
            f["pole_n1"] = (g_out1 + 1 / rd) / (2 * math.pi * c_n1)
            c_mirror = 2 * m3["cgs"] + m3["cdb"] + m1["cdb"] + m1["cgd"] + WIRE_MIRROR
            f["pole_mirror"] = m3["gm"] / (2 * math.pi * c_mirror)
            f["zero_doublet"] = 1 / (2 * math.pi * rd * cd)
            f["pole_doublet"] = 1 / (2 * math.pi * (rd + 1 / g_out1) * cd)

            # phase margin, exact and by the monomial
            for cload in CLOADS:
                tag = int(cload * 1e12)
                ratios = [ugf / f[f"p2_{tag}"], ugf / f["zero_rhp"], ugf / f["pole_n1"],
                          ugf / f["pole_mirror"]]
                lag = sum(math.atan(x) for x in ratios)
                lag += math.atan(ugf / f["pole_doublet"]) - math.atan(ugf / f["zero_doublet"])
                f[f"pm_{tag}"] = 90 - math.degrees(lag)
                approximate = sum(atan_monomial(x) for x in ratios)
                approximate += atan_monomial(f["zero_doublet"] / ugf)
                f[f"lag_monomial_{tag}"] = approximate

            # rejection
            for frequency in (1e3, 100e3):
                omega = 2 * math.pi * frequency
                g = transconductance(frequency)
                rejection = abs(g_out2 + 1j * omega * cc_eff) / abs(BETA * g + 1j * omega * cc_eff)
                f[f"rejection_{int(frequency / 1e3)}k"] = rejection
                f[f"gain_{int(frequency / 1e3)}k"] = abs(g)

            # gate swing of a load step
            f["cg_full"] = cg
            figures[(corner, load)] = f

        idle, full = figures[(corner, "idle")], figures[(corner, "full")]
        charge = (full["cg"] + full["cc_eff"]) * (full["vsg_pass"] - idle["vsg_pass"])
        full["gate_charge"] = charge
        full["booster"] = BOOSTER_CURRENT * bias_scale(corner)

        # GATE must follow VBAT through Cc during the battery ramp
        idle["ramp_current"] = cc * vbat / RAMP_TIME
        idle["booster"] = full["booster"]
    return figures


# Stage 1 draws i1 twice (reference and tail), stage 2 draws i2 three times
# (reference, load and the doublet return replica).
def quiescent(values):
    sense = divider_current("tt") / SENSE_RATIO
    i1, i2 = bias_currents(values, "tt", sense)
    amplifier = 2 * i1 + 3 * i2
    return BIAS_CORE + BOOSTER_STANDBY + divider_current("tt") + sense + amplifier


def capacitor_area(values):
    return (values["cc"] + values["cd"]) * 1e-12 / CMIM_DENSITY


# ----------------------------------------------------------------------------
# Constraint set
# ----------------------------------------------------------------------------
class Model:
    """Evaluates the figures once per point for every constraint."""

    def __init__(self, fits):
        self.fits = fits
        self.key = None
        self.figures = None

    def __call__(self, values):
        key = tuple(sorted(values.items()))
        if key != self.key:
            self.key = key
            self.figures = evaluate(values, self.fits)
        return self.figures


def build(fits):
    """Constraints as name -> f(values), each to hold as f <= 1."""
    model = Model(fits)
    constraints = {}

    def add(name, function):
        constraints[name] = function

    for corner, info in characterise.CORNERS.items():
        vbat = info["vbat"]
        at = lambda v, c=corner, k="idle": model(v)[(c, k)]
        for load in LOADS:
            tag = f"{corner} {load}"
            get = lambda v, c=corner, k=load: model(v)[(c, k)]
            add(f"internal pole N1 >= 10 UGF [{tag}]",
                lambda v, g=get: POLE_RATIO * g(v)["ugf"] / g(v)["pole_n1"])
            add(f"mirror pole >= 10 UGF [{tag}]",
                lambda v, g=get: POLE_RATIO * g(v)["ugf"] / g(v)["pole_mirror"])
            add(f"doublet zero <= 0.1 UGF [{tag}]",
                lambda v, g=get: g(v)["zero_doublet"] / (ZERO_RATIO * g(v)["ugf"]))
            for cload in CLOADS:
                ctag = int(cload * 1e12)
                add(f"phase margin >= 55 deg, {ctag} pF [{tag}]",
                    lambda v, g=get, t=ctag: g(v)[f"lag_monomial_{t}"] / math.radians(90 - PHASE_TARGET))
            add(f"G(1 kHz) >= 100 gds at GATE [{tag}]",
                lambda v, g=get: GAIN_RATIO * g(v)["g_out2"] / g(v)["gain_1k"])
            add(f"rejection 1 kHz <= -40 dB [{tag}]",
                lambda v, g=get: g(v)["rejection_1k"] / REJECTION_1K)
            add(f"input offset sigma <= 2.2 mV [{tag}]",
                lambda v, g=get: g(v)["offset"] / OFFSET_SIGMA_MAX)
            add(f"pair saturation [{tag}]",
                lambda v, g=get: (g(v)["vgs3"] + g(v)["vdsat1"]) / (VREF + g(v)["vsg1"]))
            add(f"GATE low range [{tag}]",
                lambda v, g=get: g(v)["vdsat6"] / g(v)["vgate"])
            add(f"GATE high range [{tag}]",
                lambda v, g=get: (g(v)["vdsat7"] + GATE_HIGH_MARGIN) / g(v)["vsg_pass"])

        full = lambda v, c=corner: model(v)[(c, "full")]
        add(f"UGF no load <= 300 kHz [{corner}]", lambda v, g=at: g(v)["ugf"] / UGF_IDLE_MAX)
        add(f"UGF no load <= p2/2.5 [{corner}]",
            lambda v, g=at: P2_RATIO * g(v)["ugf"] / g(v)["p2_200"])
        add(f"UGF 10 mA >= 1.4 MHz [{corner}]", lambda v, g=full: UGF_FULL_MIN / g(v)["ugf"])
        add(f"rejection 100 kHz <= -23 dB [{corner} full]",
            lambda v, g=full: g(v)["rejection_100k"] / REJECTION_100K_AIM)
        add(f"booster gate charge [{corner}]",
            lambda v, g=full: g(v)["gate_charge"] / (g(v)["booster"] * STEP_TIME))
        add(f"stage 1 headroom [{corner}]",
            lambda v, g=full, b=vbat: (TAIL_SATURATION + g(v)["vsg1"] + VREF) / b)

    vbat_slow = characterise.CORNERS["slow"]["vbat"]
    add("pass drive 10 mA, gate 0.3 V [slow]",
        lambda v: model(v)[("slow", "full")]["vsg_pass"] / (vbat_slow - GATE_LOW))
    add("quiescent <= 120 uA [tt]", lambda v: quiescent(v) / QUIESCENT_MAX)

    # fit ranges
    pass_idle, pass_full = REGIONS["pass_idle"], REGIONS["pass_full"]
    pair_p, load_p, amp_n = REGIONS["pair_pmos"], REGIONS["load_pmos"], REGIONS["amp_nmos"]
    for load, region in (("idle", pass_idle), ("full", pass_full)):
        density = lambda v, k=load: model(v)[("tt", k)]["pass_current"] / v["w_pass"]
        add(f"pass density below fit range top [{load}]",
            lambda v, d=density, r=region: d(v) / r.density[1])
        add(f"pass density above fit range floor [{load}]",
            lambda v, d=density, r=region: r.density[0] / d(v))
    for load in LOADS:
        for corner in characterise.CORNERS:
            get = lambda v, c=corner, k=load: model(v)[(c, k)]
            for name, width, region, half in (("M1", "w1", pair_p, True), ("M3", "w3", amp_n, True),
                                              ("M6", "w6", amp_n, False), ("M7", "w7", load_p, False)):
                def density(v, g=get, w=width, h=half):
                    current = g(v)["i1"] / 2 if h else g(v)["i2"]
                    return current / (derived(v)["w6"] if w == "w6" else v[w])
                add(f"{name} density below fit range top [{corner} {load}]",
                    lambda v, d=density, r=region: d(v) / r.density[1])
                add(f"{name} density above fit range floor [{corner} {load}]",
                    lambda v, d=density, r=region: r.density[0] / d(v))
    return constraints, model


def objective(values):
    """Quiescent current in uA plus a small area term to pick one point."""
    gates = sum(values[w] * values[l] for w, l in (("w1", "l1"), ("w3", "l3"), ("w7", "l7")))
    gates += derived(values)["w6"] * values["l6"]
    area = gates / 1e4 + values["w_pass"] * values["l_pass"] / 1e5 + (values["cc"] + values["cd"]) / 1e3
    return quiescent(values) * 1e6 + area
