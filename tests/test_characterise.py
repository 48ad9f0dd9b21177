import numpy as np
import pytest

from bench import characterise as ch
from channel import ladder

UI = ch.UI
VDD = 1.2


# DECK TEXT AND LOGS
def test_figures_read_in_order():
    log = "Doing analysis\ntrip_0 = -0.0014\nmeas = 3 at= 2e-9\ntrip_0 = 0.002\nnoise_7 = 6.1e-4\n"
    found = ch.figures(log, ["trip_0", "noise_7"])
    assert found["trip_0"] == [-0.0014, 0.002]
    assert ch.single(found, "noise_7") == 6.1e-4
    with pytest.raises(ch.CharacteriseError):
        ch.single(found, "trip_0")


@pytest.mark.parametrize("log", ["noise_7 = 1e-4\n", "trip_0 = x\n", "trip_0 = nan\n", ""])
def test_figures_missing_or_garbled_fail(log):
    with pytest.raises(ch.CharacteriseError):
        ch.figures(log, ["trip_0"])


@pytest.mark.parametrize("line", ["Error: no such vector v(q)", "meas tran tq when v(q)=0.6 rise=1 failed!",
                                  "doAnalyses: TRAN:  Timestep too small", "run simulation(s) aborted"])
def test_log_faults_fail(line):
    with pytest.raises(ch.CharacteriseError):
        ch.check_log(f"Circuit: x\n{line}\nNo. of Data Rows : 10\n", "deck")


def test_clean_log_passes():
    ch.check_log("Note: Starting source stepping\nWarning: Dynamic gmin stepping failed\ntrip_0 = 1e-3\n", "deck")


def test_templates_fill_completely():
    values = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.2, "pair": "* pair", "noise_start": "1e3",
              "noise_stop": "2e10"}
    text = ch.fill("char_ctle_dc.spice", values)
    assert "@" not in text and ".include h.spice" in text
    del values["pair"]
    with pytest.raises(ch.CharacteriseError):
        ch.fill("char_ctle_dc.spice", values)
    with pytest.raises(ch.CharacteriseError):
        ch.fill("char_none.spice", values)


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.lib x mos_ss\n.temp 125\n.param vdd=1.14\n")
    assert ch.header_temperature(header) == 125
    header.write_text("* ss\n.param vdd=1.14\n")
    with pytest.raises(ch.CharacteriseError):
        ch.header_temperature(header)


def test_trim_words():
    assert [ch.trim_word(code) for code in (-31, -1, 0, 1, 31)] == [63, 33, 0, 1, 31]
    with pytest.raises(ch.CharacteriseError):
        ch.trim_word(32)


# SAMPLER INPUT PAIR
SAMPLER = """.subckt other inp inn
xm1 a inp b 0 sg13_lv_nmos w=1u l=1u
.ends other
.subckt sampler inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb ck ckb vdd vss
xmtail tail ck vss vss sg13_lv_nmos w=12u l=0.13u ng=12
xmin1 dp inp tail vss sg13_lv_nmos w=14u l=0.13u ng=14 $ input
xmin2 dn inn tail vss sg13_lv_nmos
+ w=14u l=0.13u ng=14
.ends sampler
"""


def test_input_pair_from_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SAMPLER)
    lines = ch.input_pair(path).splitlines()
    assert lines == ["xpair_p0 paird_p pairg_p 0 0 sg13_lv_nmos w=14u l=0.13u ng=14",
                     "xpair_n0 paird_n pairg_n 0 0 sg13_lv_nmos w=14u l=0.13u ng=14"]


@pytest.mark.parametrize("text", [SAMPLER.replace("w=14u l=0.13u ng=14 $", "w=10u l=0.13u ng=14 $"),
                                  SAMPLER.replace("dn inn tail", "dn x tail"),
                                  SAMPLER.replace(".subckt sampler", ".subckt latch")])
