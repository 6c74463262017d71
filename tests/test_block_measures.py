"""The block benches' own measurements on stand-in circuits with known answers."""
import math

import pytest

from bench_harness import run


def no_figure(bench, stand_in, name):
    """True when the bench prints no `name` on stand_in, or ngspice fails."""
    try:
        figures, _ = run(bench, stand_in)
    except RuntimeError:
        return True
    return name not in figures


def line(start, value, end, slope):
    """PWL points of a straight line through (start, value), up to end (times in us)."""
    return f"{start}u {value:.9e} {end}u {value + slope * (end - start):.9e}"


# pixel

def pixel_stand_in(low=(120, 25), high=(320, 65), tran="20.5u"):
    """Select current and select drop, as (nA, mV), at 250 nA and at 1.25 uA
    of raise. Rraise turns every 1 uA of raise into -1 V on vrst."""
    current_step = (high[0] - low[0]) * 1e-9
    drop_step = (high[1] - low[1]) * 1e-3
    dark = low[0] * 1e-9 - 0.25 * current_step
    drop = low[1] * 1e-3 - 0.25 * drop_step
    return f"""
.subckt pixel_stand_in col vrst colsel
Bx x 0 v=v(col) + {drop} - {drop_step}*v(vrst)
Isel 0 colsel pwl(0 {dark} 1.5u 150n 2.3u 230n 2.4u 50n 20u 60n 20.8u 140n)
Bsel 0 colsel i=-{current_step}*v(vrst)
.ends
iraise vrst 0 dc 0
Rraise vrst 0 1meg
xpix col vrst colsel pixel_stand_in
vsel colsel col 0
Irows 0 colrows pwl(0 0 1.5u 0.08n 2.3u 0.16n 2.4u 1n)
vrows colrows col 0
Vcol col 0 0.8
.tran 20n {tran} 0 20n
"""


def test_pixel_leak_out_of_the_line_counts_as_much_as_one_in():
    stand_in = pixel_stand_in().replace("Irows 0 colrows", "Irows colrows 0")
    figures, _ = run("pixel.sp", stand_in)
    assert figures["desel_leak_na"] == pytest.approx(0.12, abs=1e-4)


def test_pixel_currents_and_select_drop():
    figures, _ = run("pixel.sp", pixel_stand_in())
    assert figures["i_reset_na"] == pytest.approx(190.0, abs=0.01)
    assert figures["desel_leak_na"] == pytest.approx(0.12, abs=1e-4)
    assert figures["i_bright_na"] == pytest.approx(100.0, abs=0.01)
    # 200 nA is 40 % of the way from 120 to 320 nA, not half way (45 mV)
    assert figures["sel_drop_mv"] == pytest.approx(41.0, abs=0.01)


def test_pixel_select_drop_near_the_upper_level():
    figures, _ = run("pixel.sp", pixel_stand_in(low=(150, 30), high=(230, 38)))
    assert figures["sel_drop_mv"] == pytest.approx(35.0, abs=0.01)


def test_pixel_without_the_other_rows_gives_no_leak():
    stand_in = pixel_stand_in().replace("vrows colrows", "vother colrows")
    assert no_figure("pixel.sp", stand_in, "desel_leak_na")


def test_pixel_run_ended_before_the_bright_read_gives_no_current():
    assert no_figure("pixel.sp", pixel_stand_in(tran="15u"), "i_bright_na")


def test_pixel_reset_level_that_does_not_move_gives_no_drop():
    assert no_figure("pixel.sp", pixel_stand_in(high=(120, 25)), "sel_drop_mv")


def test_pixel_without_the_storage_side_gives_no_drop():
    stand_in = pixel_stand_in().replace("Bx x 0", "Bx other 0")
    assert no_figure("pixel.sp", stand_in, "sel_drop_mv")


# pixel_hold

def pixel_hold_stand_in(gate_slope=-2e-6, current_slope=-0.2e-12, tran="2521u", node="g"):
    """Storage gate and pixel current as straight lines (slopes per us) from
    15 us on, through 0.7 V and 150 nA at 20.4 us, and far off before 12.5 us."""
    gate = line(15, 0.7 + gate_slope * (15 - 20.4), 2521, gate_slope)
    current = line(15, 150e-9 + current_slope * (15 - 20.4), 2521, current_slope)
    return f"""
.subckt pixel_stand_in
Vg {node} 0 pwl(0 0.3 12.5u 0.3 {gate})
.ends
xpix pixel_stand_in
Ipix 0 p pwl(0 40n 12.5u 40n {current})
vam p pm 0
Vpm pm 0 0.6
.tran 50n {tran} 0 5u
"""


