import dataclasses
import math

import numpy as np
import pytest

from rubiq.model import ideal_point
from rubiq.quadrature import (QuadratureError, QuadratureSweep, band_edges, centre_and_bandwidth, complex_matrices,
                              figures, flatness_db, gain_db, ideal_prototype, image_db, irr_db, poles,
                              positive_shift_signs, prototype_gm, quadrature_sweep, shift_frequency, shift_signs)
from rubiq.response import EDGE_DB
from rubiq.topology import CBPF3

FC = 2e6
BW = 1e6
C = 2e-12
SWEEP = np.linspace(1e6, 3e6, 2001)  # 1 kHz steps, fc_target on a point
G0 = math.pi * BW * C
G1 = G0 / math.sqrt(2)
GIN = 2.8 * G0
WC = 2 * math.pi * shift_frequency(FC, BW)

# Linear interpolation over 1 kHz steps moves each -3 dB edge by at most 0.5 Hz (the dB curvature of a
# third-order Butterworth at its edge). 10 Hz is well clear of that and far inside the 64 kHz of the bare shift.
EDGE_HZ = 10.0


def butterworth_db(frequency):
    """Third-order Butterworth about the shift, 1 / (1 + x^6) with x = (f - wc / 2 pi) / (BW / 2)."""
    x = (frequency - WC / (2 * math.pi)) / (BW / 2)
    return -10 * math.log10(1 + x ** 6)


def closed_form(s):
    """Complex input to node 3 of the third-order filter with g0 ("A Study of the Configuration of Complex
    Bandpass Gm-C Filters", slide on the third-order filter with g0), shifted by +j wc, in the sign the tool
    gives. The output is node 3 of each path, not a difference of nodes, so there is no finite zero."""
    shifted = s - 1j * WC
    return -GIN * G1 ** 2 / ((shifted * C + G0) * (shifted ** 2 * C ** 2 + shifted * C * G0 + 2 * G1 ** 2))


@pytest.fixture(scope="module")
def prototype():
    return ideal_prototype(FC, BW, C)


@pytest.fixture(scope="module")
def reading(prototype):
    return figures(quadrature_sweep(prototype, SWEEP), FC, BW)


def synthetic(decibel):
    return 10 ** (np.asarray(decibel, dtype=float) / 20) + 0j


def sweep_at(frequency, wanted, image_wanted, image_i=0.1):
    """A sweep whose drives leave the given positive-sense outputs; the image drive also leaves image_i at -f."""
    wanted, image_wanted = np.asarray(wanted, dtype=complex), np.asarray(image_wanted, dtype=complex)
    signal_i, signal_q = wanted, -1j * wanted
    image = np.full(len(frequency), image_i, dtype=complex)
    return QuadratureSweep(frequency, signal_i, signal_q, image + image_wanted, 1j * image - 1j * image_wanted)


# SHIFT FOR THE GEOMETRIC CENTRE

def test_shift_frequency():
    assert shift_frequency(FC, BW) == pytest.approx(math.sqrt(4.25e12), rel=1e-12)
    assert shift_frequency(FC, 0.0) == FC


def test_centre_on_target_with_the_shift(reading):
    assert reading.fc == pytest.approx(FC, abs=EDGE_HZ)


def test_bare_shift_reads_low():
    bare = figures(quadrature_sweep(ideal_prototype(FC, BW, C, shift=FC), SWEEP), FC, BW)
    assert bare.fc == pytest.approx(math.sqrt(FC ** 2 - (BW / 2) ** 2), abs=EDGE_HZ)
    assert bare.fc < FC
    assert bare.fc_error_pct == pytest.approx(3.175, abs=0.01)


# POLES

def test_poles_against_the_closed_form(prototype):
    rotation = complex(-0.5, math.sqrt(3) / 2)
    expected = [1j * WC + G0 / C * rotation.conjugate(), 1j * WC - G0 / C, 1j * WC + G0 / C * rotation]
    found = poles(prototype)
    assert len(found) == 3
    for pole, want in zip(found, expected):
        assert abs(pole - want) < 1e-9 * WC


def test_complex_matrices_of_the_prototype(prototype):
    g, c = complex_matrices(prototype)
    a = np.array([[G0, G1, 0], [-G1, 0, G1], [0, -G1, G0]])
    g2 = C * WC
    assert np.allclose(g, a - 1j * g2 * np.eye(3), rtol=0, atol=1e-9 * g2)
    assert np.allclose(c, C * np.eye(3), rtol=0, atol=1e-9 * C)


def test_one_sign_choice_puts_every_pole_at_positive_frequency():
    found = positive_shift_signs(prototype_gm(FC, BW, C), C)
    assert found == [shift_signs(CBPF3)]
    assert shift_signs(CBPF3) == (1, 1, 1)


def test_response_against_the_closed_form(prototype):
    frequency = np.array([1.7e6, 2.3e6])
    wanted = quadrature_sweep(prototype, frequency).wanted
    for f, value in zip(frequency, wanted):
        assert abs(value - closed_form(2j * math.pi * f)) < 1e-9 * abs(value)