def test_input_pair_unlike_or_missing_fails(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(ch.CharacteriseError):
        ch.input_pair(path)


# CHANNEL
def channel_grid(pole=1e9, delay=2e-9, dc=0.8, stop=16e9):
    freq = np.arange(0, stop + 1, ch.CHANNEL_STEP)
    return freq, dc * np.exp(-2j * np.pi * freq * delay) / (1 + 1j * freq / pole)


@pytest.mark.parametrize("ui", [1e-9, 2e-9])
def test_channel_pulse_of_a_low_pass(ui):
    pulse, info = ch.channel_pulse(*channel_grid(stop=16e9 * UI / ui), ui)
    step = ui / ch.STEPS_PER_UI
    assert pulse.size == round(40e-9 / ui) * ch.STEPS_PER_UI
    assert info["dc_gain"] == pytest.approx(0.8, rel=1e-9)
    assert pulse.sum() * step / ui == pytest.approx(ch.SWING * 0.8, rel=1e-3)
    time = np.arange(pulse.size) * step
    # after the 2 ns delay, a 1 GHz pole keeps the pulse above half its peak for about one UI
    above = time[pulse > 0.5 * pulse.max()]
    assert 2e-9 < above[0] < 2.3e-9
    assert above[-1] - above[0] == pytest.approx(ui, abs=0.15e-9)
    settled = 1 - np.exp(-2 * np.pi * 1e9 * ui)
    assert pulse[np.argmax(pulse)] == pytest.approx(ch.SWING * 0.8 * settled, rel=0.03)


def test_channel_pulse_of_the_other_rate_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.channel_pulse(*channel_grid(), 2e-9)


def test_channel_pulse_tail_and_wrap_fail():
    with pytest.raises(ch.CharacteriseError):
        ch.channel_pulse(*channel_grid(pole=20e6), UI)
    with pytest.raises(ch.CharacteriseError):
        ch.channel_pulse(*channel_grid(delay=-0.2e-9), UI)


def test_channel_pulse_against_a_wrong_dc_gain_fails():
    freq, transfer = channel_grid()
    transfer[0] *= 1.05
    with pytest.raises(ch.CharacteriseError):
        ch.channel_pulse(freq, transfer, UI)


def test_channel_pulse_needs_the_ui_grid():
    freq = np.arange(0, 8e9 + 1, ch.CHANNEL_STEP)
    with pytest.raises(ch.CharacteriseError):
        ch.channel_pulse(freq, 0.8 / (1 + 1j * freq / 1e9) * np.exp(-2j * np.pi * freq * 2e-9), UI)


# DEMUX
def ramp_wave(time, events, start, ramp=20e-12):
    """Levels 0 or VDD changing linearly over ramp from each (time, level) event."""
    wave = np.full(time.shape, VDD * start)
    level = start
    for at, new in events:
        if new != level:
            inside = np.clip((time - at) / ramp, 0, 1)
            wave = wave + (new - level) * VDD * inside
            level = new
    return wave


def demux_waves(setup_rise=140e-12, setup_fall=120e-12, buffer=70e-12, driver=20e-12, ck_to_q=200e-12,
                ck_to_ck4=250e-12, first_load=3, order=(0, 1, 2, 3), charges=(20e-15, 4e-15), oldest=3,
                newest_extra=0.0):
    """Waveforms of a demux that captures d by its setup times, in the deck's plan.

    Its word holds the bits from the edge oldest edges before the load edge on, q0 the oldest. The
    bit taken at the load edge itself needs newest_extra more setup."""
    plan = ch.demux_plan()
    time = np.arange(0, ch.demux_stop(), 1e-12)
    sources = np.array([ch.source_edge(k) for k in range(1, ch.DEMUX_EDGES + 1)])
    ck = sources + buffer
    period = np.mod(time - ch.FIRST_EDGE, UI)
    data = {"time": time, "v(clk_src)": np.where((period < UI / 2) & (time >= ch.FIRST_EDGE), VDD, 0.0)}
    data["v(clk_src)"] = ramp_wave(time, [(t - 10e-12, lvl) for s in sources for t, lvl in ((s, 1), (s + UI / 2, 0))],
                                   0)
    ck_events = [(t - 10e-12, lvl) for c in ck for t, lvl in ((c, 1), (c + UI / 2, 0))]
    data["v(ck)"] = ramp_wave(time, ck_events, 0)
    data["v(ckb)"] = VDD - data["v(ck)"]

    d_events, level = [], 0
    for entry, source in zip(plan, sources):
        if entry["offset"] is not None:
            d_events.append((source + entry["offset"] + driver - 10e-12, entry["level"]))
    data["v(d)"] = ramp_wave(time, d_events, 0)

    def d_at(t):
        return int(np.interp(t, time, data["v(d)"]) > VDD / 2)

    def captures(extra):
        bits = []
        for edge in ck:
            before = d_at(edge - 400e-12)
            late_rise = d_at(edge - setup_rise - extra) if before == 0 else 1
            late_fall = d_at(edge - setup_fall - extra) if before == 1 else 0
            bits.append(late_rise if before == 0 else late_fall)
        return bits

    captured, captured_newest = captures(0.0), captures(newest_extra)

    loads = list(range(first_load, ch.DEMUX_EDGES, 4))
    q_events = [[] for _ in range(4)]
    for load in loads:
        for bit in range(4):
            source = load - oldest + order[bit]
            value = (captured_newest if source == load else captured)[source] if source >= 0 else 0
            q_events[bit].append((ck[load] + ck_to_q - 10e-12, value))
    for bit in range(4):
        data[f"v(q{bit})"] = ramp_wave(time, q_events[bit], 0)
    data["v(ck4)"] = ramp_wave(time, [(t - 10e-12, lvl) for load in loads
                                      for t, lvl in ((ck[load] + ck_to_ck4, 1), (ck[load] + ck_to_ck4 + 2 * UI, 0))], 0)

    # a charge pulse of 100 ps at every clock and data edge
    def pulses(edges, charge):
        current = np.zeros_like(time)
        for edge in edges:
            current += np.where((time >= edge) & (time < edge + 100e-12), charge / 100e-12, 0.0)
        return current

    ck_edges = np.concatenate([ck, ck + UI / 2])
    data["i(vmck)"] = pulses(ck_edges, charges[0])
    data["i(vmckb)"] = -pulses(ck_edges, charges[0])
    data["i(vmd)"] = pulses([t + 10e-12 for t, _ in d_events], charges[1])
    return data, plan


def test_demux_timing_of_a_known_demux():
    data, plan = demux_waves()
    result = ch.demux_timing(data, VDD, plan)
    assert result["ck_to_q"] == pytest.approx(200e-12, abs=0.5e-12)
    assert result["ck_to_ck4"] == pytest.approx(250e-12, abs=0.5e-12)
    rising, falling = result["setup_by_direction"]["rising"], result["setup_by_direction"]["falling"]
    assert abs(rising["setup_s"] - 140e-12) <= rising["resolution_s"]
    assert abs(falling["setup_s"] - 120e-12) <= falling["resolution_s"]
    assert result["setup"] == rising["setup_s"]
    assert result["capacitance"]["ck"] == pytest.approx(20e-15 / VDD, rel=0.01, abs=0)
    assert result["capacitance"]["d"] == pytest.approx(4e-15 / VDD, rel=0.01, abs=0)
    assert result["buffer_delay"] == pytest.approx(70e-12, abs=0.5e-12)


def test_demux_late_ck4_belongs_to_its_load_edge():
    data, plan = demux_waves(ck_to_ck4=700e-12)
    result = ch.demux_timing(data, VDD, plan)
    assert result["ck_to_ck4"] == pytest.approx(700e-12, abs=0.5e-12)
    assert result["ck_to_q"] == pytest.approx(200e-12, abs=0.5e-12)


def test_demux_worst_setup_in_both_orders():
    data, plan = demux_waves(setup_rise=80e-12, setup_fall=160e-12)
    result = ch.demux_timing(data, VDD, plan)
    assert result["setup"] == result["setup_by_direction"]["falling"]["setup_s"]
    assert abs(result["setup"] - 160e-12) <= result["setup_by_direction"]["falling"]["resolution_s"]
    data, plan = demux_waves(setup_rise=160e-12, setup_fall=80e-12)
    result = ch.demux_timing(data, VDD, plan)
    assert result["setup"] == result["setup_by_direction"]["rising"]["setup_s"]
    assert abs(result["setup"] - 160e-12) <= result["setup_by_direction"]["rising"]["resolution_s"]


@pytest.mark.parametrize("first_load", [0, 1, 2, 3])
def test_demux_newest_bit_is_not_read_for_the_setup(first_load):
    data, plan = demux_waves(newest_extra=60e-12, first_load=first_load)
    result = ch.demux_timing(data, VDD, plan)
    rising = result["setup_by_direction"]["rising"]
    assert abs(rising["setup_s"] - 140e-12) <= rising["resolution_s"]


@pytest.mark.parametrize("first_load", [0, 1, 2, 3])
def test_demux_timing_at_every_load_phase(first_load):
    data, plan = demux_waves(first_load=first_load)
    result = ch.demux_timing(data, VDD, plan)
    assert abs(result["setup"] - 140e-12) <= result["setup_by_direction"]["rising"]["resolution_s"]


def test_demux_reversed_word_order_fails():
    data, plan = demux_waves(order=(3, 2, 1, 0))
    with pytest.raises(ch.CharacteriseError):
        ch.demux_timing(data, VDD, plan)


def test_demux_word_one_ui_early_fails():
    data, plan = demux_waves(oldest=4)
    with pytest.raises(ch.CharacteriseError):
        ch.demux_timing(data, VDD, plan)


def test_demux_setup_outside_the_sweep_fails():
    data, plan = demux_waves(setup_rise=400e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.demux_timing(data, VDD, plan)


def test_demux_dead_ck4_fails():
    data, plan = demux_waves()
    data["v(ck4)"] = np.zeros_like(data["time"])
    with pytest.raises(ch.CharacteriseError):
        ch.demux_timing(data, VDD, plan)


def test_demux_word_bit_moving_off_the_load_edge_fails():
    data, plan = demux_waves()
    time = data["time"]
    data["v(q2)"] = np.where((time > 9.5e-9) & (time < 9.8e-9), VDD - data["v(q2)"], data["v(q2)"])
    with pytest.raises(ch.CharacteriseError):
        ch.demux_timing(data, VDD, plan)


def test_demux_first_word_from_mid_rail_is_not_timed():
    data, plan = demux_waves()
    time = data["time"]
    first = ch.source_edge(4) + 100e-12
    wobble = (time > first + 100e-12) & (time < first + 150e-12)
    data["v(q1)"] = np.where(time < first, VDD / 2 + 0.01, data["v(q1)"])
    data["v(q1)"] = np.where(wobble, VDD / 2 - 0.05, data["v(q1)"])
    result = ch.demux_timing(data, VDD, plan)
    assert result["ck_to_q"] == pytest.approx(200e-12, abs=0.5e-12)

    later = ch.source_edge(8) + 100e-12
    data["v(q1)"] = np.where((time > later + 300e-12) & (time < later + 350e-12), VDD - data["v(q1)"], data["v(q1)"])
    with pytest.raises(ch.CharacteriseError):
        ch.demux_timing(data, VDD, plan)


def unsettle_word_bit(data, plan, want_swept, first_load=3):
    """Hold q3 mid-rail through one word whose newest bit is swept or held, with a late
    regeneration to its rail in a cycle that loads no word; returns the load edge. The lead of a
    swept bit is the default buffer less the driver, less its offset."""
    time = data["time"]
    ck = np.array([ch.source_edge(k) for k in range(1, ch.DEMUX_EDGES + 1)]) + 70e-12
    loads = list(range(first_load, ch.DEMUX_EDGES, 4))
    words = [(load, following) for load, following in zip(loads[1:], loads[2:])
             if (plan[load]["offset"] is not None) == want_swept]
    if not words:
        raise AssertionError("no such word in the plan")
    if want_swept:
        # the captured bit nearest its setup time, where a real flip-flop is left mid-rail
        def slack(word):
            entry = plan[word[0]]
            lead = 70e-12 - 20e-12 - entry["offset"]
            slack = lead - (140e-12 if entry["level"] else 120e-12)
            return slack if slack > 0 else 1.0
        words.sort(key=slack)
    load, following = words[0]
    final = np.interp(ck[following] - 10e-12, time, data["v(q3)"])
    inside = (time > ck[load] + 200e-12) & (time < ck[load + 2])
    data["v(q3)"] = np.where(inside, VDD / 2 + 0.1, data["v(q3)"])
    after = (time >= ck[load + 2]) & (time < ck[following] + 200e-12)
    data["v(q3)"] = np.where(after, VDD - final if final > VDD / 2 else final, data["v(q3)"])
    return load


@pytest.mark.parametrize("first_load", [0, 1, 2, 3])
def test_demux_first_word_is_not_read(first_load):
    data, plan = demux_waves(first_load=first_load)
    time = data["time"]
    ck = ch.source_edge(first_load + 1) + 70e-12
    word = (time > ck + 150e-12) & (time < ck + 4 * UI + 190e-12)
    data["v(q3)"] = np.where(word, VDD - data["v(q3)"], data["v(q3)"])
    result = ch.demux_timing(data, VDD, plan)
    assert abs(result["setup"] - 140e-12) <= result["setup_by_direction"]["rising"]["resolution_s"]


def test_demux_newest_bit_moves_are_not_timed():
    data, plan = demux_waves()
    time = data["time"]
    data["v(q3)"] = np.interp(time - 300e-12, time, data["v(q3)"])
    result = ch.demux_timing(data, VDD, plan)
    assert result["ck_to_q"] == pytest.approx(200e-12, abs=0.5e-12)
    data, plan = demux_waves()
    data["v(q2)"] = np.interp(time - 300e-12, time, data["v(q2)"])
    result = ch.demux_timing(data, VDD, plan)
    assert result["ck_to_q"] == pytest.approx(500e-12, abs=0.5e-12)


def test_demux_swept_bit_left_mid_rail_counts_as_missed():
    data, plan = demux_waves()
    unsettle_word_bit(data, plan, want_swept=True)
    result = ch.demux_timing(data, VDD, plan)
    rising, falling = result["setup_by_direction"]["rising"], result["setup_by_direction"]["falling"]
    assert abs(rising["setup_s"] - 140e-12) <= rising["resolution_s"] + 40e-12
    assert abs(falling["setup_s"] - 120e-12) <= falling["resolution_s"] + 40e-12
    assert result["ck_to_q"] == pytest.approx(200e-12, abs=0.5e-12)


def test_demux_held_bit_left_mid_rail_fails():
    data, plan = demux_waves()
    unsettle_word_bit(data, plan, want_swept=False)
    with pytest.raises(ch.CharacteriseError, match="before the edge"):
        ch.demux_timing(data, VDD, plan)


def test_data_pwl_is_inverted_and_ordered():
    plan = ch.demux_plan()
    points = [line.split() for line in ch.data_lines(plan).splitlines()]
    times = [float(point[1]) for point in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[0][2] == "{vdd}"
    toggles = [entry for entry in plan if entry["offset"] is not None]
    assert len(points) == 2 + 2 * len(toggles)
    assert [entry["level"] for entry in toggles][:3] == [1, 0, 1]
    assert points[2][2] == "0"


# SAMPLER
def sampler_values(**changes):
    values = {"trip_0": -1.4e-3, "trip_1": 1.5e-3, "trip_2": 68e-3, "trip_3": -70e-3,
              "step_lo": ch.FIRST_EDGE + UI + 120e-12, "step_hi": ch.FIRST_EDGE + UI + 121e-12,
              "pin_delay": 8e-12, "source_edge": ch.FIRST_EDGE + UI, "ck_edge": ch.FIRST_EDGE + UI + 98e-12,
              "sample_instant": ch.FIRST_EDGE + UI + 128.5e-12, "unsettled": 1, "wrong": 0}
    for side in ("up", "down"):
        for k, level in enumerate(ch.DECISION_LEVELS):
            values[f"decision_{side}_{k}"] = 220e-12 + 40e-12 * np.log(5e-3 / level)
    values.update(changes)
    return values


def test_sampler_figures():
    result = ch.sampler_figures(sampler_values())
    assert result["trim_step"] == pytest.approx(138e-3 / 62, rel=1e-9)
    assert result["trips"] == {-31: -70e-3, 0: -1.4e-3, 31: 68e-3}
    assert result["sample_delay"] == pytest.approx(128.5e-12, rel=1e-6, abs=0)
    assert result["ck_delay"] == pytest.approx(98e-12, rel=1e-6, abs=0)
    assert result["decision_5mv"] == pytest.approx(220e-12, rel=1e-6, abs=0)
    assert result["tau"] == pytest.approx(40e-12, rel=1e-6, abs=0)


def test_sampler_worst_decision_in_both_orders():
    slow_down = sampler_values(decision_down_0=230e-12)
    slow_up = sampler_values(decision_up_0=230e-12)
    assert ch.sampler_figures(slow_down)["decision_5mv"] == pytest.approx(230e-12, rel=1e-6, abs=0)
    assert ch.sampler_figures(slow_up)["decision_5mv"] == pytest.approx(230e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("changes", [
    {"trip_2": -70e-3, "trip_3": 68e-3},             # a positive code lowers the threshold
    {"trip_0": 0.0159},                              # code 0 trip at the end of its search
    {"unsettled": ch.UNSETTLED_LIMIT + 1},
    {"wrong": 1},
    {"step_lo": ch.FIRST_EDGE + UI + 0.5e-12},        # sampling instant at the start of its search
    {"pin_delay": -1e-12},
    {"source_edge": ch.FIRST_EDGE},                  # measured on the preset edge
    {"decision_up_2": 200e-12},                      # decision does not slow as the input falls
])
def test_sampler_bad_figures_fail(changes):
    with pytest.raises(ch.CharacteriseError):
        ch.sampler_figures(sampler_values(**changes))


def test_regeneration_time_constant():
    levels = [5e-3, 1.25e-3, 0.3125e-3]
    for tau in (20e-12, 40e-12):
        start, found, residual = ch.regeneration(levels, [200e-12 + tau * np.log(5e-3 / v) for v in levels])
        assert start == pytest.approx(200e-12, rel=1e-6, abs=0)
        assert found == pytest.approx(tau, rel=1e-6, abs=0)
        assert residual < 1e-15
    with pytest.raises(ch.CharacteriseError):
        ch.regeneration(levels[::-1], [200e-12, 250e-12, 300e-12])
    with pytest.raises(ch.CharacteriseError):
        ch.regeneration(levels, [200e-12, 250e-12])


# NOISE
def test_pair_noise_of_a_flat_density():
    freq = np.logspace(3, 11, 81)
    density = np.full(freq.size, 2e-9)
    assert ch.pair_noise(freq, density, 1e10) == pytest.approx(2e-9 * np.sqrt(1e10 - 1e3), rel=1e-6, abs=0)
    assert ch.pair_noise(freq, density, 2.5e9) == pytest.approx(1e-4, rel=1e-3, abs=0)


@pytest.mark.parametrize("bandwidth", [1e12, 10.0])
def test_pair_noise_band_outside_the_sweep_fails(bandwidth):
    freq = np.logspace(3, 11, 81)
    with pytest.raises(ch.CharacteriseError):
        ch.pair_noise(freq, np.full(freq.size, 2e-9), bandwidth)


def test_pair_noise_garbled_fails():
    freq = np.logspace(3, 11, 81)
    density = np.full(freq.size, 2e-9)
    density[4] = np.nan
    with pytest.raises(ch.CharacteriseError):
        ch.pair_noise(freq, density, 1e10)
    with pytest.raises(ch.CharacteriseError):
        ch.pair_noise(freq[::-1], np.full(freq.size, 2e-9), 1e10)


def test_input_noise_adds_in_power():
    noise = ch.input_noise({0: 3e-4, 7: 6e-4}, 4e-4)
    assert noise == {0: pytest.approx(5e-4, rel=1e-9, abs=0), 7: pytest.approx(np.hypot(6e-4, 4e-4), rel=1e-9, abs=0)}
    with pytest.raises(ch.CharacteriseError):
        ch.input_noise({0: 0.0}, 4e-4)
    with pytest.raises(ch.CharacteriseError):
        ch.input_noise({0: 3e-4}, float("nan"))


def test_edge_charge():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time > 1e-9) & (time < 1.1e-9), 1e-4, 0.0) - np.where((time > 3e-9) & (time < 3.1e-9), 1e-4, 0)
    assert ch.edge_charge(time, current, [1e-9, 3e-9], 0.2e-9, 0.3e-9) == pytest.approx(1e-14, rel=0.02, abs=0)


def test_tables_read_back(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep vpad vmid\n -1 -0.5 -0.3\n 0 0 0\n 1 0.5 0.3\n")
    pad, mid = ch.read_dc(path, ["vpad", "vmid"])
    assert list(mid) == [-0.3, 0, 0.3]
    with pytest.raises(ch.CharacteriseError):
        ch.read_dc(path, ["vpad", "veye"])
    with pytest.raises(ch.CharacteriseError):
        ch.read_dc(tmp_path / "missing.txt", ["vpad", "vmid"])
    assert ladder.read_table(path, ["vpad", "vmid"])[0][0] == -1


def test_cell_origins_read_signoff_heads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench lane\n* sampler, extracted by Magic\n.subckt sampler a\n.ends\n"
                       "* ctle\n.subckt ctle a\n.ends\n")
    origins = ch.cell_origins(netlist, ("sampler", "ctle"))
    assert origins["sampler"] == "extracted layout"
    assert origins["ctle"] == "schematic"
    with pytest.raises(ch.CharacteriseError):
        ch.cell_origins(netlist, ("ctle", "demux"))
    with pytest.raises(ch.CharacteriseError):
        ch.cell_origins(tmp_path / "missing.spice", ("ctle",))


def test_sampler_load_holds_three_decided_and_four_in_reset():
    lines = ch.sampler_lines().splitlines()
    samplers = [line.split() for line in lines if line.startswith("xsampler")]
    assert [words[3] for words in samplers] == ["clkhigh"] * 3 + ["clk"] * 4
    holds = {words[1]: words[2] for words in (line.split() for line in lines if line.startswith("vhold"))}
    # decisions of 1, 0 and 1 on the three decided samplers, none on those in reset
    assert holds == {"xsampler0.ln": "vdds", "xsampler0.lp": "0", "xsampler1.lp": "vdds", "xsampler1.ln": "0",
                     "xsampler2.ln": "vdds", "xsampler2.lp": "0"}