def test_pixel_hold_droop_over_the_frame():
    # 2 mV/ms and 0.2 nA/ms over the 2.5 ms between the two reads
    figures, _ = run("pixel_hold.sp", pixel_hold_stand_in())
    assert figures["droop_mv_per_ms"] == pytest.approx(2.0, abs=1e-3)
    assert figures["current_change_na"] == pytest.approx(0.5, abs=1e-4)
    assert figures["i_start_na"] == pytest.approx(150.0, abs=1e-4)
    assert figures["g_start_v"] == pytest.approx(0.7, abs=1e-5)


def test_pixel_hold_rise_counts_as_much_as_a_fall():
    figures, _ = run("pixel_hold.sp", pixel_hold_stand_in(gate_slope=1.2e-6, current_slope=0.4e-12))
    assert figures["droop_mv_per_ms"] == pytest.approx(1.2, abs=1e-3)
    assert figures["current_change_na"] == pytest.approx(1.0, abs=1e-4)
    assert figures["i_start_na"] == pytest.approx(150.0, abs=1e-4)


def test_pixel_hold_run_ended_early_gives_no_change():
    stand_in = pixel_hold_stand_in(tran="2000u")
    assert no_figure("pixel_hold.sp", stand_in, "current_change_na")
    assert no_figure("pixel_hold.sp", stand_in, "droop_mv_per_ms")


def test_pixel_hold_without_the_storage_gate_gives_no_droop():
    assert no_figure("pixel_hold.sp", pixel_hold_stand_in(node="other"), "droop_mv_per_ms")


# cascode

# current of the stand-in cascode into P: 200 nA at 0.53 V, falling as P rises
CASCODE_A = 1e-10
CASCODE_B = 5e-10
CASCODE_C = 1e-8


def cascode_stand_in(ac="ac 1", source="vp"):
    x = "(v(p)-0.53)"
    return f"""
Vdd vdd 0 1.2
vtesti vdd testi 0
Ileak testi 0 3p
{source} pforce 0 dc 0.53 {ac}
vam p pforce 0
Bcas 0 p i=200n - {CASCODE_A}*{x} - {CASCODE_B}*{x}*{x} - {CASCODE_C}*{x}*{x}*{x}
"""


def cascode_conductance(offset):
    return CASCODE_A + 2 * CASCODE_B * offset + 3 * CASCODE_C * offset ** 2


def test_cascode_resistance_and_linearity():
    # the cubic term makes the three-point average differ from the middle point
    figures, _ = run("cascode.sp", cascode_stand_in())
    trapezoid = (cascode_conductance(-0.06) + 2 * cascode_conductance(0) + cascode_conductance(0.06)) / 4
    assert figures["test_leak_pa"] == pytest.approx(3.0, abs=1e-3)
    assert figures["i_pix_na"] == pytest.approx(200.0, abs=1e-3)
    assert figures["rout_gohm"] == pytest.approx(10.0, rel=1e-4)
    assert figures["delta_i_pct"] == pytest.approx(100 * 0.12 * trapezoid / 200e-9, rel=1e-4)


def test_cascode_without_the_test_line_gives_no_leak():
    stand_in = cascode_stand_in().replace("vtesti vdd", "vother vdd")
    assert no_figure("cascode.sp", stand_in, "test_leak_pa")


def test_cascode_without_an_ac_drive_gives_no_resistance():
    stand_in = cascode_stand_in(ac="ac 0")
    assert no_figure("cascode.sp", stand_in, "rout_gohm")
    assert no_figure("cascode.sp", stand_in, "delta_i_pct")


def test_cascode_without_the_swept_source_gives_no_linearity():
    assert no_figure("cascode.sp", cascode_stand_in(source="vforce"), "delta_i_pct")


# comparator

