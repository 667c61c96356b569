"""The linearity audit (check-linear): classes of each (point, parameter) pair and flags of each table point.

For a response D(x) = D0 + D1·x + D2·x² + D3·x³ + D4·x⁴ in one parameter x (in sigmas), the central
difference at step e is C(e) = (D(e) − D(−e)) / (2e) = D1 + D3·e² and the even residual is
R(e) = (D(e) + D(−e)) / 2 − D0 = D2·e² + D4·e⁴. These carry over the two checks that the AC small-signal
analysis reference applies to its zero-frequency gain: the derivative agrees with a central difference
(C(e2) against the sensitivity S = C(h) of sens), and the nonlinear part grows as the square of the step
(R(e2) / R(e1) against (e2 / e1)², 100 for --eps 0.1,1). The classes and flags follow the method note
(Linearity classes); every figure here is in seconds."""
import math
from dataclasses import dataclass, field

ODD_LIMIT = 0.04e-12      # |C(e2) − S| − 3G past which a pair departs in its odd part, s
SHIFT_LIMIT = 0.15e-12    # sigma shift that a pair or a point may hide, s
SHARE = 0.01              # share of the point's sum of S² + 2R² that makes a departing pair flag it
FLOOR_FACTOR = 3.0        # floors count three times
SMALL_STEPS = (0.8, 1.0, 1.2)   # the small steps, as multiples of the first --eps
STEP_SPREAD = (0.9, 1.1)        # maximum steps of the floor decks, as multiples of the deck rules' own

DEPARTS_ODD = "departs (odd part)"
LINEAR = "linear"
DEPARTS = "departs"
QUADRATIC = "quadratic"
NEGLIGIBLE = "negligible"
UNRESOLVED = "unresolved"
CLASSES = (DEPARTS_ODD, LINEAR, DEPARTS, QUADRATIC, NEGLIGIBLE, UNRESOLVED)
PASSING = (LINEAR, QUADRATIC, NEGLIGIBLE)


class LinearityError(Exception):
    pass


@dataclass(frozen=True)
class Steps:
    """The two steps of --eps and the sensitivity step of sens, all in sigmas."""
    small: float
    large: float
    sens: float

    def __post_init__(self):
        if not (math.isfinite(self.small) and math.isfinite(self.large) and 0 < self.small and self.large <= 3):
            raise LinearityError(f"steps {self.small!r} and {self.large!r} must lie above 0 and at most 3 sigma")
        if not self.large >= 2 * self.small:
            raise LinearityError(f"the second step {self.large:g} must be at least twice the first {self.small:g}, "
                                 f"so that the tenfold check has a ratio to judge")
        if not self.sens < self.large:
            raise LinearityError(f"the sens step {self.sens:g} must lie below the second step {self.large:g}, so "
                                 f"that C({self.large:g}) - S shows a cubic part")

    @property
    def ratio(self) -> float:
        """R(e2) / R(e1) while the quadratic term dominates: (e2 / e1)²."""
        return (self.large / self.small) ** 2

    @property
    def odd_gain(self) -> float:
        """C(e2) − C(h) per unit of cubic coefficient D3: e2² − h², 0.75 for e2 = 1 and h = 0.5."""
        return self.large ** 2 - self.sens ** 2

    def small_steps(self) -> tuple[float, ...]:
        return tuple(factor * self.small for factor in SMALL_STEPS)


def parse_eps(text: str) -> tuple[float, float]:
    """--eps e1,e2: two different positive steps in sigmas, the smaller first."""
    parts = [part.strip() for part in text.split(",")]
    if len(parts) != 2:
        raise ValueError(f"needs two steps, e1,e2, not {text!r}")
    try:
        values = [float(part) for part in parts]
    except ValueError:
        raise ValueError(f"needs two numbers, e1,e2, not {text!r}") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"needs two positive steps, not {text!r}")
    if values[0] >= values[1]:
        raise ValueError(f"needs the smaller step first and two different steps, not {text!r}")
    return values[0], values[1]


def spread(values) -> float:
    """The range of a few values: largest less smallest."""
    values = list(values)
    if not values:
        raise LinearityError("a floor needs at least one value")
    return max(values) - min(values)


def residual(high: float, low: float, centre: float) -> float:
    """R(e) = (D(e) + D(−e)) / 2 − D0."""
    return (high + low) / 2 - centre


def difference(high: float, low: float, step: float) -> float:
    """C(e) = (D(e) − D(−e)) / (2e)."""
    return (high - low) / (2 * step)


