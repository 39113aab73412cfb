import json
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import katri_model as model  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
STEP = 0.5 / model.COARSE       # one coarse step of the ideal string, V


def case(name):
    return json.loads((CASES / name).read_text())


def long_segment(segment, factor):
    lengths = np.ones(model.COARSE)
    lengths[segment] = factor
    return 0.125 + 0.5 * np.concatenate([[0.0], np.cumsum(lengths)]) / lengths.sum()


def level_at(points, time):
    times = [point[0] for point in points]
    levels = [point[1] for point in points]
    return np.interp(time, times, levels)


# IDEAL

def test_ideal_parameters_give_no_dnl_or_inl():
    dnl, inl, _, _ = model.dnl_inl(model.ideal())
    assert dnl < 1e-9
    assert inl < 1e-9


def test_ideal_fine_steps_are_quarter_steps():
    steps = model.fine_steps(model.ideal(), [0, 127, 254])
    assert np.allclose(steps, STEP / model.LSB_CAP / 4, rtol=1e-9)


# STRING

@pytest.mark.parametrize("segment", case("long_segment.json")["segments"])
def test_long_segment_gives_its_dnl(segment):
    factor = case("long_segment.json")["factor"]
    taps = long_segment(segment, factor)
    params = model.with_changes(model.ideal(), taps=taps)
    _, _, dnl, _ = model.dnl_inl(params)

    # every fine step is a quarter of its segment, against the endpoint LSB
    last = taps[255] + 0.75 * (taps[256] - taps[255])
    lsb = (last - taps[0]) / 1023
    quarters = np.repeat(np.diff(taps) / 4, 4)[:1023]
    expected = quarters / lsb - 1
    assert np.allclose(dnl, expected, atol=1e-9)
    assert dnl[4 * segment] == pytest.approx(factor - 1, abs=0.002)


# TIMING RATIO

@pytest.mark.parametrize("ratio", case("tau_ratio.json")["ratios"])
def test_tau_ratio_gives_the_step_of_the_equation(ratio):
    params = model.with_changes(model.ideal(), tau_replica=100e-9 * ratio)
    levels = model.fine_levels(params, [100])[0]
    coarse = levels[4] - levels[0]
    for m in (1, 2, 3):
        share = 1 - ((4 - m) / 4) ** ratio
        assert (levels[m] - levels[0]) / coarse == pytest.approx(share, abs=1e-9)


def test_pulse_width_follows_each_threshold_and_its_own_logic_delay():
    params = model.ideal()
    widths = [model.pulse_width(params, m) for m in (1, 2, 3)]
    assert widths == pytest.approx([100e-9 * np.log(4 / (4 - m)) for m in (1, 2, 3)], rel=1e-12)
    moved = model.with_changes(params, delays=np.array([0.0, 0.0, 0.0, 1e-9]))
    assert model.pulse_width(moved, 3) - model.pulse_width(params, 3) == pytest.approx(1e-9)
    assert model.pulse_width(moved, 2) == pytest.approx(widths[1])
    logic = model.with_changes(params, logic_width=np.array([0.0, 2e-9, 0.0]))
    assert [model.pulse_width(logic, m) - widths[m - 1] for m in (1, 2, 3)] == pytest.approx([0, 2e-9, 0])


# PLATE TERMS

def test_prestep_error_scales_with_the_remaining_share():
    error = 0.2 * model.LSB_CAP
    params = model.with_changes(model.ideal(), prestep_a=error, prestep_b=error)
    base = model.fine_levels(model.ideal(), [60])[0]
    levels = model.fine_levels(params, [60])[0]
    assert levels - base == pytest.approx([0, 0.75 * error, 0.5 * error, 0.25 * error, 0], abs=1e-12)


def test_float_share_follows_the_step_left_after_the_pulse():
    share = 0.035
    params = model.with_changes(model.ideal(), float_share_a=share, float_share_b=share)
    base = model.fine_levels(model.ideal(), [60])[0]
    levels = model.fine_levels(params, [60])[0]
    assert levels - base == pytest.approx([0, 0.75 * share * STEP, 0.5 * share * STEP,
                                           0.25 * share * STEP, 0], abs=1e-12)


