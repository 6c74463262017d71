"""The steering-injection measure of the steer bench on stand-in waveforms."""
import pytest

from bench_harness import run

C_INT = 6.4e-12
I_COPY = 100e-9
LSB = 2.5e-15


def steer_stand_in(start_step, end_step, ramp=True, node="int"):
    """INT at 0.47 V, stepped by start_step at the first edge (1.4 us) and by
    end_step at the second (2.4 us), then ramped down by 100 nA on 6.4 pF."""
    level = 0.47 + start_step
    after = level + end_step
    slope = I_COPY / C_INT if ramp else 0.0
    stepped = after - slope * 1e-9
    end = after - slope * 0.8e-6
    return f"""
Vint {node} 0 pwl(0 0.47 1.4u 0.47 1.401u {level} 2.4u {level} 2.401u {stepped} 3.2u {end})
Icopy 0 na {I_COPY}
Vn_am na 0 0
"""


def lsb(step):
    return C_INT * step / LSB


def test_known_steps_give_their_charge():
    # +0.2 mV is 1.28 fC (0.512 LSB) and -0.1 mV is -0.64 fC (-0.256 LSB)
    figures, _ = run("steer.sp", steer_stand_in(0.2e-3, -0.1e-3))
    assert figures["c_int_pf"] == pytest.approx(6.4, rel=0.01)
    assert figures["q_start_lsb"] == pytest.approx(lsb(0.2e-3), abs=0.01)
    assert figures["q_end_lsb"] == pytest.approx(lsb(-0.1e-3), abs=0.01)
    assert figures["q_lsb"] == pytest.approx(0.256, abs=0.01)


def test_reversed_steps_reverse_the_signs():
    figures, _ = run("steer.sp", steer_stand_in(-0.2e-3, 0.1e-3))
    assert figures["q_start_lsb"] == pytest.approx(-0.512, abs=0.01)
    assert figures["q_end_lsb"] == pytest.approx(0.256, abs=0.01)
    assert figures["q_lsb"] == pytest.approx(-0.256, abs=0.01)


def test_the_ramp_is_not_counted_as_injection():
    figures, _ = run("steer.sp", steer_stand_in(0.0, 0.0))
    assert figures["q_lsb"] == pytest.approx(0.0, abs=0.01)


def no_figures(stand_in):
    try:
        figures, _ = run("steer.sp", stand_in)
    except RuntimeError:
        return True
    return "q_lsb" not in figures


def test_without_int_no_charge_is_printed():
    assert no_figures(steer_stand_in(0.2e-3, -0.1e-3, node="other"))


def test_without_a_ramp_no_charge_is_printed():
    assert no_figures(steer_stand_in(0.2e-3, -0.1e-3, ramp=False))