@dataclass(frozen=True)
class Pair:
    """The measured figures of one (point, parameter) pair, in seconds. C and S_odd come from the decks of the
    odd check, whose maximum step is finer than that of sens; S_odd is S where they are the same decks."""
    parameter: str
    S: float        # C(h), the sensitivity of sens
    C: float        # C(e2)
    R1: float       # R(e1)
    R2: float       # R(e2)
    F: float        # even floor: the noise of a residual
    G: float        # odd floor: the noise of C(e2) − C(h)
    S_odd: float | None = None   # C(h) beside C(e2)

    def odd_part(self) -> float:
        """C(e2) − C(h) = D3·(e2² − h²)."""
        return self.C - (self.S if self.S_odd is None else self.S_odd)

    def departure(self, steps: Steps) -> float:
        """|R(e1) − R(e2)·(e1/e2)²|, zero for a quadratic residual."""
        return abs(self.R1 - self.R2 / steps.ratio)

    def even(self, steps: Steps) -> tuple[float, float]:
        """D2 and D4. Where the residual does not grow as the square of the step, past three floors, both come
        from R(e1) and R(e2); elsewhere the residual is read as quadratic, D2 = R(e2)/e2² and D4 = 0."""
        if self.departure(steps) <= FLOOR_FACTOR * self.F:
            return self.R2 / steps.large ** 2, 0.0
        small, large = steps.small ** 2, steps.large ** 2
        quartic = (self.R2 - self.R1 * steps.ratio) / (large * (large - small))
        return (self.R1 - quartic * small ** 2) / small, quartic

    def even_variance(self, steps: Steps) -> float:
        """Var(D2·x² + D4·x⁴) = 2·D2² + 24·D2·D4 + 96·D4² for a unit normal x."""
        quadratic, quartic = self.even(steps)
        return 2 * quadratic ** 2 + 24 * quadratic * quartic + 96 * quartic ** 2

    def variance(self, steps: Steps, worst: bool = False) -> float:
        """Var(D1·x + D2·x² + D3·x³ + D4·x⁴) = D1² + 6·D1·D3 + 15·D3² + the even variance, with
        D3 = (C(e2) − C(h)) / (e2² − h²) and D1 = S − h²·D3. With worst, a cubic whose sign the odd floor does
        not resolve takes the magnitude |C(e2) − C(h)| + 3G in the sign that adds the most."""
        odd = self.odd_part()
        if worst and abs(odd) <= FLOOR_FACTOR * self.G:
            odd = math.copysign(abs(odd) + FLOOR_FACTOR * self.G, self.S if self.S else 1.0)
        cubic = odd / steps.odd_gain
        linear = self.S - steps.sens ** 2 * cubic
        return linear ** 2 + 6 * linear * cubic + 15 * cubic ** 2 + self.even_variance(steps)

    def shift(self, steps: Steps) -> float:
        """The pair's own sigma less |S|, signed: sqrt(variance) − |S|."""
        return math.sqrt(max(self.variance(steps), 0.0)) - abs(self.S)

    def weight(self, steps: Steps) -> float:
        """S² and the even variance, the pair's part of the point's sum."""
        return self.S ** 2 + self.even_variance(steps)

    def ratio(self) -> float | None:
        """The measured R(e2) / R(e1); None where R(e1) is zero."""
        return self.R2 / self.R1 if self.R1 else None


def classify(pair: Pair, steps: Steps) -> tuple[str, str]:
    """The first class whose rule holds (method note, Linearity classes), with the rule that gave it."""
    odd = abs(pair.odd_part())
    odd_floor = FLOOR_FACTOR * pair.G
    if odd - odd_floor > ODD_LIMIT:
        return DEPARTS_ODD, (f"|C({steps.large:g}) - S| = {odd * 1e12:.4g} ps exceeds three odd floors "
                             f"({odd_floor * 1e12:.4g} ps) by more than {ODD_LIMIT * 1e12:g} ps")
    if odd + odd_floor > ODD_LIMIT:
        return UNRESOLVED, (f"|C({steps.large:g}) - S| = {odd * 1e12:.4g} ps and three odd floors "
                            f"({odd_floor * 1e12:.4g} ps) do not place it below {ODD_LIMIT * 1e12:g} ps")
    floor = FLOOR_FACTOR * pair.F
    hidden = math.sqrt(pair.S ** 2 + 2 * (floor / steps.large ** 2) ** 2) - abs(pair.S)
    if abs(pair.R2) <= floor and hidden < SHIFT_LIMIT:
        return LINEAR, (f"|R({steps.large:g})| = {abs(pair.R2) * 1e12:.4g} ps lies within three floors "
                        f"({floor * 1e12:.4g} ps), which hide a sigma shift of {hidden * 1e12:.4g} ps")
    departure = pair.departure(steps)
    shift = pair.shift(steps)
    if departure > floor and abs(shift) >= SHIFT_LIMIT:
        return DEPARTS, (f"R({steps.small:g}) departs from R({steps.large:g}) / {steps.ratio:g} by "
                         f"{departure * 1e12:.4g} ps, past three floors ({floor * 1e12:.4g} ps), with a sigma shift "
                         f"of {shift * 1e12:+.4g} ps")
    if abs(pair.R2) / steps.ratio >= floor:
        return QUADRATIC, (f"|R({steps.large:g})| / {steps.ratio:g} = {abs(pair.R2) / steps.ratio * 1e12:.4g} ps "
                           f"is resolved against three floors ({floor * 1e12:.4g} ps)")
    if abs(shift) < SHIFT_LIMIT:
        return NEGLIGIBLE, f"the sigma shift {shift * 1e12:+.4g} ps lies within {SHIFT_LIMIT * 1e12:g} ps"
    return UNRESOLVED, (f"|R({steps.large:g})| = {abs(pair.R2) * 1e12:.4g} ps is neither resolved nor small, with "
                        f"a sigma shift of {shift * 1e12:+.4g} ps")