def test_plate_terms_are_interpolated_by_level():
    params = model.with_changes(model.ideal(), plate_levels_a=np.array([0.2, 0.4]),
                                offset_a=np.array([10e-6, 30e-6]))
    assert model.plate_level(params, 4 * 128, "A") - model.ideal_taps()[128] == pytest.approx(27.5e-6, abs=1e-12)
    assert model.plate_level(params, 0, "A") - 0.125 == pytest.approx(10e-6, abs=1e-12)
    assert model.plate_level(params, 4 * 255, "A") - model.ideal_taps()[255] == pytest.approx(30e-6, abs=1e-12)
    assert model.plate_level(params, 4 * 128, "B") == pytest.approx(model.ideal_taps()[128], abs=1e-12)


# CHARGE SHARING AFTER THE PULSE

def test_top_share_is_the_uncharged_step_and_zero_for_m_0():
    share = 0.03
    params = model.with_changes(model.ideal(), top_share_a=share)
    for m in range(4):
        expected = 0.0 if m == 0 else (1 - m / 4) * STEP * share
        assert model.top_share_step(params, 4 * 77 + m, "A") == pytest.approx(expected, abs=1e-15)
        assert model.top_share_step(params, 4 * 77 + m, "B") == 0.0
    assert model.update_level(params, 4 * 77, "A") == model.update_level(model.ideal(), 4 * 77, "A")


def test_known_eps_and_swap_offset():
    params = model.with_changes(model.ideal(), swap_share_a=0.04, swap_offset_a=50e-6)
    assert model.swap(params, "A", 0.300, 0.320) == pytest.approx(0.300 + 0.04 * 0.020 + 50e-6, abs=1e-15)
    assert model.swap(params, "A", 0.300, 0.280) == pytest.approx(0.300 - 0.04 * 0.020 + 50e-6, abs=1e-15)
    assert model.swap(params, "B", 0.300, 0.320) == pytest.approx(0.300, abs=1e-15)


def test_update_swap_shares_with_vb_of_n():
    eps = 0.04
    params = model.with_changes(model.ideal(), swap_share_a=eps, swap_share_b=eps)
    start = model.ideal_taps()[90]
    for m in range(4):
        plate = start + m / 4 * STEP
        expected = plate + eps * (start - plate)
        assert model.update_level(params, 4 * 90 + m, "A") == pytest.approx(expected, abs=1e-15)
    # the update pulls every fine level towards the coarse one, the refresh leaves it
    assert model.update_level(params, 4 * 90 + 3, "A") < model.held_level(params, 4 * 90 + 3, "A")


def test_refresh_swap_shares_with_the_other_capacitor():
    eps_a, eps_b, offset_a, offset_b = 0.03, 0.05, 20e-6, -10e-6
    params = model.with_changes(model.ideal(), swap_share_a=eps_a, swap_share_b=eps_b,
                                swap_offset_a=offset_a, swap_offset_b=offset_b,
                                offset_a=100e-6, offset_b=-100e-6)
    code = 4 * 200 + 2
    own = {side: model.shared_level(params, code, side) for side in "AB"}
    held = model.update_level(params, code, "B")
    for _ in range(60):
        held = model.swap(params, "A", own["A"], held)
        after_a = held
        held = model.swap(params, "B", own["B"], held)
    assert model.held_level(params, code, "A") == pytest.approx(after_a, abs=1e-15)
    assert model.held_level(params, code, "B") == pytest.approx(held, abs=1e-15)
    assert model.held_level(params, code, "A") > model.held_level(params, code, "B")


def test_held_levels_match_each_code_on_either_capacitor():
    params = model.with_changes(model.ideal(), swap_share_a=0.03, swap_share_b=0.05, swap_offset_a=20e-6,
                                swap_offset_b=-10e-6, top_step_a=-300e-6, top_share_b=0.03, offset_a=40e-6)
    levels = model.held_levels(params)
    for code in (0, 1, 511, 1023):
        assert levels[0, code] == model.held_level(params, code, "A")
        assert levels[1, code] == model.held_level(params, code, "B")


# RESIDUAL

def decay(times, start, constant):
    return start * np.exp(-times / constant)


def rise(times, start, constant, width):
    return start * np.exp(-(width - times) / constant)


def test_decaying_residual_in_both_time_directions():
    tau, width, constant, start = 100e-9, 140e-9, 20e-9, -0.05
    times = np.linspace(0.0, width, 2801)
    early = model.charge_weighted(times, decay(times, start, constant), tau, width)
    late = model.charge_weighted(times, rise(times, start, constant, width), tau, width)

    # the RC charge weighs the end of the pulse most
    rate = 1 / tau - 1 / constant
    assert early == pytest.approx(start / tau * np.exp(-width / tau) * np.expm1(width * rate) / rate, rel=1e-5)
    rate = 1 / tau + 1 / constant
    assert late == pytest.approx(start / tau * -np.expm1(-width * rate) / rate, rel=1e-5)
    assert abs(late) > 2 * abs(early)


