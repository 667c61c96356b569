"""The linearity classifier (method note, Linearity classes) on synthetic responses D(x) in picoseconds, reduced
to pairs through the real arithmetic of linearity.difference and linearity.residual; no ngspice."""
import math

import numpy as np
import pytest
from numpy.polynomial.hermite_e import hermegauss

from apex_spread import linearity
from apex_spread.linearity import Pair, Steps, classify, difference, judge, parse_eps, residual, spread, worst

PS = 1e-12
FS = 1e-3              # a femtosecond in picoseconds
STEPS = Steps(0.1, 1, 0.5)
D0 = 50.0              # a nominal delay, ps, so that the residuals are taken against a real centre
NODES, WEIGHTS = hermegauss(40)


def poly(S=0.0, d2=0.0, d3=0.0, d4=0.0, steps=STEPS):
    """D(x) = D0 + D1·x + d2·x² + d3·x³ + d4·x⁴ in ps, with D1 chosen so that C(h) = S."""
    d1 = S - steps.sens ** 2 * d3
    return lambda x: D0 + d1 * x + d2 * x ** 2 + d3 * x ** 3 + d4 * x ** 4


def make_pair(name, D, F=0.0, G=0.0, steps=STEPS, extra=None):
    """The pair of D (ps) evaluated at ±e1, ±e2, ±h and 0, in seconds; extra adds ps to D at given x."""
    extra = extra or {}

    def value(x):
        return (D(x) + extra.get(x, 0.0)) * PS

    centre = value(0.0)
    e1, e2, h = steps.small, steps.large, steps.sens
    return Pair(name, S=difference(value(h), value(-h), h), C=difference(value(e2), value(-e2), e2),
                R1=residual(value(e1), value(-e1), centre), R2=residual(value(e2), value(-e2), centre),
                F=F * PS, G=G * PS)


def variance(D):
    """Var D(x) for a unit normal x, by Gauss–Hermite quadrature, in ps²."""
    values = D(NODES)
    norm = math.sqrt(2 * math.pi)
    mean = WEIGHTS @ values / norm
    return float(WEIGHTS @ (values - mean) ** 2 / norm)


def true_error(responses, pairs):
    """True sigma less the sensitivity sigma, ps, for independent parameters."""
    return (math.sqrt(sum(variance(D) for D in responses))
            - math.sqrt(sum(pair.S ** 2 for pair in pairs)) / PS)


def shift_residual(S, target):
    """R(1) whose pair sigma shift sqrt(S² + 2R²) − |S| equals target, ps."""
    return math.sqrt(((abs(S) + target) ** 2 - S ** 2) / 2)


# REVIEW CASES
def test_review2_cubic_classed_linear():
    D = poly(S=4.25, d3=1.0)                      # D0 + 4x + x³
    pair = make_pair("p", D)
    assert abs(pair.R1) < 1e-26 and abs(pair.R2) < 1e-26
    assert (pair.C - pair.S) / PS == pytest.approx(0.75)
    assert classify(pair, STEPS)[0] == linearity.DEPARTS_ODD
    assert judge([pair], STEPS).flagged
    assert math.sqrt(variance(D)) == pytest.approx(7.4, abs=0.05)
    assert true_error([D], [pair]) == pytest.approx(3.2, abs=0.05)


def test_review2_noisy_point_linear():
    D = poly(S=1.0, d2=0.6)
    pairs = [make_pair(f"p{i}", D, F=0.2) for i in range(30)]
    floor = 3 * pairs[0].F
    assert abs(pairs[0].R2) <= floor * (1 + 1e-9)          # a floor-only rule would class it linear
    assert classify(pairs[0], STEPS)[0] == linearity.UNRESOLVED
    verdict = judge(pairs, STEPS)
    assert verdict.flagged
    assert math.sqrt(30 * variance(D)) == pytest.approx(7.2, abs=0.05)
    assert true_error([D] * 30, pairs) == pytest.approx(1.7, abs=0.05)


