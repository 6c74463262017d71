"""The model bench's own measures: parameters, ramp reading, INL and falling steps."""
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

LSB_NA = 100.0 / 256


def ramp(transfer, start=98.0, stop=202.0, step=0.025):
    """Clamped codes of a transfer curve (current in nA to a real code) over a ramp."""
    points = []
    count = int(round((stop - start) / step))
    for k in range(count + 1):
        current = start + k * step
        real = transfer(current)
        code = min(max(math.floor(real), 0), 255)
        points.append((current, code, int(real < 1 or real >= 256), real))
    return points


def ideal(current):
    return (current - 100.0) / LSB_NA


def bump(height):
    """A triangle of height LSB in the middle of the range, zero at both ends."""
    def transfer(current):
        x = ideal(current)
        return x + height * max(0.0, 1.0 - abs(x - 128.0) / 64.0)
    return transfer


# ---- INL ----

def test_ideal_ramp_has_no_inl():
    assert model_bench.inl_lsb(ramp(ideal)) < 0.07


def test_half_lsb_bump():
    assert model_bench.inl_lsb(ramp(bump(0.5))) == pytest.approx(0.5, abs=0.07)


def test_one_lsb_bump_reads_twice_the_half():
    assert model_bench.inl_lsb(ramp(bump(1.0))) == pytest.approx(1.0, abs=0.07)


def test_a_dip_counts_as_much_as_a_bump():
    assert model_bench.inl_lsb(ramp(bump(-0.8))) == pytest.approx(0.8, abs=0.07)


def test_offset_and_gain_stay_out_of_the_end_point_inl():
    assert model_bench.inl_lsb(ramp(lambda current: 1.02 * ideal(current) - 3.0)) < 0.07


def test_bow_near_either_end_is_seen():
    low = model_bench.inl_lsb(ramp(lambda current: ideal(current) + 0.6 * math.exp(-ideal(current) / 8)))
    high = model_bench.inl_lsb(ramp(lambda current: ideal(current) + 0.6 * math.exp((ideal(current) - 255) / 8)))
    assert low > 0.3
    assert high > 0.3


def test_ramp_that_stops_short_spans_fewer_codes():
    points = ramp(ideal, stop=190.0)
    assert model_bench.span(points) == (1, 230)
    assert model_bench.inl_lsb(points) < 0.07


def test_ramp_that_starts_above_code_zero_spans_from_its_first_transition():
    points = ramp(ideal, start=110.0)
    assert model_bench.span(points) == (26, 255)


def test_flat_ramp_fails():
    with pytest.raises(BenchError):
        model_bench.inl_lsb(ramp(lambda current: 7.5))


def test_repeated_current_fails():
    points = ramp(ideal)
    points.insert(2000, points[2000])
    with pytest.raises(BenchError):
        model_bench.inl_lsb(points)


def test_falling_currents_fail():
    with pytest.raises(BenchError):
        model_bench.inl_lsb(list(reversed(ramp(ideal))))


# ---- DNL and falling steps ----

def test_missing_code_gives_full_dnl():
    def transfer(current):
        x = ideal(current)
        return x + 1.0 if x >= 100.0 else x
    assert model_bench.dnl_lsb(ramp(transfer)) == pytest.approx(1.0, abs=0.1)


def test_monotonic_ramp_has_no_falling_step():
    assert model_bench.nonmonotonic_steps(ramp(ideal)) == 0


def test_each_fall_is_counted():
    one = ramp(ideal)
    one[2000] = (one[2000][0], one[2000][1] - 3, 0, 0.0)
    assert model_bench.nonmonotonic_steps(one) == 1
    two = list(one)
    two[3000] = (two[3000][0], two[3000][1] - 1, 0, 0.0)
    assert model_bench.nonmonotonic_steps(two) == 2


# ---- reading the model and the decks ----

def test_ramp_lines_are_read():
    text = "ramp 100.0000 0 1 -0.1000\nramp 150.0000 128 0 128.5000\nconversions = 2\n"
    assert model_bench.parse_ramp(text) == [(100.0, 0, 1, -0.1), (150.0, 128, 0, 128.5)]


def test_cut_ramp_fails():
    with pytest.raises(BenchError):
        model_bench.parse_ramp("ramp 100.0000 0 1 -0.1000\nconversions = 2\n")


def test_garbled_ramp_line_fails():
    with pytest.raises(BenchError):
        model_bench.parse_ramp("ramp 100.0000 zero 1 -0.1000\nconversions = 1\n")