def test_residual_is_held_past_its_last_sample_and_only_at_row_boundaries():
    params = model.with_changes(model.ideal(), residual_times=np.array([0.0, 1e-6]),
                                residual_row_change=np.array([-0.05, -0.05]))
    levels = model.fine_levels(params, [15, 16])
    base = model.fine_levels(model.ideal(), [15, 16])
    share = np.array([0.25, 0.5, 0.75])
    assert levels[0, 1:4] - base[0, 1:4] == pytest.approx(-0.05 * share * STEP, rel=1e-6)
    assert levels[1] == pytest.approx(base[1], abs=1e-12)


def test_residual_rows_are_interpolated_by_level():
    times = np.array([0.0, 1e-6])
    params = model.with_changes(model.ideal(), residual_times=times,
                                residual_levels_in_row=np.array([0.2, 0.4]),
                                residual_in_row=np.array([[-0.02, -0.02], [-0.06, -0.06]]))
    level = model.ideal_taps()[128]
    assert model.residual_at(params, 128, level) == pytest.approx([-0.055, -0.055])
    assert model.residual_at(params, 128, 0.1) == pytest.approx([-0.02, -0.02])
    assert model.residual_at(params, 128, 0.6) == pytest.approx([-0.06, -0.06])


# CAPACITOR PAIRING

@pytest.mark.parametrize("first, second", [(0.1, -0.1), (-0.1, 0.1), (0.3, 0.0), (0.0, 0.3)])
def test_dnl_takes_the_worse_pairing(first, second):
    lsb = 0.5 / 1024
    params = model.with_changes(model.ideal(), offset_a=first * lsb, offset_b=second * lsb)
    dnl, _, steps, _ = model.dnl_inl(params)
    assert dnl == pytest.approx(abs(first - second), abs=1e-6)
    assert np.all(np.abs(np.abs(steps) - abs(first - second)) < 1e-6)


@pytest.mark.parametrize("first, second", [([0.1, -0.3], [-0.2, 0.2]), ([-0.2, 0.2], [0.1, -0.3])])
def test_worse_keeps_the_larger_magnitude_with_its_sign(first, second):
    assert list(model.worse(np.array(first), np.array(second))) == [-0.2, -0.3]


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_fine_error_takes_the_worst_step_of_either_sign(offset):
    params = model.with_changes(model.ideal(), offset_b=offset * model.LSB_CAP)
    assert model.fine_error(params, [10, 200]) == pytest.approx(abs(offset), abs=1e-9)


def test_conversions_alternate_from_c_a():
    assert model.conversion_capacitors(5) == ["A", "B", "A", "B", "A"]
    params = model.with_changes(model.ideal(), offset_b=0.25 * model.LSB_CAP)
    steps = model.fine_steps(params, [10, 11])
    ideal = model.fine_steps(model.ideal(), [10, 11])
    assert steps[0] - ideal[0] == pytest.approx([0.25, -0.25, 0.25, -0.25], abs=1e-9)
    assert steps[1] - ideal[1] == pytest.approx([-0.25, 0.25, -0.25, 0.25], abs=1e-9)


# INPUTS

def test_missing_taps_fail():
    with pytest.raises(model.ModelError):
        model.dnl_inl(model.with_changes(model.ideal(), taps=np.linspace(0.125, 0.625, 100)))


def test_garbled_inputs_fail():
    taps = model.ideal_taps()
    taps[40] = np.nan
    with pytest.raises(model.ModelError):
        model.dnl_inl(model.with_changes(model.ideal(), taps=taps))
    with pytest.raises(model.ModelError):
        model.dnl_inl(model.with_changes(model.ideal(), tau_a=-1e-9))
    with pytest.raises(model.ModelError):
        model.dnl_inl(model.with_changes(model.ideal(), swap_share_b=0.7))
    with pytest.raises(model.ModelError):
        model.dnl_inl(model.with_changes(model.ideal(), prestep_a=np.zeros(3)))
    with pytest.raises(model.ModelError):
        model.held_level(model.ideal(), 1024, "A")
    with pytest.raises(model.ModelError):
        model.held_level(model.ideal(), 5, "C")