def test_review2_flat_slope_departs():
    flat, other = poly(d2=1.0, d4=0.5), poly(S=10.0)
    pairs = [make_pair("flat", flat, F=0.001), make_pair("other", other, F=0.001)]
    assert pairs[0].S == 0.0
    assert classify(pairs[0], STEPS)[0] == linearity.DEPARTS
    assert classify(pairs[1], STEPS)[0] == linearity.LINEAR
    verdict = judge(pairs, STEPS)
    assert verdict.flagged
    reason = verdict.reasons[0]
    assert reason["parameter"] == "flat" and reason["share"] >= linearity.SHARE
    assert pairs[0].S ** 2 / sum(p.S ** 2 for p in pairs) == 0.0   # a share of S² alone would drop it
    assert math.sqrt(variance(flat) + variance(other)) == pytest.approx(11.7, abs=0.05)


def test_review3_floor_near_zero():
    D = poly(S=6.04, d2=0.7 * FS)
    pattern = {0.1: 0.045 * FS, -0.1: 0.045 * FS}   # the step pattern, even at ±e1
    pairs = [make_pair(name, D, F=0.006 * FS, extra=pattern) for name in ("nfet_a", "nfet_b")]
    pair = pairs[0]
    assert pair.S / PS == pytest.approx(6.04)
    assert pair.R2 / PS == pytest.approx(0.7 * FS)
    departure = abs(pair.R1 - pair.R2 / STEPS.ratio)
    assert departure / PS == pytest.approx(0.045 * FS, rel=1e-6)
    assert departure > 3 * pair.F                  # past the floor, so a floor-only departure rule flags it
    assert classify(pair, STEPS)[0] == linearity.NEGLIGIBLE
    assert not judge(pairs, STEPS).flagged


def test_review3_odd_part_noise():
    D = poly(S=4.075, d3=0.3)                     # D0 + 4x + 0.3x³
    # three decks (maximum step ±10 %) whose C(0.1) carries 0.1 ps of noise, the first one measured
    noises = (0.1, 0.0, 0.05)
    decks = [{0.1: n * 0.1, -0.1: -n * 0.1} for n in noises]       # odd: moves C(0.1) by n
    e1, e2, h = STEPS.small, STEPS.large, STEPS.sens

    def value(x, deck):
        return (D(x) + deck.get(x, 0.0)) * PS

    c_small = [difference(value(e1, deck), value(-e1, deck), e1) for deck in decks]
    c_large = [difference(value(e2, deck), value(-e2, deck), e2) for deck in decks]
    slopes = [difference(value(h, deck), value(-h, deck), h) for deck in decks]
    assert c_small[0] / PS == pytest.approx(4.003 + 0.1)
    # a rule on C(1) − C(0.1), with its floor taken over the same decks, passes the pair
    old_floor = spread(cl - cs for cl, cs in zip(c_large, c_small))
    assert old_floor / PS == pytest.approx(0.1)
    assert abs(c_large[0] - c_small[0]) - 3 * old_floor <= linearity.ODD_LIMIT
    pair = make_pair("p", D, G=spread(cl - s for cl, s in zip(c_large, slopes)) / PS, extra=decks[0])
    assert true_error([D], [pair]) == pytest.approx(0.88, abs=0.005)
    # C(1) − S carries none of that noise
    assert classify(pair, STEPS)[0] == linearity.DEPARTS_ODD
    assert judge([pair], STEPS).flagged


def test_review3_per_point_sum():
    D = poly(S=4.0, d2=0.78, d3=0.05)
    pairs = [make_pair(f"p{i}", D, F=0.2601) for i in range(30)]
    assert abs(pairs[0].C - pairs[0].S) / PS == pytest.approx(0.0375)
    assert all(classify(pair, STEPS)[0] == linearity.LINEAR for pair in pairs)
    verdict = judge(pairs, STEPS)
    assert verdict.flagged
    assert [reason["parameter"] for reason in verdict.reasons] == [None]
    error = true_error([D] * 30, pairs)
    assert error == pytest.approx(1.55, abs=0.01)
    assert verdict.hidden_shift / PS == pytest.approx(error, rel=1e-9)


