"""The benches' own measurements on stand-in circuits with known answers."""
import math

import pytest

from bench_harness import run


def startup_stand_in(vb1, vb2, vw, vtl, vn="0 0 1u 0.5 40u 0.5"):
    """Bias nodes as PWL waveforms at the names that the startup bench reads."""
    return f"""
.subckt cascode_stand_in
Vb1 vb1 0 pwl({vb1})
Vb2 vb2 0 pwl({vb2})
.ends
.subckt si_stand_in
Vw vw 0 pwl({vw})
Vn vn 0 pwl({vn})
.ends
.subckt column
Xcascode cascode_stand_in
Xsi si_stand_in
Vvtl vtl 0 pwl({vtl})
.ends
Xcol column
"""


SETTLED = "0 0 1u 0.5 40u 0.5"


def test_startup_reports_the_last_node_to_settle():
    late = "0 0 1u 0.4 12u 0.4 12.01u 0.46 40u 0.46"
    figures, _ = run("startup.sp", startup_stand_in(late, SETTLED, SETTLED, SETTLED))
    assert figures["settle_us"] == pytest.approx(12.0, abs=0.05)


def test_startup_worst_node_in_either_order():
    late = "0 0 1u 0.4 7u 0.4 7.01u 0.46 40u 0.46"
    first, _ = run("startup.sp", startup_stand_in(late, SETTLED, SETTLED, SETTLED))
    last, _ = run("startup.sp", startup_stand_in(SETTLED, SETTLED, SETTLED, late))
    assert first["settle_us"] == pytest.approx(7.0, abs=0.05)
    assert last["settle_us"] == pytest.approx(7.0, abs=0.05)


def test_startup_waits_for_the_switch_well():
    late = "0 0 1u 0.4 15u 0.4 15.01u 0.46 40u 0.46"
    figures, _ = run("startup.sp", startup_stand_in(SETTLED, SETTLED, SETTLED, SETTLED, vn=late))
    assert figures["settle_us"] == pytest.approx(15.0, abs=0.05)


def test_startup_ignores_a_step_inside_the_band():
    small = "0 0 1u 0.5 10u 0.5 10.01u 0.503 40u 0.503"
    figures, _ = run("startup.sp", startup_stand_in(small, SETTLED, SETTLED, SETTLED))
    assert figures["settle_us"] == pytest.approx(1.0, abs=0.05)


def test_startup_without_a_bias_node_gives_no_figure():
    stand_in = startup_stand_in(SETTLED, SETTLED, SETTLED, SETTLED).replace("Vvtl vtl", "Vvtl other")
    figures, _ = run("startup.sp", stand_in)
    assert "settle_us" not in figures


def colmatch_stand_in(cmp):
    return f"Vcmp cmp 0 pwl({cmp})\nRcmp cmp 0 1k\n"


def test_colmatch_code_from_the_last_fall():
    # a glitch in the fixed time, then the crossing 3.2 us into the fixed current
    cmp = "0 1.2 8u 1.2 8.001u 0 8.1u 0 8.101u 1.2 17u 1.2 17.001u 0 18.5u 0"
    figures, _ = run("colmatch.sp", colmatch_stand_in(cmp))
    assert figures["code_lsb"] == pytest.approx(128.0, abs=0.05)


def test_colmatch_scales_with_time():
    cmp = "0 1.2 16.2u 1.2 16.201u 0 18.5u 0"
    figures, _ = run("colmatch.sp", colmatch_stand_in(cmp))
    assert figures["code_lsb"] == pytest.approx(96.0, abs=0.05)


def test_colmatch_rising_edge_is_no_crossing():
    cmp = "0 0 17u 0 17.001u 1.2 18.5u 1.2"
    figures, _ = run("colmatch.sp", colmatch_stand_in(cmp))
    assert "code_lsb" not in figures