V_M = 0.47
C_INT = 6.4e-12
SLOPE = 100e-9 / C_INT          # V/s in the fixed current
CODES = (0.5, 1.5, 8, 64, 160, 250)
T_AZ, T_FIX, T_STROBE, T_FC = 2.375e-6, 2.4e-6, 8.775e-6, 8.8e-6
T_NST = T_FIX + 1.1e-9


def crossing(k, offset=0.0):
    """Time at which copy k's INT meets V_M in the fixed current."""
    return T_FC + (CODES[k - 1] * 0.390625e-3 + offset) / SLOPE


def comparator_copy(k, delay, back=None, nst=T_NST, offset=0.0, fall=True):
    """Copy k: INT rises 0.39 mV per ideal code (plus offset) in the fixed time and
    falls at SLOPE. CMP falls `delay` after INT meets V_M, and INT stops there if
    that comes first. With `back`, CMP drops 5 ns after AZ opens and is high again
    at `back`. NSTEER crosses half the rail at `nst`."""
    peak = V_M + CODES[k - 1] * 0.390625e-3 + offset
    t_cmp = crossing(k, offset) + delay
    t_stop = min(t_cmp, 15.3e-6) if delay < 0 else 15.3e-6
    end = peak - SLOPE * (t_stop - T_FC)
    cmp = ["0 1.2"]
    if back is not None:
        cmp.append(f"{T_AZ + 4.5e-9:.6e} 1.2 {T_AZ + 5.5e-9:.6e} 0 {back - 0.5e-9:.6e} 0 {back + 0.5e-9:.6e} 1.2")
    if fall:
        cmp.append(f"{t_cmp - 0.5e-9:.6e} 1.2 {t_cmp + 0.5e-9:.6e} 0")
    cmp.append("16u " + ("0" if fall else "1.2"))
    return (f"Vint{k} int{k} 0 pwl(0 0.6 2u 0.6 2.1u {V_M} {T_FIX:.6e} {V_M} {T_FC:.6e} {peak:.9f} "
            f"{t_stop:.6e} {end:.9f} 16u {end:.9f})\n"
            f"Vcmp{k} cmp{k} 0 pwl({' '.join(cmp)})\n"
            f"X{k} nst_edge t_edge={nst:.6e}\n")


def comparator_stand_in(delays, backs=(None,) * 6, nsts=(T_NST,) * 6, falls=(True,) * 6,
                        leak="Vleak held int_leak 0"):
    copies = "".join(comparator_copy(k, delays[k - 1], backs[k - 1], nsts[k - 1], fall=falls[k - 1])
                     for k in range(1, 7))
    return f""".csparam vhalf=0.6
.subckt nst_edge t_edge=1u
Vnst nst 0 pwl(0 0 {{t_edge - 0.5n}} 0 {{t_edge + 0.5n}} 1.2 16u 1.2)
Rnst nst 0 10k
.ends
{copies}Vheld held 0 0.57
{leak}
Ileak int_leak 0 pwl(0 1n 4.99u 1n 5u 20p 8.5u 90p 8.51u 1n)
.tran 1n 16u 0 5n
"""


DELAYS = (7e-9, 11e-9, 3.5e-9, 5.5e-9, 6e-9, 4.8e-9)


def test_comparator_trip_point_delays_and_leak():
    figures, _ = run("comparator.sp", comparator_stand_in(DELAYS))
    assert figures["v_m_mv"] == pytest.approx(470.0, abs=0.01)
    for k in range(1, 7):
        assert figures[f"delay_ns_{k}"] == pytest.approx(1e9 * DELAYS[k - 1], abs=0.3)
    assert figures["delay_ns"] == pytest.approx(11.0, abs=0.3)
    # 20 pA to 90 pA across 5 us to 8.5 us, and 1 nA on either side
    assert figures["int_leak_pa"] == pytest.approx(55.0, abs=0.1)


def test_comparator_leak_into_int_counts_as_much_as_one_out():
    stand_in = comparator_stand_in(DELAYS).replace("Ileak int_leak 0", "Ileak 0 int_leak")
    figures, _ = run("comparator.sp", stand_in)
    assert figures["int_leak_pa"] == pytest.approx(55.0, abs=0.1)