@dataclass
class Verdict:
    """The flag of one table point, with the classes of its pairs and the reasons that flag it."""
    flagged: bool
    classes: dict[str, tuple[str, str]] = field(default_factory=dict)   # parameter: class, rule
    reasons: list[dict] = field(default_factory=list)
    sens_sigma: float = 0.0
    hidden_shift: float = 0.0


def judge(pairs: list[Pair], steps: Steps) -> Verdict:
    """The point rules: a departing or unresolved pair with at least 1 % of the sum of S² and even variances
    or a sigma shift of its own of 0.15 ps either way flags the point, and so do the other pairs together when
    they may move the sigma by 0.15 ps. A point without pairs, or whose sum is zero while a pair departs or is unresolved, is
    flagged, because nothing there was shown to hold."""
    if not pairs:
        return Verdict(True, reasons=[{"reason": "the point has no judged pair"}])
    classes = {pair.parameter: classify(pair, steps) for pair in pairs}
    if len(classes) != len(pairs):
        raise LinearityError("a point names one parameter twice")
    total = sum(pair.weight(steps) for pair in pairs)
    verdict = Verdict(False, classes, sens_sigma=math.sqrt(sum(pair.S ** 2 for pair in pairs)))
    flagging = set()
    for pair in pairs:
        kind = classes[pair.parameter][0]
        if kind in PASSING:
            continue
        share = pair.weight(steps) / total if total > 0 else None
        shift = pair.shift(steps)
        why = []
        if share is None:
            why.append("the point's sum of S² and even variances is zero, so no share can clear it")
        elif share >= SHARE:
            why.append(f"it carries {share * 100:.3g} % of the point's sum of S² and even variances")
        if abs(shift) >= SHIFT_LIMIT:
            why.append(f"its sigma shift by the polynomial through the steps is {shift * 1e12:+.4g} ps")
        if why:
            flagging.add(pair.parameter)
            verdict.reasons.append({"parameter": pair.parameter, "class": kind, "rule": classes[pair.parameter][1],
                                    "ratio": pair.ratio(), "shift": shift, "share": share,
                                    "reason": f"{pair.parameter} {kind}: " + "; ".join(why)})
    base = sum(pair.S ** 2 for pair in pairs)
    extra = sum(pair.variance(steps, worst=True) - pair.S ** 2 for pair in pairs if pair.parameter not in flagging)
    verdict.hidden_shift = math.sqrt(max(base + extra, 0.0)) - math.sqrt(base)
    if abs(verdict.hidden_shift) >= SHIFT_LIMIT:
        verdict.reasons.append({"parameter": None, "class": None, "rule": None, "ratio": None,
                                "shift": verdict.hidden_shift, "share": None,
                                "reason": f"the pairs that flag nothing may together move the sigma by "
                                          f"{verdict.hidden_shift * 1e12:+.4g} ps (their even and cubic parts)"})
    verdict.flagged = bool(verdict.reasons)
    return verdict


def worst(verdict: Verdict) -> dict | None:
    """The flagging reason of largest sigma shift either way; the first such reason where several tie."""
    best = None
    for reason in verdict.reasons:
        if best is None or reason["shift"] is not None and (best["shift"] is None
                                                             or abs(reason["shift"]) > abs(best["shift"])):
            best = reason
    return best