def test_bench_output_without_a_figure_fails():
    values = bench.parse((CASES / "model_log_truncated.txt").read_text())
    with pytest.raises(bench.BenchError):
        bench.parameters(values)


def test_run_without_a_log_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_run(tmp_path)


@pytest.mark.parametrize("name", ["model_wave_garbled.dat", "model_wave_columns.dat",
                                  "model_wave_time.dat", "model_wave_empty.dat"])
def test_garbled_waveform_fails(name):
    with pytest.raises(bench.BenchError):
        bench.waveforms(CASES / name)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.waveforms(tmp_path / "conva8.dat")
    with pytest.raises(bench.BenchError):
        bench.read_conversion(tmp_path, "a", 8)


# BENCH STIMULUS

@pytest.mark.parametrize("capacitor, other", [("a", "b"), ("b", "a")])
def test_conversion_case_converts_the_chosen_capacitor(capacitor, other):
    tap = 127
    sources = bench.conversion_case(capacitor, tap)
    wave = {name: points for name, (_, points) in sources.items()}
    before, frozen, after = bench.FREEZE - 0.5e-9, bench.ZERO_READ, bench.STEP_AT - 1e-9
    assert level_at(wave["selb"], after) == (capacitor == "b")
    assert level_at(wave[f"bot{capacitor}"], before) == 1 and level_at(wave[f"bot{capacitor}"], frozen) == 0
    assert level_at(wave[f"bot{other}"], after) == 1
    assert level_at(wave[f"top{capacitor}"], after) == 1 and level_at(wave[f"top{other}"], 0) == 0
    assert level_at(wave["trk"], 0) == 0 and level_at(wave["m0"], after) == 1 and level_at(wave["m1"], after) == 1
    assert level_at(wave[f"force_t{other}"], 0) == 1 and level_at(wave["force_h"], 0) == 1
    assert level_at(wave[f"force_t{capacitor}"], 0) == 0 and level_at(wave[f"force_b{capacitor}"], 0) == 0

    # the taps move only after the m = 0 read, from row 7 to row 8
    assert level_at(wave["row7"], frozen) == 1 and level_at(wave["col15"], frozen) == 1
    assert level_at(wave["row8"], after) == 1 and level_at(wave["col0"], after) == 1
    assert level_at(wave["row7"], after) == 0 and level_at(wave["col15"], after) == 0
    assert bench.TAP_CHANGE > bench.ZERO_READ
    assert bench.STEP_AT - bench.TAP_CHANGE == pytest.approx(2 * bench.CYCLE)
    assert level_at(wave["step"], bench.STEP_AT - 0.1e-9) == 0
    assert level_at(wave["step"], bench.STEP_AT + 1.1e-9) == 1


@pytest.mark.parametrize("capacitor, other", [("a", "b"), ("b", "a")])
def test_swap_case_opens_s_top_then_closes_s_bot_then_swaps(capacitor, other):
    sources = bench.swap_case(capacitor)
    wave = {name: points for name, (_, points) in sources.items()}
    top, bottom, out = wave[f"top{capacitor}"], wave[f"bot{capacitor}"], wave[f"out{capacitor}"]
    assert level_at(top, 0) == 1 and level_at(top, bench.TOP_OPEN + 1.5e-9) == 0
    assert level_at(bottom, bench.TOP_OPEN + 1.5e-9) == 0 and level_at(bottom, bench.SWAP_FIRST) == 1
    assert level_at(out, bench.SWAP_FIRST - 0.5e-9) == 0 and level_at(out, bench.SWAP_FIRST + 1.5e-9) == 1
    assert level_at(out, bench.SWAP_STOP[2]) == 1 and level_at(wave[f"out{other}"], bench.SWAP_STOP[2]) == 0
    assert level_at(wave["trk"], bench.SWAP_STOP[2]) == 0
    assert level_at(wave["force_h"], 0) == 1
    assert level_at(wave["level_h"], 0) == pytest.approx(bench.ideal_tap(bench.SWAP_TAP))

    # the replica's pulse goes to the idle capacitor, and starts once S_bot has closed
    assert level_at(wave["selb"], 0) == (other == "b") and level_at(wave[f"bot{other}"], 50e-9) == 1
    assert level_at(wave["step"], bench.BOTTOM_CLOSE + 1e-9) == 0
    assert level_at(wave["step"], bench.PULSE_START + 1.1e-9) == 1
    m = bench.SWAP_PULSES[capacitor]
    assert (level_at(wave["m0"], 50e-9), level_at(wave["m1"], 50e-9)) == (m & 1, m >> 1)
    assert level_at(wave[f"force_b{capacitor}"], 0) == 1 and level_at(wave[f"level_b{capacitor}"], 0) == bench.BOTTOM_LEVEL