def test_comparator_takes_the_delay_of_the_largest_size_in_either_order():
    delays = (7e-9, 11e-9, 3.5e-9, -18e-9, 6e-9, 4.8e-9)
    figures, _ = run("comparator.sp", comparator_stand_in(delays))
    assert figures["delay_ns"] == pytest.approx(-18.0, abs=0.3)
    figures, _ = run("comparator.sp", comparator_stand_in(tuple(reversed(delays))))
    assert figures["delay_ns"] == pytest.approx(-18.0, abs=0.3)
    delays = (21e-9, 11e-9, 3.5e-9, -18e-9, 6e-9, 4.8e-9)
    figures, _ = run("comparator.sp", comparator_stand_in(delays))
    assert figures["delay_ns"] == pytest.approx(21.0, abs=0.3)


def test_comparator_fall_inside_the_fixed_time_is_a_negative_delay():
    # the code-0.5 copy fires 5 ns after STROBE's release, and INT stops there
    delays = (T_STROBE + 5e-9 - crossing(1),) + DELAYS[1:]
    figures, _ = run("comparator.sp", comparator_stand_in(delays))
    assert figures["delay_ns_1"] < -25.0
    assert figures["delay_ns"] == pytest.approx(figures["delay_ns_1"])


def test_comparator_no_fall_on_the_ramp_gives_no_delay():
    falls = (True, True, False, True, True, True)
    stand_in = comparator_stand_in(DELAYS, falls=falls)
    figures, output = run("comparator.sp", stand_in)
    assert "delay_ns" not in figures and "cmp_ready_ns" not in figures
    assert "copy 3: CMP never falls" in output


def test_comparator_fall_before_the_strobe_release_is_no_decision():
    # CMP of copy 2 falls 100 ns before STROBE's release and stays low
    stand_in = comparator_stand_in(DELAYS).replace(
        "Vcmp2 cmp2 0 pwl(", "Vcmp2 cmp2 0 pwl(0 1.2 8.675u 1.2 8.676u 0 16u 0) $ ")
    figures, output = run("comparator.sp", stand_in)
    assert "delay_ns" not in figures
    assert "copy 2: CMP never falls" in output


def test_comparator_ready_margin_without_a_drop_is_the_whole_clock():
    figures, _ = run("comparator.sp", comparator_stand_in(DELAYS))
    assert figures["cmp_ready_ns"] == pytest.approx(1e9 * (T_NST - T_AZ), abs=0.3)


def test_comparator_ready_margin_takes_the_least_in_either_order():
    backs = (None, T_NST - 8e-9, None, T_NST - 3e-9, None, None)
    figures, _ = run("comparator.sp", comparator_stand_in(DELAYS, backs=backs))
    assert figures["ready_ns_2"] == pytest.approx(8.0, abs=0.3)
    assert figures["cmp_ready_ns"] == pytest.approx(3.0, abs=0.3)
    figures, _ = run("comparator.sp", comparator_stand_in(DELAYS, backs=tuple(reversed(backs))))
    assert figures["cmp_ready_ns"] == pytest.approx(3.0, abs=0.3)


def test_comparator_still_low_at_nsteer_gives_a_negative_margin():
    backs = (None, None, T_NST + 0.6e-9, None, None, None)
    figures, _ = run("comparator.sp", comparator_stand_in(DELAYS, backs=backs))
    assert figures["cmp_ready_ns"] == pytest.approx(-0.6, abs=0.3)


def test_comparator_margin_from_each_copy_s_own_nsteer():
    nsts = (T_NST,) * 5 + (T_NST - 10e-9,)
    backs = (None,) * 5 + (T_NST - 6e-9,)
    figures, _ = run("comparator.sp", comparator_stand_in(DELAYS, backs=backs, nsts=nsts))
    assert figures["cmp_ready_ns"] == pytest.approx(-4.0, abs=0.3)


def test_comparator_without_nsteer_gives_no_margin():
    stand_in = comparator_stand_in(DELAYS).replace("X4 nst_edge", "X4 nst_edge t_edge=20u $")
    figures, output = run("comparator.sp", stand_in)
    assert "cmp_ready_ns" not in figures
    assert "copy 4: no NSTEER edge" in output


def test_comparator_without_the_leak_copy_gives_no_leak():
    stand_in = comparator_stand_in(DELAYS, leak="Vother held int_leak 0")
    assert no_figure("comparator.sp", stand_in, "int_leak_pa")