def test_review3_quartic_share():
    quartic, other = poly(d4=0.674), poly(S=10.0)
    pairs = [make_pair("quartic", quartic, F=0.001), make_pair("other", other, F=0.001)]
    assert classify(pairs[0], STEPS)[0] == linearity.DEPARTS
    # read as quadratic, the pair would carry 0.9 % of S² + 2R(1)²
    assert 2 * 0.674 ** 2 / (100 + 2 * 0.674 ** 2) == pytest.approx(0.009, abs=0.0001)
    verdict = judge(pairs, STEPS)
    assert verdict.flagged
    reason = verdict.reasons[0]
    assert reason["parameter"] == "quartic"
    # its departure gives D4, and the even variance 96·D4² its real share and shift
    assert reason["share"] == pytest.approx(96 * 0.674 ** 2 / (100 + 96 * 0.674 ** 2), rel=1e-6)
    assert reason["shift"] / PS == pytest.approx(math.sqrt(variance(quartic)), rel=1e-6)
    assert math.sqrt(variance(quartic) + variance(other)) > 10 + 1.5


def test_review7_quartic_over_a_linear_slope():
    # D = 20x + x⁴ ps: the ratio is 10,000, and the quadratic reading gives a shift of 0.05 ps
    D = poly(S=20.0, d4=1.0)
    pair = make_pair("p", D, F=0.0005)
    assert pair.ratio() == pytest.approx(1e4, rel=1e-3)
    assert classify(pair, STEPS)[0] == linearity.DEPARTS
    assert judge([pair], STEPS).flagged
    assert true_error([D], [pair]) == pytest.approx(2.27, abs=0.01)


@pytest.mark.xfail(strict=True, reason=(
    "study:miss:review7-quartic-below-floor: D = 4x + 0.1x² + 0.9x⁴ ps beside a 30 ps pair, with a departure "
    "0.99 of 3F (F = 3 fs), is classed quadratic and the point is not flagged, although the true sigma is "
    "31.56 ps against 30.27 ps; at e1 = 0.1 a quartic below 3F / 0.0099 (0.9 ps at F = 3 fs) is not resolved"))
def test_review7_quartic_below_the_floor():
    F = 0.003
    d4 = 3 * F * 0.99 / (STEPS.small ** 2 * (1 - STEPS.small ** 2))
    D = poly(S=4.0, d2=1.0 - d4, d4=d4)
    pair, big = make_pair("p", D, F=F), make_pair("big", poly(S=30.0), F=0.01)
    assert true_error([D, poly(S=30.0)], [pair, big]) > 1.2
    assert judge([pair, big], STEPS).flagged


# LIMITS, each a little either side
SIDES = [pytest.param(1.01, True, id="past"), pytest.param(0.99, False, id="inside")]


@pytest.mark.parametrize("factor, past", SIDES)
def test_odd_tolerance_limit(factor, past):
    # past the limit by three floors departs; inside it the floors leave the pair unresolved
    G = 0.01
    odd = linearity.ODD_LIMIT / PS * factor + 3 * G
    pair = make_pair("p", poly(S=4.0, d3=odd / STEPS.odd_gain), F=0.01, G=G)
    assert abs(pair.C - pair.S) / PS == pytest.approx(odd)
    assert classify(pair, STEPS)[0] == (linearity.DEPARTS_ODD if past else linearity.UNRESOLVED)


@pytest.mark.parametrize("factor, past", SIDES)
def test_odd_part_placed_below_the_limit(factor, past):
    # |C(1) − S| + 3G below the limit passes the odd rule
    G = 0.004
    odd = linearity.ODD_LIMIT / PS * factor - 3 * G
    pair = make_pair("p", poly(S=20.0, d3=odd / STEPS.odd_gain), F=0.01, G=G)
    assert classify(pair, STEPS)[0] == (linearity.UNRESOLVED if past else linearity.LINEAR)


def test_the_odd_limit_keeps_one_cubic_below_a_tenth_of_the_bound():
    # a cubic that moves C(1) − S by the limit moves the sigma by 2.75·D3
    D = poly(S=20.0, d3=linearity.ODD_LIMIT / PS / STEPS.odd_gain)
    pair = make_pair("p", D)
    assert 0 < true_error([D], [pair]) < linearity.SHIFT_LIMIT / PS


@pytest.mark.parametrize("factor, past", SIDES)
def test_odd_floor_alone_limit(factor, past):
    G = linearity.ODD_LIMIT / PS / 3 * factor
    pair = make_pair("p", poly(S=4.0), F=0.01, G=G)
    assert classify(pair, STEPS)[0] == (linearity.UNRESOLVED if past else linearity.LINEAR)
    assert judge([pair], STEPS).flagged is past