@pytest.mark.parametrize("capacitor, other", [("a", "b"), ("b", "a")])
def test_below_case_swaps_onto_h_held_below_the_plate(capacitor, other):
    sources = bench.below_case(capacitor)
    wave = {name: points for name, (_, points) in sources.items()}
    out = wave[f"out{capacitor}"]
    assert level_at(wave[f"top{capacitor}"], 0) == 0 and level_at(wave[f"bot{capacitor}"], 0) == 1
    assert level_at(out, bench.SWAP_BELOW - 0.5e-9) == 0 and level_at(out, bench.SWAP_BELOW + 1.5e-9) == 1
    assert level_at(wave[f"out{other}"], 1e-6) == 0 and level_at(wave["trk"], 1e-6) == 0
    assert level_at(wave["step"], 1e-6) == 0 and level_at(wave["arm"], 1e-6) == 0
    plate, held = level_at(wave[f"level_t{capacitor}"], 0), level_at(wave["level_h"], 0)
    assert level_at(wave[f"force_t{capacitor}"], 0) == 1 and level_at(wave["force_h"], 0) == 1
    assert plate == pytest.approx(bench.SWAP_PLATE) and plate - held == pytest.approx(bench.BOTTOM_LEVEL)


def test_deck_measures_every_swap_term():
    script = "\n".join(bench.control_script(1.8))
    for capacitor in ("a", "b"):
        for name in ("open_level", "open_bottom", "close_level", "close_bottom",
                     "plate_above", "h_above", "read_above", "plate_below", "h_below", "read_below"):
            assert script.count(f"meas tran swap{capacitor}_{name} ") == 1


def test_swap_runs_alone_keep_the_default_charge_tolerance():
    lines = bench.control_script(1.8)
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    option = lines.index(bench.LOOSE_OPTIONS)
    assert runs[1] < option < runs[2] and len(runs) == 4 + len(bench.conversion_runs())
    assert all("conversion_stop" in lines[index] for index in runs[4:])


# SWAP TERMS

def swap_values(capacitor, eps, offset, top_share, top_step):
    """What the swap run and the run below print for a capacitor with these terms."""
    open_level, open_bottom, close_bottom = 0.3550, 0.0200, 0.0150
    close_level = open_level + top_step - top_share * (close_bottom - open_bottom)
    names = dict(open_level=open_level, open_bottom=open_bottom, close_level=close_level,
                 close_bottom=close_bottom)
    plates = {"above": close_level + top_share * close_bottom, "below": bench.SWAP_PLATE}
    for side, distance in (("above", 0.0195), ("below", -0.0200)):
        names.update({f"plate_{side}": plates[side], f"h_{side}": plates[side] + distance,
                      f"read_{side}": plates[side] + eps * distance + offset})
    return {f"swap{capacitor}_{name}": value for name, value in names.items()}


def test_swap_terms_recover_eps_offset_and_shares():
    values = swap_values("b", eps=0.034, offset=170e-6, top_share=0.032, top_step=-350e-6)
    terms = bench.swap_terms(values, "b")
    assert terms["swap_share"] == pytest.approx(0.034, rel=1e-9)
    assert terms["swap_offset"] == pytest.approx(170e-6, rel=1e-9)
    assert terms["top_share"] == pytest.approx(0.032, rel=1e-9)
    assert terms["top_step"] == pytest.approx(-350e-6, rel=1e-9)


def test_swap_terms_fail_when_h_is_not_on_both_sides():
    values = swap_values("a", eps=0.034, offset=170e-6, top_share=0.032, top_step=-350e-6)
    values["swapa_h_below"] = values["swapa_plate_below"] + 0.005
    with pytest.raises(bench.BenchError):
        bench.swap_terms(values, "a")
    del values["swapa_h_below"]
    with pytest.raises(bench.BenchError):
        bench.swap_terms(values, "a")