def test_comparator_without_int_gives_no_trip_point():
    stand_in = comparator_stand_in(DELAYS).replace("Vint1 int1 0", "Vint1 other1 0")
    assert no_figure("comparator.sp", stand_in, "v_m_mv")
    assert no_figure("comparator.sp", stand_in, "delay_ns")


# loops

# near (stage output) and far (stage input) port of each loop
LOOPS = {
    "az1": ("y1_a", "y1f_a"),
    "az2": ("y2_b", "y2f_b"),
    "vtl": ("vtl_c", "vtlg_c"),
    "si": ("n_d", "nf_d"),
}

# loop gains as (DC gain, first pole, second pole in Hz), margins 72.4,
# 57.9, 76.4 and 60.7 degrees
GAINS = [(1000, 10e3, 30e6), (300, 50e3, 20e6), (2000, 5e3, 40e6), (100, 100e3, 15e6)]


def loop_stand_in(name, gain, first, second, flip=False, shunt=False):
    """Two transconductance stages round the bench's loop break. The second
    one drives 2 kOhm, the far port loads it with another 2 kOhm, so the
    plain voltage ratio is twice the loop gain at low frequency."""
    near, far = LOOPS[name]
    into = f"m{name} 0" if flip else f"0 m{name}"
    first_cap = 1 / (2 * math.pi * 1e3 * first)
    second_cap = 1 / (2 * math.pi * 1e3 * second)
    return f"""
G1{name} {into} {far} 0 1m
Rm{name} m{name} 0 1k
Cm{name} m{name} 0 {first_cap:.9e}
G2{name} {near} 0 m{name} 0 {gain / 1e3:.9e}
Rd{name} {near} 0 2k
Cd{name} {near} 0 {second_cap / 2:.9e}
Rl{name} {far} 0 2k
Cl{name} {far} 0 {second_cap / 2:.9e}
L{name} {near} {far} 1T
V{name}_src {name}_src 0 dc 0 ac 1
C{name} {name}_src {name}_am 1
V{name}_am {name}_am {far} 0
I{name} 0 {near} dc 0 ac 0
""" + (f"Lm{name} m{name} 0 15.9u\n" if shunt else "")


def loops_stand_in(gains, skip=(), flip=(), shunt=()):
    text = ""
    for name, (gain, first, second) in zip(LOOPS, gains):
        if name not in skip:
            text += loop_stand_in(name, gain, first, second, name in flip, name in shunt)
    return text + "\n.ac dec 100 1k 10g\n"


def loop_answer(gain, first, second):
    """Gain at 1 kHz and phase margin of a two-pole loop."""
    at_1khz = gain / abs((1 + 1j * 1e3 / first) * (1 + 1j * 1e3 / second))
    a = 1 / first ** 2 + 1 / second ** 2
    b = 1 / (first * second) ** 2
    crossing = math.sqrt((-a + math.sqrt(a * a + 4 * b * (gain ** 2 - 1))) / (2 * b))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return at_1khz, margin


@pytest.mark.parametrize("shift", range(4))
def test_loops_smallest_margin_wherever_it_is(shift):
    # the smallest margin (57.9 degrees) in each loop in turn
    gains = GAINS[-shift:] + GAINS[:-shift] if shift else list(GAINS)
    figures, _ = run("loops.sp", loops_stand_in(gains))
    margins = []
    for name, loop in zip(LOOPS, gains):
        at_1khz, margin = loop_answer(*loop)
        assert figures[f"gain_1khz_{name}"] == pytest.approx(at_1khz, rel=1e-4)
        assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.05)
        margins.append(margin)
    assert figures["phase_margin_deg"] == pytest.approx(min(margins), abs=0.05)


@pytest.mark.parametrize("name", list(LOOPS))
def test_loops_below_unity_gain_gives_no_margin(name):
    gains = dict(zip(LOOPS, GAINS))
    gains[name] = (0.5, 100e3, 15e6)
    figures, _ = run("loops.sp", loops_stand_in(list(gains.values())))
    assert figures[f"gain_1khz_{name}"] == pytest.approx(0.5, rel=1e-3)
    assert figures[f"pm_{name}_deg"] == 0
    assert figures["phase_margin_deg"] == 0