def scaled(target, build):
    """The scale k at which build(k) gives a pair whose sigma shift is target ps, by bisection."""
    low, high = 0.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if build(middle).shift(STEPS) / PS < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("factor, past", SIDES)
def test_pair_shift_limit_departs(factor, past):
    def build(k):
        return make_pair("p", poly(S=4.0, d2=0.9 * k, d4=0.1 * k), F=1e-4)
    pair = build(scaled(linearity.SHIFT_LIMIT / PS * factor, build))
    assert abs(pair.R1 - pair.R2 / STEPS.ratio) > 3 * pair.F
    assert pair.shift(STEPS) / PS == pytest.approx(0.15 * factor)
    assert classify(pair, STEPS)[0] == (linearity.DEPARTS if past else linearity.QUADRATIC)
    assert judge([pair], STEPS).flagged is past


@pytest.mark.parametrize("factor, past", SIDES)
def test_pair_shift_limit_negligible(factor, past):
    r = shift_residual(4.0, linearity.SHIFT_LIMIT / PS * factor)
    pair = make_pair("p", poly(S=4.0, d2=r), F=0.01)
    assert classify(pair, STEPS)[0] == (linearity.UNRESOLVED if past else linearity.NEGLIGIBLE)
    assert judge([pair], STEPS).flagged is past


@pytest.mark.parametrize("factor, past", SIDES)
def test_pair_shift_limit_of_the_linear_floor(factor, past):
    floor = shift_residual(4.0, linearity.SHIFT_LIMIT / PS * factor)
    pair = make_pair("p", poly(S=4.0), F=floor / 3)
    assert classify(pair, STEPS)[0] == (linearity.NEGLIGIBLE if past else linearity.LINEAR)


@pytest.mark.parametrize("factor, past", SIDES)
def test_point_hidden_shift_limit(factor, past):
    target = linearity.SHIFT_LIMIT / PS * factor
    base = 10 * 3.0 ** 2
    d2 = math.sqrt(((math.sqrt(base) + target) ** 2 - base) / 20)
    pairs = [make_pair(f"p{i}", poly(S=3.0, d2=d2), F=1e-4) for i in range(10)]
    assert all(classify(pair, STEPS)[0] in linearity.PASSING for pair in pairs)
    verdict = judge(pairs, STEPS)
    assert verdict.hidden_shift / PS == pytest.approx(target, rel=1e-9)
    assert verdict.flagged is past


@pytest.mark.parametrize("factor, past", SIDES)
def test_share_limit(factor, past):
    share = linearity.SHARE * factor
    a = math.sqrt(100 * share / (1 - share))
    # unresolved by its odd floor, with no odd or even part of its own, so no sigma shift of its own
    odd = make_pair("odd", poly(S=a), G=0.015)
    big = make_pair("big", poly(S=10.0), F=0.01)
    assert classify(odd, STEPS)[0] == linearity.UNRESOLVED and abs(odd.shift(STEPS)) < 1e-24
    verdict = judge([odd, big], STEPS)
    assert verdict.flagged is past
    if past:
        assert verdict.reasons[0]["parameter"] == "odd"
        assert verdict.reasons[0]["share"] == pytest.approx(share)


@pytest.mark.parametrize("factor, past", SIDES)
def test_floor_limit_linear(factor, past):
    pair = make_pair("p", poly(S=4.0, d2=0.3 * factor), F=0.1)
    assert classify(pair, STEPS)[0] == (linearity.NEGLIGIBLE if past else linearity.LINEAR)


@pytest.mark.parametrize("factor, past", SIDES)
def test_floor_limit_departs(factor, past):
    F = 0.003
    d4 = 3 * F * factor / (STEPS.small ** 2 * (1 - STEPS.small ** 2))   # departure 0.0099·d4 = 3F·factor
    pair = make_pair("p", poly(S=4.0, d2=1.0 - d4, d4=d4), F=F)
    assert abs(pair.R1 - pair.R2 / STEPS.ratio) / PS == pytest.approx(3 * F * factor)
    assert pair.shift(STEPS) >= linearity.SHIFT_LIMIT
    assert classify(pair, STEPS)[0] == (linearity.DEPARTS if past else linearity.QUADRATIC)


