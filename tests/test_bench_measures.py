"""The benches' own measurements on stand-in circuits with known answers."""
import math

import pytest

from bench_harness import run


def startup_stand_in(vb1, vb2, vw, vtl):
    """Bias nodes as PWL waveforms at the names that the startup bench reads."""
    return f"""
.subckt cascode_stand_in
Vb1 vb1 0 pwl({vb1})
Vb2 vb2 0 pwl({vb2})
.ends
.subckt si_stand_in
Vw vw 0 pwl({vw})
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


def test_codes_reads_each_code_and_its_error():
    codes = [25, 131, 226, 255]
    times = [61.5, 80.9, 100.3, 119.7]
    stand_in = bits_pwl("c", codes, times) + """
Vovf ovf 0 pwl(0 0 119.7u 0 119.701u 1.2)
Vint int 0 pwl(0 0.45 106.685u 0.45 112u 0.55 112.5u 0.45 120u 0.45)
"""
    figures, _ = run("codes.sp", stand_in)
    assert figures["code_110"] == 25
    assert figures["code_150"] == 131
    assert figures["error_110_lsb"] == pytest.approx(25 - 25.6)
    assert figures["error_150_lsb"] == pytest.approx(3.0)
    assert figures["error_190_lsb"] == pytest.approx(226 - 230.4)
    assert figures["error_200_lsb"] == pytest.approx(-1.0)
    assert figures["swing_mv"] == pytest.approx(100.0, abs=0.5)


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


def test_power_from_both_rails():
    stand_in = """
Vdd vdd 0 1.2
Idd vdd 0 10u
Vddpix vddpix 0 1.0
Ipix vddpix 0 pwl(0 0 1u 0 1.001u 2u 20.5u 2u)
"""
    figures, _ = run("power.sp", stand_in)
    assert figures["vdd_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["column_uw"] == pytest.approx(12.0 + 2.0, rel=2e-3)


def test_noise_of_a_known_white_current():
    # a noisy 1 MOhm beside the bench's noiseless 1 kOhm sense: 4kT/R into INT
    stand_in = """
Itest 0 int dc 0 ac 1
Rsense int 0 1k noisy=0
Rnoise int 0 1meg
"""
    figures, _ = run("noise.sp", stand_in)
    density = 4 * 1.380649e-23 * 300.15 / 1e6 * (1e6 / (1e6 + 1e3)) ** 2
    expected_na = 1e9 * math.sqrt(density / (2 * 6.4e-6))
    assert figures["input_na_rms"] == pytest.approx(expected_na, rel=0.05)
    assert figures["input_lsb_rms"] == pytest.approx(expected_na / 0.390625, rel=0.05)
