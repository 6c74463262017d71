"""The ramp bench's C_INT, INT offsets and comparator delays on stand-in waveforms."""
import pytest

from bench_harness import run

CURRENTS = (99.2188e-9, 99.8047e-9, 100.1953e-9, 100.5859e-9, 103.125e-9, 125e-9, 162.5e-9,
            197.6563e-9)
COPIES = len(CURRENTS)
V_M = 0.47
C_INT = 6.4e-12
SLOPE = 100e-9 / C_INT          # V/s in the fixed current
T_FIX, T_STROBE, T_FC = 2.4e-6, 8.775e-6, 8.8e-6


def copy(k, offset, delay, fall=True):
    """INT of copy k rises to its ideal peak plus offset and falls at SLOPE. CMP falls
    delay after INT meets V_M, or after the fixed current starts for a peak below V_M."""
    overdrive = (CURRENTS[k - 1] - 100e-9) * (T_FC - T_FIX) / C_INT
    peak = V_M + overdrive + offset
    if peak > V_M:
        t_cross = T_FC + (peak - V_M) / SLOPE
        fall_int = f"{t_cross:.6e} {V_M}"
    else:
        t_cross = T_FC
        fall_int = f"{T_FC + 100e-9:.6e} {peak - SLOPE * 100e-9:.9f}"
    t_cmp = t_cross + delay
    cmp = (f"0 1.2 {T_STROBE:.6e} 1.2 {t_cmp - 0.5e-9:.6e} 1.2 {t_cmp + 0.5e-9:.6e} 0 16u 0"
           if fall else "0 1.2 16u 1.2")
    return (f"Vint{k} int{k} 0 pwl(0 {V_M} {T_FIX:.6e} {V_M} {T_FC:.6e} {peak:.9f} "
            f"{fall_int} 16u {V_M if peak > V_M else peak - SLOPE * 100e-9:.9f})\n"
            f"Vcmp{k} cmp{k} 0 pwl({cmp})\n")


def stand_in(offsets, delays, falls=(True,) * COPIES):
    return ".csparam vhalf=0.6\n" + "".join(
        copy(k, offsets[k - 1], delays[k - 1], falls[k - 1]) for k in range(1, COPIES + 1)) + ".tran 1n 16u\n"


OFFSETS = (-0.28e-3, -0.29e-3, 0.02e-3, -0.3e-3, -0.32e-3, -0.43e-3, -0.57e-3, -0.69e-3)
DELAYS = (7e-9, 9e-9, 13e-9, 11e-9, 3.5e-9, 5.5e-9, -6e-9, 4.8e-9)


def test_c_int_from_the_longest_discharge():
    figures, _ = run("ramp.sp", stand_in(OFFSETS, DELAYS))
    assert figures["c_int_pf"] == pytest.approx(6.4, rel=1e-3)


def test_offsets_delays_and_trip_point_of_each_copy():
    figures, _ = run("ramp.sp", stand_in(OFFSETS, DELAYS))
    for k in range(1, COPIES + 1):
        overdrive = (CURRENTS[k - 1] - 100e-9) * (T_FC - T_FIX) / C_INT
        assert figures[f"overdrive_mv_{k}"] == pytest.approx(1000 * overdrive, rel=1e-3)
        assert figures[f"offset_mv_{k}"] == pytest.approx(1000 * OFFSETS[k - 1], abs=0.01)
        assert figures[f"delay_ns_{k}"] == pytest.approx(1e9 * DELAYS[k - 1], abs=0.3)
        assert figures[f"v_m_mv_{k}"] == pytest.approx(470.0, abs=0.01)


def test_copies_are_not_swapped():
    # the second copy's peak stays above V_M with the largest offset here
    offsets = (-0.5e-3, -0.6e-3, 0.3e-3, -0.1e-3, -0.2e-3, -0.3e-3, -0.35e-3, -0.4e-3)
    figures, _ = run("ramp.sp", stand_in(offsets[:3] + tuple(reversed(offsets[3:])),
                                         DELAYS[:3] + tuple(reversed(DELAYS[3:]))))
    assert figures["offset_mv_4"] == pytest.approx(-0.4, abs=0.01)
    assert figures["offset_mv_8"] == pytest.approx(-0.1, abs=0.01)
    assert figures["delay_ns_4"] == pytest.approx(4.8, abs=0.3)
    assert figures["delay_ns_8"] == pytest.approx(11.0, abs=0.3)


def test_delay_below_the_range_counts_from_the_release():
    figures, _ = run("ramp.sp", stand_in(OFFSETS, (20e-9,) + DELAYS[1:]))
    assert figures["overdrive_mv_1"] < 0
    assert figures["delay_ns_1"] == pytest.approx(20.0, abs=0.3)


def test_copy_whose_comparator_never_falls_prints_no_delay():
    falls = (True,) * 4 + (False,) + (True,) * 3
    figures, output = run("ramp.sp", stand_in(OFFSETS, DELAYS, falls=falls))
    assert "delay_ns_5" not in figures
    assert "CMP never falls" in output


def test_fall_before_the_fixed_current_is_not_the_crossing():
    # CMP drops during auto-zero and comes back, then never falls on the ramp
    text = stand_in(OFFSETS, DELAYS).replace(
        "Vcmp2 cmp2 0 pwl(", "Vcmp2 cmp2 0 pwl(0 1.2 2.0u 1.2 2.001u 0 2.1u 0 2.101u 1.2 16u 1.2) $ ")
    figures, _ = run("ramp.sp", text)
    assert "delay_ns_2" not in figures


def test_without_the_longest_copy_no_capacitance():
    text = stand_in(OFFSETS, DELAYS).replace("Vint8 int8 0", "Vint8 other8 0")
    figures, _ = run("ramp.sp", text)
    assert "c_int_pf" not in figures


def test_decision_in_the_last_clock_of_the_fixed_time_is_a_negative_delay():
    # STROBE is released a clock before the fixed current, so a copy below the
    # range may fall before the fixed current starts
    figures, _ = run("ramp.sp", stand_in(OFFSETS, (-12e-9, -4e-9) + DELAYS[2:]))
    assert figures["delay_ns_1"] == pytest.approx(-12.0, abs=0.3)
    assert figures["delay_ns_2"] == pytest.approx(-4.0, abs=0.3)


def test_fall_before_the_strobe_release_is_not_the_decision():
    # CMP falls 50 ns before STROBE is released and stays low
    text = stand_in(OFFSETS, DELAYS).replace(
        "Vcmp1 cmp1 0 pwl(", "Vcmp1 cmp1 0 pwl(0 1.2 8.725u 1.2 8.726u 0 16u 0) $ ")
    figures, output = run("ramp.sp", text)
    assert "delay_ns_1" not in figures
    assert "copy 1: CMP never falls" in output