# HAND VALUES ON THE PROTOTYPE

def test_bandwidth(reading):
    assert reading.bandwidth == pytest.approx(BW, abs=EDGE_HZ)
    assert reading.bw_error_pct < 0.01


def test_flatness_worst_at_the_lower_end(reading):
    hand = butterworth_db(WC / (2 * math.pi)) - butterworth_db(FC - 0.3e6)
    assert hand == pytest.approx(0.58, abs=0.005)
    assert reading.flatness_db == pytest.approx(hand, abs=1e-3)


def test_gain(reading):
    hand = 20 * math.log10(GIN / (2 * G0)) + butterworth_db(FC)
    assert hand == pytest.approx(2.92, abs=0.005)
    assert reading.gain_db == pytest.approx(hand, abs=1e-6)


def test_image_band(reading):
    hand = butterworth_db(FC) - butterworth_db(-FC)
    assert hand == pytest.approx(54.6, abs=0.05)
    assert reading.image_db == pytest.approx(hand, abs=1e-6)


def test_matched_prototype_has_no_image(reading):
    assert reading.irr_db == math.inf


def test_one_percent_on_one_gin(prototype):
    conductance, capacitance = prototype.inputs["ini"]
    scaled = dataclasses.replace(prototype, inputs={**prototype.inputs,
                                                     "ini": ([1.01 * value for value in conductance], capacitance)})
    found = irr_db(quadrature_sweep(scaled, SWEEP), FC)
    assert found == pytest.approx(20 * math.log10(2.01 / 0.01), abs=1e-6)
    assert found == pytest.approx(46.06, abs=0.01)


def test_irr_for_a_gin_error_on_the_q_path(prototype):
    conductance, capacitance = prototype.inputs["inq"]
    scaled = dataclasses.replace(prototype, inputs={**prototype.inputs,
                                                     "inq": ([0.98 * value for value in conductance], capacitance)})
    assert irr_db(quadrature_sweep(scaled, SWEEP), FC) == pytest.approx(20 * math.log10(1.98 / 0.02), abs=1e-6)


# WHERE A FIGURE PICKS THE GREATEST OR LEAST

TWO_HUMPS_F = np.linspace(1.0e6, 3.0e6, 21)
TWO_HUMPS_DB = [-20, -20, -20, -20, -20, -10, -6, -2, 0, -1, -2, -1.5, -1, -2, -5, -10, -20, -20, -20, -20, -20]


def test_edges_from_the_higher_hump_first():
    low, high = band_edges(TWO_HUMPS_F, synthetic(TWO_HUMPS_DB))
    assert low == pytest.approx(1.7e6 - 0.1e6 * (EDGE_DB - 2) / 4)
    assert high == pytest.approx(2.3e6 + 0.1e6 * (EDGE_DB - 2) / 3)


def test_edges_from_the_higher_hump_second():
    low, high = band_edges(TWO_HUMPS_F, synthetic(TWO_HUMPS_DB[::-1]))
    assert low == pytest.approx(4e6 - (2.3e6 + 0.1e6 * (EDGE_DB - 2) / 3))
    assert high == pytest.approx(4e6 - (1.7e6 - 0.1e6 * (EDGE_DB - 2) / 4))


FLAT_F = np.linspace(1.6e6, 2.4e6, 9)
FLAT_DB = [5, 0, 0.4, 0.1, 0, -0.1, -0.3, 0.2, -9]  # the ends lie outside fc +- 0.3 MHz


def test_flatness_peak_below_dip():
    assert flatness_db(FLAT_F, synthetic(FLAT_DB), FC) == pytest.approx(0.7)


def test_flatness_peak_above_dip():
    assert flatness_db(FLAT_F, synthetic(FLAT_DB[::-1]), FC) == pytest.approx(0.7)


def test_flatness_interpolates_the_window_ends():
    frequency = np.array([1.6e6, 1.8e6, 2.0e6, 2.2e6, 2.4e6])
    assert flatness_db(frequency, synthetic([-2, 0, 0, 0, 2]), FC) == pytest.approx(2.0)


# REFUSALS

def test_sweep_without_the_lower_edge(prototype):
    with pytest.raises(QuadratureError, match="under"):
        figures(quadrature_sweep(prototype, np.linspace(1.6e6, 3e6, 1401)), FC, BW)


def test_sweep_without_the_upper_edge(prototype):
    with pytest.raises(QuadratureError, match="over"):
        figures(quadrature_sweep(prototype, np.linspace(1e6, 2.5e6, 1501)), FC, BW)


@pytest.mark.parametrize("last_db, found", [(-3.0, False), (-3.02, True)])
def test_edge_just_past_3_db(last_db, found):
    frequency = np.linspace(1e6, 3e6, 5)
    response = synthetic([-10, -1, 0, -1, last_db])
    if found:
        assert band_edges(frequency, response)[1] > 2.9e6
    else:
        with pytest.raises(QuadratureError, match="over"):
            band_edges(frequency, response)