def test_colmatch_fall_before_the_fixed_current_is_no_code():
    # falls once in reset, before STROBE rises, and stays low through the ramp
    cmp = "0 1.2 7.3u 1.2 7.301u 0 20.4u 0"
    figures, _ = run("colmatch.sp", colmatch_stand_in(cmp))
    assert "code_lsb" not in figures
    # read as above the range: at least 264 - 128 clocks of error
    assert figures["code_error_lsb"] == pytest.approx(136.0)


def test_colmatch_error_against_the_ideal_code_in_both_directions():
    for fall, error in (("16.2u", -32.0), ("17.8u", 32.0)):
        cmp = f"0 1.2 {fall} 1.2 {fall[:-1]}01u 0 20.4u 0"
        figures, _ = run("colmatch.sp", colmatch_stand_in(cmp))
        assert figures["code_error_lsb"] == pytest.approx(error, abs=0.05)


def test_colmatch_reads_to_the_end_of_the_fixed_current():
    cmp = "0 1.2 19.8u 1.2 19.801u 0 20.4u 0"
    figures, _ = run("colmatch.sp", colmatch_stand_in(cmp))
    assert figures["code_lsb"] == pytest.approx(240.0, abs=0.05)


def bits_pwl(name, codes, times, level=1.2):
    """PWL sources for the bits of each code, held from each time on."""
    lines = []
    for bit in range(8):
        points = ["0 0"]
        for code, start in zip(codes, times):
            value = level if (code >> bit) & 1 else 0
            points.append(f"{start}u {points[-1].split()[1]} {start + 0.001}u {value}")
        lines.append(f"V{name}{bit} {name}{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


CODES_CURRENTS = """
.param i0=110 i1=150 i2=190 i3=200
.csparam i0={i0} i1={i1} i2={i2} i3={i3}
"""


def test_codes_reads_each_code_and_its_error():
    codes = [25, 131, 226, 255]
    times = [61.5, 80.9, 100.3, 119.7]
    stand_in = CODES_CURRENTS + bits_pwl("c", codes, times) + """
Vovf ovf 0 pwl(0 0 119.7u 0 119.701u 1.2)
Vint int 0 pwl(0 0.45 106.685u 0.45 112u 0.55 112.5u 0.45 120u 0.45)
"""
    figures, _ = run("codes.sp", stand_in)
    assert figures["code_0"] == 25
    assert figures["code_1"] == 131
    assert figures["error_110_lsb"] == pytest.approx(25 - 25.6)
    assert figures["error_150_lsb"] == pytest.approx(3.0)
    assert figures["error_190_lsb"] == pytest.approx(226 - 230.4)
    # 200 nA clamps at 255, as the logic does
    assert figures["error_200_lsb"] == pytest.approx(0.0)
    assert figures["swing_mv"] == pytest.approx(100.0, abs=0.5)


def test_codes_errors_follow_the_set_currents():
    codes = [8, 73, 136, 200]
    times = [61.5, 80.9, 100.3, 119.7]
    stand_in = CODES_CURRENTS.replace("i0=110 i1=150 i2=190 i3=200", "i0=103.1 i1=128.1 i2=153.1 i3=178.1")
    stand_in += bits_pwl("c", codes, times) + "\nVovf ovf 0 0\nVint int 0 0.45\n"
    figures, _ = run("codes.sp", stand_in)
    assert figures["current_2_na"] == pytest.approx(153.1)
    assert figures["error_110_lsb"] == pytest.approx(8 - 256 * 0.031)
    assert figures["error_190_lsb"] == pytest.approx(136 - 256 * 0.531)
    assert figures["error_200_lsb"] == pytest.approx(200 - 256 * 0.781)


def test_codes_a_run_cut_short_fails_the_later_rows():
    # the transient stops at 70 us, after the first read: the first row keeps
    # its code and every later row must fail, never repeat the first one's bits
    codes = [25, 131, 226, 255]
    times = [61.5, 80.9, 100.3, 119.7]
    stand_in = CODES_CURRENTS + bits_pwl("c", codes, times) + """
Vovf ovf 0 0
Vint int 0 0.45
.control
stop when time > 70u
.endc
"""
    figures, output = run("codes.sp", stand_in)
    assert figures["code_0"] == 25, output
    for row in (1, 2, 3):
        assert figures[f"code_{row}"] == -1000
    for current in (150, 190):
        assert abs(figures[f"error_{current}_lsb"]) > 3


def top_stand_in(currents, codes):
    """Line currents in the two fixed times and the codes read after each row."""
    lines = []
    for column in (0, 1):
        row0, row1 = currents[column]
        name = f"line{column}"
        lines.append(f"Vline{column} col{column} {name} 0")
        lines.append(f"Vbias{column} col{column} 0 1.0")
        lines.append(f"I{name} {name} 0 pwl(0 0 48u 0 48.001u {row0}n 61u {row0}n "
                     f"61.001u 0 67.5u 0 67.501u {row1}n 80u {row1}n 80.001u 0)")
    for column, name in enumerate(("a", "b")):
        lines.append(bits_pwl(name, [codes[0][column], codes[1][column]], [61.5, 80.9]))
    lines.append("Vaovf aovf 0 0\nVbovf bovf 0 0")
    return "\n".join(lines)


def test_top_error_against_measured_currents():
    currents = [(150.0, 120.0), (180.0, 110.0)]
    codes = [(129, 205), (51, 26)]
    figures, _ = run("top.sp", top_stand_in(currents, codes))
    assert figures["ipix_col0_row0_na"] == pytest.approx(150.0, rel=1e-3)
    assert figures["ipix_col1_row1_na"] == pytest.approx(110.0, rel=1e-3)
    # the worst is column 0, row 0: 129 against 128
    assert figures["error_col0_row0"] == pytest.approx(1.0, abs=0.05)
    assert figures["error_lsb"] == pytest.approx(1.0, abs=0.05)


def test_top_clamps_the_ideal_code():
    currents = [(90.0, 120.0), (210.0, 110.0)]
    codes = [(0, 255), (51, 26)]
    figures, _ = run("top.sp", top_stand_in(currents, codes))
    assert figures["error_col0_row0"] == pytest.approx(0.0, abs=0.05)
    assert figures["error_col1_row0"] == pytest.approx(0.0, abs=0.05)


def test_top_without_rail_currents_fails_the_row():
    stand_in = top_stand_in([(150.0, 120.0), (180.0, 110.0)], [(129, 205), (51, 26)])
    stand_in = stand_in.replace("Vline0 col0", "Vother col0")
    figures, _ = run("top.sp", stand_in)
    assert figures.get("error_lsb", 1e9) > 3


def test_codes_without_bits_fails_every_row():
    stand_in = "Vint int 0 0.45\nVovf ovf 0 0\n"
    figures, _ = run("codes.sp", stand_in)
    for current in (110, 150, 190):
        assert abs(figures.get(f"error_{current}_lsb", 1e9)) > 3


def power_stand_in(logic):
    return f"""
Vdd vdd 0 1.2
Idd vdd 0 10u
Vddpix vddpix 0 1.0
Ipix vddpix 0 pwl(0 0 1u 0 1.001u 2u 24u 2u)
Vlogic logic_rail 0 1.2
Ilogic logic_rail 0 pwl({logic})
"""


def test_power_from_both_rails_and_the_logic():
    # logic: 1 uA idle, 2 pC of events in its window, 3 uA in the fixed current
    logic = "0 0 21u 0 21.001u 1u 22u 1u 22.001u 2u 23u 2u 23.001u 3u 24u 3u"
    figures, _ = run("power.sp", power_stand_in(logic))
    logic_ua = (1e-6 * 12.8e-6 + 2e-12 + 3e-6 * 5.6e-6) / 19.4e-6 * 1e6
    assert figures["vdd_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["logic_ua"] == pytest.approx(logic_ua, rel=2e-3)
    assert figures["column_uw"] == pytest.approx(1.2 * (10.0 + logic_ua) + 2.0, rel=2e-3)


def test_power_logic_windows_are_not_swapped():
    # the same currents with idle and fixed current exchanged must differ
    logic = "0 0 21u 0 21.001u 3u 22u 3u 22.001u 2u 23u 2u 23.001u 1u 24u 1u"
    figures, _ = run("power.sp", power_stand_in(logic))
    logic_ua = (3e-6 * 12.8e-6 + 2e-12 + 1e-6 * 5.6e-6) / 19.4e-6 * 1e6
    assert figures["logic_ua"] == pytest.approx(logic_ua, rel=2e-3)


def test_power_without_the_logic_rail_gives_no_figure():
    stand_in = power_stand_in("0 0 24u 0").replace("Vlogic logic_rail", "Vother logic_rail")
    figures, _ = run("power.sp", stand_in)
    assert "column_uw" not in figures


BOLTZMANN = 1.380649e-23

NOISE_STAND_IN = """
.temp 85
Itest 0 int dc 0 ac 1
Rsense int 0 1k noisy=0
Rnoise int 0 1meg
Btemp temp_probe 0 v=temper
.subckt gate_stand_in line
Vjoin line g 0
Rgate g 0 2.5meg
Cgate g 0 1p
.ends
.subckt column_stand_in line
Xsi line gate_stand_in
.ends
Xcol iref column_stand_in
Iref 0 iref dc 0 ac 1
"""


def noise_terms(temp_k=358.15):
    """Known answers for the noise stand-in: fixed time, SI gate, auto-zero, in LSB."""
    # a noisy 1 MOhm beside the bench's noiseless 1 kOhm sense: 4kT/R into INT
    density = 4 * BOLTZMANN * temp_k / 1e6 * (1e6 / (1e6 + 1e3)) ** 2
    fixed_na = 1e9 * math.sqrt(density / (2 * 6.4e-6))
    # kT/C on the gate stand-in, through gm = 1/2.5 MOhm, 384 LSB per unit copy error
    copy_error = math.sqrt(BOLTZMANN * temp_k / 1e-12) / 2.5e6 / 100e-9
    si_lsb = 384 * copy_error
    az_lsb = math.sqrt(BOLTZMANN * temp_k * 6.4e-12) / 2.5e-15
    return fixed_na, fixed_na / 0.390625, si_lsb, az_lsb


def test_noise_of_known_white_current_and_frozen_charges():
    figures, _ = run("noise.sp", NOISE_STAND_IN)
    fixed_na, fixed_lsb, si_lsb, az_lsb = noise_terms()
    assert figures["fixed_na_rms"] == pytest.approx(fixed_na, rel=0.03)
    assert figures["fixed_lsb_rms"] == pytest.approx(fixed_lsb, rel=0.03)
    assert figures["si_gm_us"] == pytest.approx(0.4, rel=1e-3)
    assert figures["si_lsb_rms"] == pytest.approx(si_lsb, rel=0.03)
    assert figures["az_lsb_rms"] == pytest.approx(az_lsb, rel=1e-3)
    # each term is at least 8 % of the total here, so a total that drops one fails
    total = math.sqrt(fixed_lsb ** 2 + si_lsb ** 2 + az_lsb ** 2)
    assert figures["input_lsb_rms"] == pytest.approx(total, rel=0.03)


def test_noise_without_the_si_gate_gives_no_total():
    stand_in = NOISE_STAND_IN.replace("Xcol iref column_stand_in", "Rline iref 0 1meg")
    try:
        figures, _ = run("noise.sp", stand_in)
    except RuntimeError:
        return
    assert "input_lsb_rms" not in figures