@pytest.mark.parametrize("name", list(LOOPS))
def test_loops_above_unity_gain_to_the_last_point_gives_no_margin(name):
    gains = dict(zip(LOOPS, GAINS))
    gains[name] = (1e6, 1e9, 1e12)
    figures, _ = run("loops.sp", loops_stand_in(list(gains.values())))
    assert figures[f"pm_{name}_deg"] == 0
    assert figures["phase_margin_deg"] == 0


@pytest.mark.parametrize("name", list(LOOPS))
def test_loops_gain_that_starts_below_unity_is_not_measured(name):
    # 15.9 uH across the first stage's load: at most 0.2 at 1 kHz, a peak above
    # unity between 200 kHz and 1 MHz, and a fall through unity above it
    figures, _ = run("loops.sp", loops_stand_in(GAINS, shunt=(name,)))
    assert figures[f"gain_1khz_{name}"] < 1
    assert figures[f"pm_{name}_deg"] == 0
    assert figures["phase_margin_deg"] == 0


@pytest.mark.parametrize("name", ["az1", "si"])
def test_loops_without_a_loop_gives_no_margin(name):
    # the last loop also sets the number of points that every guard reads
    try:
        figures, _ = run("loops.sp", loops_stand_in(GAINS, skip=(name,)))
    except RuntimeError:
        return
    assert figures.get("phase_margin_deg", 0) == 0


def test_loops_without_an_ammeter_gives_no_margin():
    stand_in = loops_stand_in(GAINS).replace("Vsi_am si_am", "Vother si_am")
    try:
        figures, _ = run("loops.sp", stand_in)
    except RuntimeError:
        return
    assert figures.get("phase_margin_deg", 0) == 0


@pytest.mark.parametrize("name", list(LOOPS))
def test_loops_positive_feedback_gives_no_margin(name):
    figures, _ = run("loops.sp", loops_stand_in(GAINS, flip=(name,)))
    assert figures[f"pm_{name}_deg"] == 0
    assert figures["phase_margin_deg"] == 0


# si_copy

def si_copy_stand_in(copy_na, fall_to=0.45, node="int", upper=0.0, lower=0.0):
    """INT lifted from 0.45 V to 0.65 V from 6 us to 10 us, then down at
    20 mV/us, through 0.59 V at 13 us, 0.53 V at 16 us and 0.47 V at 19 us.
    The copy is 120 nA during the lift, 95 nA before 12.9 us and 110 nA after
    19.1 us. In between it is copy_na at 0.53 V of INT and changes with INT
    by `upper` (%/V) above that level and by `lower` below it."""
    end = 10 + (0.65 - fall_to) / 0.02
    first = copy_na * (1 + upper / 100 * (0.592 - 0.53))
    last = copy_na * (1 + lower / 100 * (0.468 - 0.53))
    return f"""
Vint {node} 0 pwl(0 0.45 6u 0.45 10u 0.65 {end}u {fall_to} 21.2u {fall_to})
Vam n_toggle n_cell 0
Vtoggle n_toggle 0 0.5
Icell n_cell 0 pwl(0 120n 10u 120n 10.001u 95n 12.9u 95n 12.901u {first:.9e}n 16u {copy_na}n 19.1u {last:.9e}n 19.101u 110n)
.tran 2n 21.2u 0 10n
"""


@pytest.mark.parametrize("copy_na, error", [(100.1, 0.1), (99.85, -0.15)])
def test_si_copy_error_in_the_discharge(copy_na, error):
    figures, _ = run("si_copy.sp", si_copy_stand_in(copy_na))
    assert figures["copy_error_pct"] == pytest.approx(error, abs=1e-4)


@pytest.mark.parametrize("upper, lower", [(2.0, 2.0), (-3.0, -3.0), (4.0, 0.0)])
def test_si_copy_change_with_the_level_of_int(upper, lower):
    # the halves of the fall centre on 0.56 V and 0.50 V of INT, so a change
    # in the upper half alone reads as half its slope
    figures, _ = run("si_copy.sp", si_copy_stand_in(100.0, upper=upper, lower=lower))
    copy = 1 + 0.015 * (upper - lower) / 100
    assert figures["copy_error_pct"] == pytest.approx(100 * (copy - 1), abs=1e-3)
    assert figures["copy_slope_pct_per_v"] == pytest.approx((upper + lower) / 2 / copy, rel=2e-3)