@pytest.mark.parametrize("start, stop, covered", [
    (FC - 0.3e6 + 1.0, 3e6, True), (FC - 0.3e6 + 3.0, 3e6, False),
    (1e6, FC + 0.3e6 - 1.0, True), (1e6, FC + 0.3e6 - 3.0, False)])
def test_flatness_window_just_past_the_sweep(start, stop, covered):
    frequency = np.linspace(start, stop, 101)
    response = synthetic(np.zeros(101))
    if covered:
        assert flatness_db(frequency, response, FC) == 0.0
    else:
        with pytest.raises(QuadratureError, match="does not cover"):
            flatness_db(frequency, response, FC)


@pytest.mark.parametrize("offset, on_point", [(1.0, True), (3.0, False)])
def test_point_at_fc_target(prototype, offset, on_point):
    sweep = quadrature_sweep(prototype, SWEEP + offset)
    if on_point:
        assert gain_db(sweep, FC) == pytest.approx(2.92, abs=0.005)
    else:
        for figure in (gain_db, image_db, irr_db):
            with pytest.raises(QuadratureError, match="no point"):
                figure(sweep, FC)


@pytest.mark.parametrize("column", ["frequency", "signal_i", "signal_q", "image_i", "image_q"])
def test_nan_phasor(prototype, column):
    good = quadrature_sweep(prototype, SWEEP[:11])
    values = {field.name: np.array(getattr(good, field.name)) for field in dataclasses.fields(good)}
    values[column][4] = np.nan
    with pytest.raises(QuadratureError, match="finite"):
        QuadratureSweep(**values)


def test_length_mismatch(prototype):
    good = quadrature_sweep(prototype, SWEEP[:11])
    with pytest.raises(QuadratureError, match="10 phasors for 11"):
        QuadratureSweep(good.frequency, good.signal_i, good.signal_q, good.image_i[:10], good.image_q)


def test_empty_sweep():
    empty = np.array([])
    with pytest.raises(QuadratureError, match="at least one"):
        QuadratureSweep(empty, empty, empty, empty, empty)
    with pytest.raises(QuadratureError, match="at least three"):
        band_edges(empty, empty)
    with pytest.raises(QuadratureError, match="at least three"):
        flatness_db(empty, empty, FC)


def test_falling_frequencies(prototype):
    good = quadrature_sweep(prototype, SWEEP[:11])
    with pytest.raises(QuadratureError, match="rising"):
        QuadratureSweep(good.frequency[::-1], good.signal_i, good.signal_q, good.image_i, good.image_q)


def test_zero_response():
    frequency = np.linspace(1e6, 3e6, 5)
    with pytest.raises(QuadratureError, match="zero"):
        centre_and_bandwidth(frequency, np.array([0.1, 1, 0, 1, 0.1]))


@pytest.mark.parametrize("share, finite", [(1.01e-12, True), (0.99e-12, False)])
def test_image_floor_just_past(share, finite):
    frequency = np.array([1.9e6, 2.0e6, 2.1e6])
    found = irr_db(sweep_at(frequency, np.ones(3), share * np.ones(3)), FC)
    if finite:
        assert found == pytest.approx(-20 * math.log10(share))
    else:
        assert found == math.inf


def test_no_wanted_output():
    frequency = np.array([1.9e6, 2.0e6, 2.1e6])
    sweep = sweep_at(frequency, np.zeros(3), 0.01 * np.ones(3))
    with pytest.raises(QuadratureError, match="no wanted output"):
        irr_db(sweep, FC)
    with pytest.raises(QuadratureError, match="zero"):
        gain_db(sweep, FC)


@pytest.mark.parametrize("share, mirrored", [(0.5e-9, True), (2e-9, False)])
@pytest.mark.parametrize("row, column", [(3, 3), (3, 0), (5, 1)])
def test_q_path_just_past_the_mirror(prototype, row, column, share, mirrored):
    g = [list(line) for line in prototype.g]
    g[row][column] += share * max(abs(value) for line in g for value in line)
    moved = dataclasses.replace(prototype, g=g)
    if mirrored:
        complex_matrices(moved)
    else:
        with pytest.raises(QuadratureError, match="does not mirror"):
            complex_matrices(moved)


def test_q_capacitance_off_the_mirror(prototype):
    c = [list(line) for line in prototype.c]
    c[4][4] *= 1.01
    with pytest.raises(QuadratureError, match="capacitance does not mirror"):
        poles(dataclasses.replace(prototype, c=c))


def test_paths_that_do_not_split_the_nodes(prototype):
    with pytest.raises(QuadratureError, match="two halves"):
        complex_matrices(prototype, (("i1", "i2", "i3"), ("q1", "q2", "i3")))


def test_singular_capacitance():
    with pytest.raises(QuadratureError, match="singular"):
        poles(ideal_point(CBPF3, prototype_gm(FC, BW, C), 0.0))