# WORST REASON
def test_worst_reason_in_both_orders():
    small = make_pair("small", poly(S=2.0, d2=0.8, d4=0.2), F=1e-4)
    large = make_pair("large", poly(S=2.0, d2=1.6, d4=0.4), F=1e-4)
    assert small.shift(STEPS) < large.shift(STEPS)
    for pairs in ([small, large], [large, small]):
        verdict = judge(pairs, STEPS)
        assert {reason["parameter"] for reason in verdict.reasons} == {"small", "large"}
        assert worst(verdict)["parameter"] == "large"


# UNRESOLVED AND EMPTY POINTS
@pytest.mark.parametrize("responses, F, G", [
    pytest.param([poly()] * 3, 0.0, 0.02, id="every-S-and-R-zero"),
    pytest.param([poly(S=4.0)] * 2, 0.01, 0.02, id="odd-floor"),
    pytest.param([poly(S=1.0, d2=0.6)] * 2, 0.2, 0.0, id="neither-resolved-nor-small"),
])
def test_a_point_of_unresolved_pairs_is_flagged(responses, F, G):
    pairs = [make_pair(f"p{i}", D, F=F, G=G) for i, D in enumerate(responses)]
    assert all(classify(pair, STEPS)[0] == linearity.UNRESOLVED for pair in pairs)
    verdict = judge(pairs, STEPS)
    assert verdict.flagged
    assert {reason["parameter"] for reason in verdict.reasons} == {pair.parameter for pair in pairs}


def test_a_point_without_pairs_is_flagged():
    assert judge([], STEPS).flagged


# STEPS
def test_parse_eps():
    assert parse_eps("0.1,1") == (0.1, 1.0)
    assert Steps(*parse_eps("0.2,1"), 0.5).ratio == pytest.approx(25)


@pytest.mark.parametrize("text", ["0.1", "1,1", "1,0.1", "0.1,x", "-0.1,1", "0,1", "0.1,-1", "0.1,0"])
def test_parse_eps_refuses(text):
    with pytest.raises(ValueError):
        parse_eps(text)


@pytest.mark.parametrize("small, large, sens", [
    pytest.param(0.6, 1.0, 0.5, id="second-below-twice-the-first"),
    pytest.param(0.1, 0.5, 0.5, id="second-at-the-sens-step"),
    pytest.param(0.1, 0.4, 0.5, id="second-below-the-sens-step"),
    pytest.param(0.1, 3.5, 0.5, id="beyond-3"),
])
def test_steps_refuse(small, large, sens):
    with pytest.raises(linearity.LinearityError):
        Steps(small, large, sens)


def test_steps_accept_their_limits():
    assert Steps(0.5, 1.0, 0.5).ratio == pytest.approx(4)
    assert Steps(0.1, 3.0, 0.5).odd_gain == pytest.approx(8.75)


# HIDDEN VARIANCE BY HAND
def test_pair_variance_matches_quadrature():
    D1, D2, D3 = 3.0, 0.5, 0.2                  # D1 and D3 of the same sign
    D = lambda x: D0 + D1 * x + D2 * x ** 2 + D3 * x ** 3
    pair = make_pair("p", D)
    assert pair.variance(STEPS) / PS ** 2 == pytest.approx(variance(D), rel=1e-9)
    assert variance(D) == pytest.approx(D1 ** 2 + 6 * D1 * D3 + 15 * D3 ** 2 + 2 * D2 ** 2, rel=1e-12)
    # a resolved quartic joins the even variance, 2·D2² + 24·D2·D4 + 96·D4²
    quartic = lambda x: D(x) + 0.3 * x ** 4
    pair = make_pair("q", quartic, F=1e-5)
    assert pair.variance(STEPS) / PS ** 2 == pytest.approx(variance(quartic), rel=1e-6)
    # the worst sign of an unresolved cubic adds the most
    unresolved = make_pair("u", lambda x: D0 + 3.0 * x, G=0.01)
    assert unresolved.variance(STEPS, worst=True) > unresolved.variance(STEPS)
