"""The P-steering margin measure of the pcliff bench on stand-in curves."""
import pytest

from bench_harness import run


def pcliff_stand_in(current, peak=0.55):
    """INT ramping from V_M = 0.45 V to its peak in the fixed time, and P's
    current into the forced INT as the expression `current` of v(int2)."""
    return f"""
Vint int 0 pwl(0 0.45 2.4u 0.45 8.8u {peak} 9.2u {peak})
Vforce force 0 0.45
Vam force int2 0
Bp 0 int2 i={current}
"""


def test_margin_from_a_known_sag():
    # the current falls 0.1 % per 10 mV above 0.6 V: 0.05 % is passed at 0.606 V
    figures, _ = run("pcliff.sp", pcliff_stand_in("200n*(1 - 0.1*max(v(int2)-0.6, 0))"))
    assert figures["v_m_mv"] == pytest.approx(450.0, abs=0.5)
    assert figures["peak_mv"] == pytest.approx(550.0, abs=0.5)
    assert figures["cliff_mv"] == pytest.approx(606.0, abs=1.01)
    assert figures["margin_mv"] == pytest.approx(56.0, abs=1.01)


def test_a_steeper_sag_moves_the_cliff_down():
    figures, _ = run("pcliff.sp", pcliff_stand_in("200n*(1 - 0.2*max(v(int2)-0.6, 0))"))
    assert figures["cliff_mv"] == pytest.approx(603.0, abs=1.01)


def test_a_higher_peak_eats_the_margin():
    figures, _ = run("pcliff.sp", pcliff_stand_in("200n*(1 - 0.1*max(v(int2)-0.6, 0))", peak=0.59))
    assert figures["margin_mv"] == pytest.approx(16.0, abs=1.01)


def test_a_rise_is_no_cliff_and_a_flat_curve_ends_at_the_sweep():
    figures, _ = run("pcliff.sp", pcliff_stand_in("200n*(1 + 0.1*max(v(int2)-0.6, 0))"))
    assert figures["cliff_mv"] == pytest.approx(900.0, abs=1.01)


def test_a_sag_below_v_m_is_not_the_cliff():
    # 1 % less current below 0.4 V, under V_M, then the real sag above 0.6 V
    current = "200n*(1 - 0.01*(v(int2) < 0.4) - 0.1*max(v(int2)-0.6, 0))"
    figures, _ = run("pcliff.sp", pcliff_stand_in(current))
    assert figures["cliff_mv"] == pytest.approx(606.0, abs=1.01)


def test_without_int_in_the_fixed_time_no_margin_is_printed():
    stand_in = pcliff_stand_in("200n").replace("Vint int 0", "Vint other 0")
    figures, _ = run("pcliff.sp", stand_in)
    assert "margin_mv" not in figures