@pytest.mark.parametrize("order", [1, -1])
def test_residual_grid_is_the_one_that_ends_first(order):
    grids = [np.arange(0, 150e-9, 2e-9), np.arange(0, 140e-9, 2e-9)][::order]
    assert bench.shortest(grids)[-1] == pytest.approx(138e-9)


# CONVERSION FIT

TRUTH = dict(tau=104e-9, tau_replica=107e-9, offset=-18e-6, prestep=100e-6, constant=16e-6,
             release=-20e-6, float_share=0.035, residual=-0.03, residual_time=25e-9,
             delays=np.array([7.0e-9, 7.6e-9, 8.1e-9, 7.5e-9]), logic=0.2e-9)
SUPPLY = 1.8
REPLICA = (0.05, 1.75)          # base and final level of the replica ramp, V


def synthetic_conversion(folder, capacitor, tap, direction=1):
    """A conversion's waveforms with known terms, written as the bench's wrdata file."""
    truth = TRUTH
    params = model.ideal()
    start, step = model.coarse_step(params, tap)
    ladder = REPLICA[0] + model.THRESHOLDS * (REPLICA[1] - REPLICA[0])
    crossings = bench.STEP_AT + truth["tau_replica"] * np.log(1 / (1 - model.THRESHOLDS)) + truth["delays"]
    rise_at = crossings[0] + 0.3e-9
    fall_at = crossings[3] + 0.3e-9 + truth["logic"]
    stop = fall_at + bench.STOP_MARGIN + 3e-9
    time = np.arange(0.0, stop, 0.05e-9)

    # vb settles towards vb(n+1) after the tap change, or drifts away from it
    vb = np.full_like(time, start)
    after = time >= bench.TAP_CHANGE
    elapsed = time[after] - rise_at
    if direction > 0:
        shape = np.exp(-elapsed / truth["residual_time"])
    else:
        shape = np.exp(np.minimum(elapsed - (fall_at - rise_at), 0) / truth["residual_time"])
    vb[after] = start + step * (1 + truth["residual"] * shape)

    # X relaxes onto vb after each switch; the floating bottom plate takes float_share of it
    top = vb.copy()
    level = vb.copy()
    frozen = (time >= bench.FREEZE) & (time < rise_at)
    top[frozen] = vb[frozen] + 0.4e-3 * np.exp(-(time[frozen] - bench.FREEZE) / 8e-9)
    level[frozen] = start + truth["offset"] + truth["float_share"] * (top[frozen] - start)

    pulse_times = time[(time >= rise_at) & (time <= fall_at)] - rise_at
    residual_times = np.arange(0.0, stop - rise_at, 0.25e-9)
    residual = truth["residual"] * (np.exp(-residual_times / truth["residual_time"]) if direction > 0 else
                                    np.exp(np.minimum(residual_times - (fall_at - rise_at), 0)
                                           / truth["residual_time"]))
    shares = model.share_of(truth["tau"], pulse_times)
    settle = np.array([model.charge_weighted(residual_times, residual, truth["tau"], t) for t in pulse_times])
    base = start + truth["offset"]
    charging = base + step * (shares + settle) + truth["prestep"] * (1 - shares) + truth["constant"]
    during = (time >= rise_at) & (time <= fall_at)
    level[during] = charging
    top[during] = charging
    end_level = charging[-1]
    later = time > fall_at
    top[later] = vb[later] + 0.1e-3 * np.exp(-(time[later] - fall_at) / 8e-9)
    level[later] = end_level + truth["release"] + truth["float_share"] * (top[later] - end_level)
    bottom = top - level

    pulse = np.where((time > rise_at) & (time < fall_at), SUPPLY, 0.0)
    edges = (np.abs(time - rise_at) < 0.1e-9) | (np.abs(time - fall_at) < 0.1e-9)
    pulse[edges] = 0.9 + (np.where(np.abs(time - rise_at) < 0.1e-9, time - rise_at, fall_at - time)[edges]
                          / 0.1e-9) * 0.9
    replica = np.where(time < bench.STEP_AT, REPLICA[0], REPLICA[1] - (REPLICA[1] - REPLICA[0])
                       * np.exp(-(time - bench.STEP_AT) / truth["tau_replica"]))
    comparators = [np.clip((time - crossing) / 0.2e-9 + 0.5, 0, 1) * SUPPLY for crossing in crossings]

    names = ["time", "v(vb)", f"v(xcore.t{capacitor})", f"v(xcore.b{capacitor})", "v(pulse)", "v(d)"] \
        + [f"v(xpg.{name})" for name in bench.COMPARATORS]
    columns = np.column_stack([time, vb, top, bottom, pulse, replica] + comparators)
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in columns]
    (folder / f"{bench.conversion_label(capacitor, tap)}.dat").write_text("\n".join(lines) + "\n")
    width = fall_at - rise_at
    share = float(model.share_of(truth["tau"], width))
    return {"ladder": ladder, "end_level": end_level, "share": share, "step": step, "start": start,
            "width": width}