def test_si_copy_int_short_of_the_lower_level_gives_no_error():
    stand_in = si_copy_stand_in(100.1, fall_to=0.5)
    assert no_figure("si_copy.sp", stand_in, "copy_error_pct")
    assert no_figure("si_copy.sp", stand_in, "copy_slope_pct_per_v")


def test_si_copy_without_int_gives_no_error():
    assert no_figure("si_copy.sp", si_copy_stand_in(100.1, node="other"), "copy_error_pct")


def test_si_copy_without_the_ammeter_gives_no_error():
    stand_in = si_copy_stand_in(100.1).replace("Vam n_toggle", "Vother n_toggle")
    assert no_figure("si_copy.sp", stand_in, "copy_error_pct")


# si_settle

def si_settle_stand_in(high, low, final=102.0, tran="64.5u"):
    """Copy (nA) in the window after the high hand-over (11 us to 11.5 us),
    after the low one (21.5 us to 22 us) and at the end (64 us to 64.5 us),
    with 90 nA or 110 nA around each window."""
    return f"""
Vam n_toggle n_cell 0
Vtoggle n_toggle 0 0.5
Icell n_cell 0 pwl(0 90n 10.9u 90n 10.901u {high}n 11.6u {high}n 11.601u 110n 21.4u 110n
+ 21.401u {low}n 22.1u {low}n 22.101u 90n 63.9u 90n 63.901u {final}n)
.tran 5n {tran} 0 20n
"""


@pytest.mark.parametrize("high, low", [(0.05, -0.08), (-0.08, 0.05)])
def test_si_settle_worst_of_both_hand_overs(high, low):
    # errors against the 102 nA final copy, so 0.05 % is 0.051 nA
    figures, _ = run("si_settle.sp", si_settle_stand_in(102 * (1 + high / 100), 102 * (1 + low / 100)))
    assert figures["error_high"] == pytest.approx(abs(high), abs=1e-4)
    assert figures["error_low"] == pytest.approx(abs(low), abs=1e-4)
    assert figures["settle_error_pct"] == pytest.approx(0.08, abs=1e-4)


def test_si_settle_run_ended_before_the_final_copy_gives_no_error():
    stand_in = si_settle_stand_in(102.051, 101.9184, tran="60u")
    assert no_figure("si_settle.sp", stand_in, "settle_error_pct")


def test_si_settle_without_the_ammeter_gives_no_error():
    stand_in = si_settle_stand_in(102.051, 101.9184).replace("Vam n_toggle", "Vother n_toggle")
    assert no_figure("si_settle.sp", stand_in, "settle_error_pct")


# si_hold

def si_hold_stand_in(slope, tran="2.0075m"):
    """Copy of 100 nA at 7 us, a straight line (nA per us) from 6 us on, 80 nA before."""
    current = line(6.001, 100e-9 + slope * 1e-9 * (6.001 - 7), 2007.5, slope * 1e-9)
    return f"""
Vam n_toggle n_cell 0
Vtoggle n_toggle 0 0.5
Icell n_cell 0 pwl(0 80n 6u 80n {current})
.tran 10n {tran} 0 20u
"""


@pytest.mark.parametrize("slope, droop", [(-1.5e-5, 0.03), (2e-5, -0.04)])
def test_si_hold_droop_and_its_sign(slope, droop):
    # 0.03 nA lost over the 2 ms between 7 us and 2.007 ms is +0.03 %
    figures, _ = run("si_hold.sp", si_hold_stand_in(slope))
    assert figures["droop_pct"] == pytest.approx(droop, abs=1e-4)


def test_si_hold_run_ended_early_gives_no_droop():
    assert no_figure("si_hold.sp", si_hold_stand_in(-1.5e-5, tran="1.5m"), "droop_pct")


def test_si_hold_without_the_ammeter_gives_no_droop():
    stand_in = si_hold_stand_in(-1.5e-5).replace("Vam n_toggle", "Vother n_toggle")
    assert no_figure("si_hold.sp", stand_in, "droop_pct")