def test_figures_take_the_printed_values():
    text = "c_int_pf = 6.49e+00\nx = 1\ndelay_ns_1 = -3.5\n"
    assert model_bench.figures_of(text, ("c_int_pf", "delay_ns_1")) == {"c_int_pf": 6.49, "delay_ns_1": -3.5}


def test_figures_take_the_last_value_printed():
    # the ramp bench prints each loop's measures as it goes, and its figures at the end
    assert model_bench.figures_of("c_int_pf = 1.0\nc_int_pf = 6.49\n", ("c_int_pf",)) == {"c_int_pf": 6.49}


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        model_bench.figures_of("c_int_pf = 6.49\n", ("c_int_pf", "delay_ns_1"))


def test_nan_figure_fails():
    with pytest.raises(BenchError):
        model_bench.figures_of("c_int_pf = nan\n", ("c_int_pf",))


def block_figures():
    copy = {"copy_error_pct": -0.1, "copy_slope_pct_per_v": 0.5}
    ramp_figures = {"c_int_pf": 6.5}
    for k in range(1, model_bench.RAMP_POINTS + 1):
        ramp_figures[f"overdrive_mv_{k}"] = 20.0 * k
        ramp_figures[f"offset_mv_{k}"] = -0.1 * k
        ramp_figures[f"delay_ns_{k}"] = 3.0 + k
        ramp_figures[f"v_m_mv_{k}"] = 470.0
    return copy, ramp_figures


def test_parameters_in_the_model_units():
    copy, ramp_figures = block_figures()
    lines = model_bench.parameters(copy, ramp_figures, 1e-9).splitlines()
    values = {line.split()[0]: line.split()[1:] for line in lines if not line.startswith("point")}
    assert float(values["copy_error"][0]) == pytest.approx(-1e-3)
    assert float(values["copy_slope"][0]) == pytest.approx(5e-3)
    assert float(values["c_int"][0]) == pytest.approx(6.5e-12)
    assert float(values["v_m"][0]) == pytest.approx(0.47)
    assert float(values["control_delay"][0]) == pytest.approx(1e-9)
    points = [[float(field) for field in line.split()[1:]] for line in lines if line.startswith("point")]
    assert points[0] == pytest.approx([0.02, 4e-9, -1e-4])
    assert points[-1] == pytest.approx([0.16, 11e-9, -8e-4])


def test_compose_puts_the_corner_and_cells_after_the_title(tmp_path):
    path = model_bench.compose("benches/codes.sp", tmp_path, "HEADER", "NETLIST", "CELLS")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* Codes")
    assert lines[1:4] == [".include HEADER", ".include NETLIST", ".include CELLS"]
    assert "$ROOT" not in path.read_text()
    assert str(ROOT / "build" / "rtl" / "cosim.vvp") in path.read_text()
    assert ".subckt control2" in path.read_text()


@pytest.mark.parametrize("line", [
    "/work/build/rtl/cosim.vvp: Unable to open input file.",
    "Instance: a.xcontrol.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
    "Error: measure  v_early  find(AT) : out of interval",
])
def test_log_that_voids_the_run(line):
    with pytest.raises(BenchError):
        model_bench.check_log(f"Circuit: * codes\n{line}\ncode_0 = 25\n", "benches/codes.sp")


def test_log_with_error_figures_alone_is_good():
    model_bench.check_log("error_110_lsb = -0.6\ncopy_error_pct = -0.08\n", "benches/codes.sp")