@pytest.mark.parametrize("direction", [1, -1])
def test_conversion_fit_recovers_the_known_terms(tmp_path, direction):
    taps = (8, 128, 248)
    made = {tap: synthetic_conversion(tmp_path, "a", tap, direction) for tap in taps}
    runs = [bench.read_conversion(tmp_path, "a", tap) for tap in taps]
    tau, terms = bench.fit_capacitor(runs, model.ideal())

    assert tau == pytest.approx(TRUTH["tau"], rel=1e-4)
    for run, term, tap in zip(runs, terms, taps):
        assert run["float_share"] == pytest.approx(TRUTH["float_share"], rel=1e-6)
        assert run["zero"] - run["before"] == pytest.approx(TRUTH["offset"], abs=1e-9)
        assert term["prestep"] == pytest.approx(TRUTH["prestep"], abs=0.3e-6)

        # J holds both edges of the pulse, less what the float model adds
        truth = made[tap]
        settled = truth["end_level"] + TRUTH["release"] + TRUTH["float_share"] \
            * (truth["start"] + truth["step"] - truth["end_level"])
        charged = truth["end_level"] - TRUTH["constant"]
        expected = settled - charged - TRUTH["float_share"] * (1 - truth["share"]) * truth["step"]
        got = bench.injection(run, term, tau, run["float_share"])
        assert got == pytest.approx(expected, abs=0.3e-6)
        assert got == pytest.approx(TRUTH["constant"] + TRUTH["release"], abs=0.03 * model.LSB_CAP)


def test_replica_ramp_gives_tau_thresholds_and_delays(tmp_path):
    made = synthetic_conversion(tmp_path, "b", 127)
    run = bench.read_conversion(tmp_path, "b", 127)
    ramp = bench.replica_ramp(run, made["ladder"], SUPPLY)
    assert ramp["tau"] == pytest.approx(TRUTH["tau_replica"], rel=1e-6)
    assert ramp["thresholds"] == pytest.approx(model.THRESHOLDS, abs=1e-6)
    assert ramp["delays"] == pytest.approx(TRUTH["delays"], abs=0.02e-9)
    assert ramp["logic"] == pytest.approx(TRUTH["logic"], abs=0.02e-9)


def test_conversion_that_ends_too_early_fails(tmp_path):
    synthetic_conversion(tmp_path, "a", 8)
    path = tmp_path / "conva8.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-200]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_conversion(tmp_path, "a", 8)


# AGREE'S MODEL SIDE

def test_agree_takes_the_update_level_of_each_read(monkeypatch):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
    import agree

    params = model.with_changes(model.ideal(), swap_share_a=0.04, swap_share_b=0.03,
                                offset_b=0.1 * model.LSB_CAP)

    class Stub:
        BenchError = bench.BenchError
        model = bench.model

        @staticmethod
        def environment():
            return None, "header", "netlist", 1.8

        @staticmethod
        def simulate(*arguments):
            return params, 1.8

    reads = agree.agree_stim.reads(2)
    capacitors = model.conversion_capacitors(len(reads))[::-1]
    monkeypatch.setattr(agree, "load_model_bench", lambda: Stub)
    monkeypatch.setattr(agree.agree_stim, "holding_capacitors", lambda part, path: capacitors)
    steps = agree.model_steps(2, pathlib.Path("."))

    levels = {}
    for (coarse, m, _), capacitor in zip(reads, capacitors):
        levels.setdefault(coarse, [None] * 5)[m] = model.update_level(params, 4 * coarse + m, capacitor)
    for coarse, five in levels.items():
        assert steps[coarse] == pytest.approx(list(np.diff(five) / agree.LSB_CAP), abs=1e-12)
        held = [model.held_level(params, 4 * coarse + m, capacitors[0]) for m in range(5)]
        assert steps[coarse] != pytest.approx(list(np.diff(held) / agree.LSB_CAP), abs=1e-3)
