import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "bench" / "offset.spice"
VDD = 1.2

# A clocked comparator with a known threshold stands in for the front end and the sampler. Its
# threshold is base + step * code after a decision of 0 and hysteresis higher after a 1, plus
# shift when ctle #1 is on. The CTLE chain is a gain with one offset when ctle #1 is on and
# another when it is powered down. Either offset can follow line_start, which only alterparam
# changes, as a new mismatch draw would.
# A master switch samples the comparison at the clock's mid-edge and a slave switch passes it to
# q 120 ps later, so the comparison always sees the previous decision. The bias currents, which
# fed the CTLE, need a load of their own.
STAND_IN = """
* STAND-IN
.param gain_in = 0.2
bdiff eyediff 0 v = (1 - v(pd)/{vdd})*({gain_in}*v(pad_p, pad_n) + {on} + {ctle_drift}*{line_start}) + v(pd)/{vdd}*{off}
beye_p eye_p 0 v = 0.9 + 0.5*v(eyediff)
beye_n eye_n 0 v = 0.9 - 0.5*v(eyediff)
rbias1 ibias1 0 1k
rbias2 ibias2 0 1k
bcode stand_code 0 v = (1 - 2*v(trim5)/{vdd})*(v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4))/{vdd}
bdin din 0 v = v(eye_p, eye_n) > {base} + {drift}*{line_start} + (1 - v(pd)/{vdd})*{shift} + {step}*v(stand_code) + {hysteresis}*v(q)/{vdd} ? {vdd} : 0
vmaster master_window 0 pulse(0 1 0.116n 5p 5p 10p 1n)
vslave slave_window 0 pulse(0 1 0.25n 5p 5p 30p 1n)
smaster din master master_window 0 switch
cmaster master 0 10f
bmaster master_copy 0 v = v(master)
sslave master_copy q slave_window 0 switch
cq q 0 10f
bqb qb 0 v = {vdd} - v(q)
.model switch sw(vt=0.5 vh=0 ron=10 roff=1e12)
"""


def stand_in_deck(base, step, hysteresis, on, off, shift=0.0, drift=0.0, ctle_drift=0.0, cut_sampler=False):
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    start = body.index("* FRONT END")
    end = body.index(".ic ")
    stand_in = STAND_IN
    if cut_sampler:
        stand_in = stand_in.split("bdin")[0] + "cq q 0 10f\n"
    values = {"base": base * 1e-3, "step": step * 1e-3, "hysteresis": hysteresis * 1e-3,
              "on": on * 1e-3, "off": off * 1e-3, "shift": shift * 1e-3, "drift": drift, "ctle_drift": ctle_drift}
    parameters = "\n".join(f".param {name} = {value!r}" for name, value in values.items())
    return "\n".join([title, f".param vdd={VDD}", parameters, body[:start], stand_in, body[end:]])