def test_simulate_fails_on_a_missing_include(tmp_path, monkeypatch):
    deck = tmp_path / "benches" / "broken.sp"
    deck.parent.mkdir()
    deck.write_text("* broken\n.include /absent/cells.sp\nR1 a 0 1k\nI1 0 a 1m\n"
                    ".control\nop\nlet a = 1\nprint a\n.endc\n.end\n")
    for name in ("HEADER", "NETLIST", "CELLS"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(BenchError):
        model_bench.simulate("benches/broken.sp", tmp_path, tmp_path / "HEADER", tmp_path / "NETLIST",
                             tmp_path / "CELLS", ("a",), timeout=60)


# ---- the model in Icarus ----

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_bench.build_model(tmp_path_factory.mktemp("model"))


def test_model_on_ideal_figures_floors_the_ideal_code(image):
    params = ROOT / "tests" / "cases" / "model" / "ideal.params"
    points = model_bench.run_model(image, params, 110.0, 190.0, 20.0)
    assert [point[1] for point in points] == [25, 76, 128, 179, 230]


@pytest.mark.parametrize("name", ["unknown_name", "short_point", "no_point", "missing_name", "absent"])
def test_model_with_a_bad_parameter_file_fails(image, name):
    params = ROOT / "tests" / "cases" / "model" / f"{name}.params"
    with pytest.raises(BenchError):
        model_bench.run_model(image, params, 110.0, 110.0, 1.0)


def records(tmp_path, corner="slow_cold", codes=(25, 127, 230, 255), currents=(110, 150, 190, 200)):
    """A model run folder with ideal figures and one recorded code-bench run."""
    models = tmp_path / "model"
    (models / "spec" / "model" / corner).mkdir(parents=True)
    ideal_params = (ROOT / "tests" / "cases" / "model" / "ideal.params").read_text()
    (models / "spec" / "model" / corner / "model.params").write_text(ideal_params)
    run = tmp_path / "sweep" / f"{corner}-110" / "spec" / "codes" / f"{corner}_i0_110_i1_150"
    run.mkdir(parents=True)
    lines = [f"current_{k}_na = {current}" for k, current in enumerate(currents)]
    lines += [f"code_{k} = {code}" for k, code in enumerate(codes)]
    (run / "run.log").write_text("\n".join(lines) + "\n")
    return models, tmp_path / "sweep"


def test_compare_gives_the_model_code_beside_the_transistor_code(tmp_path):
    # 1.3 ns of control delay adds 0.052 count: 127.97 + 0.052 floors to 128, and
    # 25.6 + 0.052 and 230.4 + 0.052 to 25 and 230
    rows = model_bench.compare(*records(tmp_path, currents=(110, 149.99, 190, 200)))
    assert rows == [("slow_cold", 110.0, 25, 25), ("slow_cold", 149.99, 127, 128),
                    ("slow_cold", 190.0, 230, 230), ("slow_cold", 200.0, 255, 255)]


def test_compare_without_the_corner_s_parameters_fails(tmp_path):
    models, sweeps = records(tmp_path, corner="fast_hot")
    (models / "spec" / "model" / "fast_hot" / "model.params").unlink()
    with pytest.raises(BenchError):
        model_bench.compare(models, sweeps)


def test_compare_with_a_garbled_record_fails(tmp_path):
    models, sweeps = records(tmp_path)
    log = next(sweeps.glob("*/spec/codes/*/run.log"))
    log.write_text(log.read_text().replace("code_2 = 230", "code_2 = lost"))
    with pytest.raises(BenchError):
        model_bench.compare(models, sweeps)


def test_code_difference_takes_the_largest_in_either_direction():
    assert model_bench.code_difference([25, 127, 230], [25, 129, 229]) == 2
    assert model_bench.code_difference([25, 129, 229], [25, 127, 230]) == 2
    assert model_bench.code_difference([25, 127, 230], [24, 127, 230]) == 1


def test_code_difference_without_a_transistor_code_fails():
    # the codes bench writes -1000 for a row whose bits could not be read
    with pytest.raises(BenchError):
        model_bench.code_difference([25, -1000, 230], [25, 127, 230])
    with pytest.raises(BenchError):
        model_bench.code_difference([25, 127], [25, 127, 230])


def ramp_offsets(low, high, rise=80.0):
    """Ramp figures with INT's offset `low` at code 64 and `high` at code 250 (mV)."""
    ramp = {}
    for k, code in enumerate(model_bench.RAMP_CODES, start=1):
        ramp[f"overdrive_mv_{k}"] = 0.39 * code
        ramp[f"offset_mv_{k}"] = 0.5
    ramp["overdrive_mv_6"], ramp["overdrive_mv_8"] = 25.0, 25.0 + rise
    ramp["offset_mv_6"], ramp["offset_mv_8"] = low, high
    return ramp


def test_peak_loss_from_the_offsets_of_codes_64_and_250():
    # 0.4 mV lost over 80 mV of rise is 0.5 %; the other copies do not count
    assert model_bench.peak_loss_pct(ramp_offsets(0.1, -0.3)) == pytest.approx(0.5)
    assert model_bench.peak_loss_pct(ramp_offsets(-0.3, 0.1)) == pytest.approx(-0.5)


def test_peak_loss_without_a_rise_fails():
    with pytest.raises(BenchError):
        model_bench.peak_loss_pct(ramp_offsets(0.1, -0.3, rise=0.0))
