from dataclasses import dataclass

MARGIN = 0.05  # V inside the knob window
SIGMAS = 4
POWER_MAX = 0.8e-3  # W, 20% under the specification
GAIN_DB = (0.0, 2.0)
A_CM_TUNED = 0.5
A_CM_ANY = 1.0
CF_OVER_PARASITIC = 2.5  # derived in doc/sizing.rst from the parasitic estimate's error
Q_SHARE = (0.8, 1.2)  # of the target Q, the specification's 8 to 12 at Q 10
FC_REACH = 0.05  # the specification's fc_reach row, as a share of the target


# RULE MARGINS

def q_band(q, shares=Q_SHARE):
    """The Q band of a target, rounded so that Q 10 gives exactly 8 and 12."""
    return tuple(round(share * q, 9) for share in shares)


def window_margin(value, low, high, inside=MARGIN):
    """Distance of value from the nearer edge of [low + inside, high - inside]; negative outside."""
    return min(value - (low + inside), (high - inside) - value)


def upper_margin(value, limit):
    return limit - value


def lower_margin(value, limit):
    return value - limit


def band_margin(value, low, high):
    return min(value - low, high - value)


@dataclass
class RuleResult:
    rule: str
    corner: str
    value: float
    limit: str
    margin: float
    unit: str

    @property
    def passed(self):
        return self.margin >= 0


# RULES AT ONE CORNER

def unreached(prediction, fc, q):
    """Why a prediction did not reach its target on the knob grid, or an empty string."""
    if prediction.fixed:
        return ""
    if not prediction.reached:
        return prediction.note or "a knob ran out of its window"
    if abs(prediction.fc - fc) > FC_REACH * fc:
        return f"VDDC cannot set fc {fc / 1e6:g} MHz within 5% (fc {prediction.fc / 1e6:.4g} MHz at code {prediction.vddc_code})"
    low, high = q_band(q)
    if not low <= prediction.q <= high:
        return (f"VDDQ cannot set Q {q:g} within {low:g} to {high:g} on the knob grid "
                f"(Q {prediction.q:.4g} at code {prediction.vddq_code})")
    return ""


def rules(prediction, corner, q):
    """Every sizing rule at one corner, as margins that are negative where the rule fails."""
    p, low, high = prediction, corner.vknob_min, corner.vdd
    q_low, q_high = q_band(q)
    name = corner.name
    stable = RuleResult("stable_at_floor", name, 1.0 if p.stable_at_floor else 0.0, "T1 + T2 > 0 with VDDQ at the floor",
                        1.0 if p.stable_at_floor else -1.0, "")
    t1 = RuleResult("t1_positive", name, p.t1 * 1e6, "T1 > 0", lower_margin(p.t1 * 1e6, 0.0), "uS")
    t2 = RuleResult("t2_positive", name, p.t2 * 1e6, "T2 > 0", lower_margin(p.t2 * 1e6, 0.0), "uS")
    if p.fixed:
        return [stable, t1, t2, RuleResult("a_cm_any_vddq", name, p.a_cm, f"A_cm < {A_CM_ANY} at the floor",
                                           upper_margin(p.a_cm, A_CM_ANY) - 1e-9, "")]
    return [
        RuleResult("fc_window", name, p.vddc, f"VDDC in [{low + MARGIN:.2f}, {high - MARGIN:.2f}] V",
                   window_margin(p.vddc, low, high) if p.reached else -1.0, "V"),
        RuleResult("q_window", name, p.vddq, f"VDDQ in [{low + MARGIN:.2f}, {high - MARGIN:.2f}] V",
                   window_margin(p.vddq, low, high) if p.reached else -1.0, "V"),
        RuleResult("vddc_spread", name, SIGMAS * p.sigma_vddc_mv, f"4 sigma <= {1e3 * MARGIN:.0f} mV",
                   upper_margin(SIGMAS * p.sigma_vddc_mv, 1e3 * MARGIN), "mV"),
        RuleResult("vddq_spread", name, SIGMAS * p.sigma_vddq_mv, f"4 sigma <= {1e3 * MARGIN:.0f} mV",
                   upper_margin(SIGMAS * p.sigma_vddq_mv, 1e3 * MARGIN), "mV"),
        RuleResult("q_on_grid", name, p.q, f"Q {q_low:g} to {q_high:g} on the knob grid",
                   band_margin(p.q, q_low, q_high), ""),
        t1, t2,
        RuleResult("a_cm_tuned", name, p.a_cm, f"A_cm <= {A_CM_TUNED}", upper_margin(p.a_cm, A_CM_TUNED), ""),
        RuleResult("a_cm_any_vddq", name, p.a_cm_worst, f"A_cm < {A_CM_ANY} for VDDQ 0 to {high} V",
                   upper_margin(p.a_cm_worst, A_CM_ANY) - 1e-9, ""),
        RuleResult("power", name, p.power_mw, f"<= {1e3 * POWER_MAX:.1f} mW", upper_margin(p.power_mw, 1e3 * POWER_MAX), "mW"),
        RuleResult("gain", name, p.gain_db, f"{GAIN_DB[0]:g} to {GAIN_DB[1]:g} dB", band_margin(p.gain_db, *GAIN_DB), "dB"),
        RuleResult("cf_over_parasitic", name, p.parasitic_ratio, f">= {CF_OVER_PARASITIC:g}",
                   lower_margin(p.parasitic_ratio, CF_OVER_PARASITIC), ""),
        stable,
    ]