def run(tmp_path, deck):
    (tmp_path / "offset.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log)}
    errors = re.findall(r"(?mi)^\s*error\b.*$", log)
    return figures, errors, log


# EXPECTED, FROM THE SAME RULES
def search(o_off, base, step, hysteresis):
    """Final code of the deck's search: two decisions of 1 in a row keep a bit."""
    last, u, bit, trial, code, ones, warm = 1, 0, 5, 32, 0, 0, True
    while bit >= 0:
        last = int(o_off > base + step * code + hysteresis * last)
        if warm:
            warm = False
            continue
        ones = ones + 1 if last else 0
        if ones != 1:
            u = trial if ones == 2 else u
            ones, bit = 0, bit - 1
            if bit >= 0:
                trial = u + 2 ** bit
                code = max(trial - 32, -31)
    return max(u - 32, -31)


def expected(base, step, hysteresis, on, off, shift=0.0):
    code = search(off, base, step, hysteresis)
    low = base + shift + step * code - on
    return code, low + hysteresis, low


def untrimmed(base, hysteresis, off, shift=0.0):
    """Threshold after decisions of 1 at code 0 against ctle #2's output with ctle #1 down."""
    return base + hysteresis + shift - off


# CASES
@pytest.mark.parametrize("base, step, hysteresis, on, off, shift", [
    (8.0, 2.0, 3.0, 3.0, 1.3, 0.0),      # positive offset, band below zero
    (-9.0, 2.0, 3.0, 3.0, 1.3, 0.0),     # negative offset, the sign of the code flips
    (0.3, 2.0, 3.0, -6.0, 0.2, 0.0),     # ctle #1 pushes the band above zero, so the high trip is the worst
    (-1.1, 1.5, 2.0, 1.5, 0.5, 0.0),     # smaller step and hysteresis
    (4.4, 2.0, 3.0, 1.0, 0.3, -2.5),     # threshold lower with ctle #1 on than in calibration
])
def test_known_thresholds(tmp_path, base, step, hysteresis, on, off, shift):
    figures, errors, log = run(tmp_path, stand_in_deck(base, step, hysteresis, on, off, shift))
    assert not errors, log[-3000:]
    code, high, low = expected(base, step, hysteresis, on, off, shift)
    assert figures["final_code"] == code
    assert figures["ctle1_offset_mv"] == pytest.approx(on - off, abs=1e-3)
    assert figures["trip_high_mv"] == pytest.approx(high, abs=0.25)
    assert figures["trip_low_mv"] == pytest.approx(low, abs=0.25)
    assert figures["trip_high_width_mv"] == pytest.approx(0.45, abs=0.02)
    assert figures["hysteresis_mv"] == pytest.approx(hysteresis, abs=0.46)
    assert figures["repeat_shift_mv"] < 1e-3
    assert figures["repeat_start_shift_mv"] < 1e-6
    worst = max(abs(high), abs(low)) + 0.225
    assert figures["residual_mv"] == pytest.approx(worst, abs=0.25)
    # The code 0 search ramps 0.9 mV a cycle.
    assert figures["untrimmed_offset_mv"] == pytest.approx(untrimmed(base, hysteresis, off, shift), abs=0.5)


@pytest.mark.parametrize("base", [14.0, -14.0])
def test_untrimmed_offset_with_a_large_step(tmp_path, base):
    # At 3.5 mV a code the code 0 trip lies 1 mV above the search's first start (code -5), which
    # must move up, or 8.6 mV below it (code +3).
    figures, errors, log = run(tmp_path, stand_in_deck(base, 3.5, 3.0, 3.0, 1.3))
    assert not errors, log[-3000:]
    assert figures["untrimmed_offset_mv"] == pytest.approx(untrimmed(base, 3.0, 1.3), abs=0.5)


def test_code_zero_trip_out_of_reach_fails(tmp_path):
    # At 0.8 mV a code the code 0 trip lies 27 mV below where the search places it.
    figures, errors, _ = run(tmp_path, stand_in_deck(12.0, 0.8, 3.0, 3.0, 1.3))
    assert any("search 3 found no trip" in line for line in errors)
    assert "untrimmed_offset_mv" not in figures
    assert "residual_mv" not in figures


def test_worst_side_in_both_orders(tmp_path):
    below, _, _ = run(tmp_path, stand_in_deck(8.0, 2.0, 3.0, 3.0, 1.3))
    above, _, _ = run(tmp_path, stand_in_deck(0.3, 2.0, 3.0, -6.0, 0.2))
    assert abs(below["trip_low_mv"]) > abs(below["trip_high_mv"])
    assert abs(above["trip_high_mv"]) > abs(above["trip_low_mv"])
    for figures in (below, above):
        worst = max(abs(figures["trip_high_mv"]) + figures["trip_high_width_mv"] / 2,
                    abs(figures["trip_low_mv"]) + figures["trip_low_width_mv"] / 2)
        assert figures["residual_mv"] == pytest.approx(worst, abs=1e-4)


def test_offset_beyond_the_trim_range_fails(tmp_path):
    figures, errors, _ = run(tmp_path, stand_in_deck(90.0, 2.0, 3.0, 3.0, 1.3))
    assert any("u = 0" in line for line in errors)
    assert "residual_mv" not in figures
    figures, errors, _ = run(tmp_path, stand_in_deck(-90.0, 2.0, 3.0, 3.0, 1.3))
    assert any("u = 63" in line for line in errors)
    assert "residual_mv" not in figures


@pytest.mark.parametrize("drift, ctle_drift, message", [
    (1.0, 0.0, "trip moved"),                 # sampler threshold 3 mV lower in the repeat
    (0.0, 0.01, "operating point moved"),     # CTLE offset 30 uV lower in the repeat
])
def test_draw_that_moves_across_reset_fails(tmp_path, drift, ctle_drift, message):
    # The repeat starts at -3 mV on the line.
    figures, errors, _ = run(tmp_path, stand_in_deck(8.0, 2.0, 3.0, 3.0, 0.7, drift=drift, ctle_drift=ctle_drift))
    assert any(message in line for line in errors)
    assert "residual_mv" not in figures


def test_trip_out_of_reach_fails(tmp_path):
    # With ctle #1 on, the threshold is 40 mV away from where calibration left it.
    figures, errors, _ = run(tmp_path, stand_in_deck(8.0, 2.0, 3.0, 3.0, 1.3, shift=40.0))
    assert any("found no trip" in line for line in errors)
    assert "residual_mv" not in figures


def test_missing_sampler_fails(tmp_path):
    figures, errors, _ = run(tmp_path, stand_in_deck(8.0, 2.0, 3.0, 3.0, 1.3, cut_sampler=True))
    assert errors
    assert "residual_mv" not in figures
