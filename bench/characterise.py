import json
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import rawfile  # noqa: E402
from channel import ladder  # noqa: E402
from line import measure, rates, tx  # noqa: E402
from model import fit  # noqa: E402

# The block decks run on the full rate's 1 GHz bench clock at either line rate. A decision, a clock
# edge and a flip-flop's timing do not depend on the period, and the sampler resets for half a
# period, so the 1 GHz figures are the harder ones. Only the channel pulse and the model's time
# grid follow the line's UI.
UI = rates.ui("full")
STEPS_PER_UI = 32              # model time grid
SWING = 0.4                    # volts a side into a matched load, 800 mVppd
EDGE = 50e-12                  # 10-90 % of the transmitter and the bench clocks
CODES = 8
SAMPLERS = 7
DECIDED = 3                    # samplers with the clock high at any instant, each phase high for 3/7 of a period

# CHANNEL
CHANNEL_STEP = 10e6            # 100 ns period of the inverse FFT
PULSE_S = 40e-9                # channel pulse kept for the model, whole UIs from its start
TAIL_LIMIT = 1e-3              # of the peak, after PULSE_S
AREA_TOLERANCE = 2e-3

# CTLE
AC_SWEEP = (20, 1e6, 5e9)      # points a decade, start, stop
FIT_STOP = 5e9
FIT_LIMIT_DB = 1.0
GAIN_TOLERANCE = 0.03          # tanh gain against the AC DC gain

# NOISE
# The band starts at 1 kHz because slower noise stays constant over a model run of 10^6 bits (1 ms)
# and acts as offset. Above 20 GHz ctle #2 adds nothing that counts.
NOISE_BAND = (1e3, 20e9)
NOISE_CODES = (0, 7)           # the noise rises with the boost code

# SAMPLER
# Every trial runs two clock cycles from the operating point. The first decides a preset input,
# which leaves the previous decision and the partly recovered latch of a running clock, and the
# second is the trial. The trim step is taken after a 0 at every code.
FIRST_EDGE = 0.15e-9           # first rise of the bench clock source at half supply
PRESET_V = 0.1
PRESET_END = FIRST_EDGE + 0.55 * UI
TRIPS = ((0, 0), (0, 1), (31, 0), (-31, 0))          # trim code, previous decision
TRIP_BRACKETS = ((-0.016, 0.016), (-0.016, 0.016), (-0.02, 0.3), (-0.3, 0.02))
TRIP_STEPS = (8, 8, 7, 7)
STEP_V = 0.1                   # sampling-instant step, -50 to +50 mV about the code 0 trip
STEP_BRACKET = (0.0, 300e-12)                         # after the trial edge
STEP_STEPS = 8
DECISION_LEVELS = (5e-3, 2.5e-3, 1.25e-3)   # well above the few tenths of a mV that the trip moves with the time step
UNSETTLED_LIMIT = 3            # search trials that end within a few uV of the trip, so q is still mid-rail

# DEMUX
# From ck edge 2 on, d toggles once a cycle at the bench clock edge plus an offset, rising and
# falling in turn, so the captured bits bracket the setup time of each direction at every corner.
# The newest bit of a word is taken by its word flip-flop through the enable mux and is not read,
# the others by the first shift flip-flop. The sweep runs four times, each time one edge later in
# the word (a reset fall and a held edge end each run, 17 edges, one more than a multiple of 4), so
# that every offset meets the shift flip-flop. The order of q is the logic's: q0 is the oldest bit.
SWEEP_FIRST = 2
# d reaches the demux pin about 50 ps before ck at offset 0 (clock buffer less data driver), so the
# sweep runs from d about 310 ps before ck to 35 ps before it.
RISE_OFFSETS = (-265e-12, -225e-12, -185e-12, -145e-12, -105e-12, -65e-12, -25e-12, 15e-12)
FALL_OFFSETS = (-245e-12, -205e-12, -165e-12, -125e-12, -85e-12, -45e-12, -5e-12)
RESET_OFFSET = -300e-12
APERTURE = 2e-12               # reads of one offset that may differ at the setup time
SWEEP_RUN = tuple(offset for pair in zip(RISE_OFFSETS, FALL_OFFSETS + (None,)) for offset in pair
                  if offset is not None) + (RESET_OFFSET, None)
SWEEP_OFFSETS = SWEEP_RUN * 4
DEMUX_EDGES = SWEEP_FIRST + len(SWEEP_OFFSETS) + 3

# STATED CONSTANTS
# Stated sigmas of the model's offset draws. Bench offset prints its own (20 mismatch samples a
# corner on the extracted sampler), and rows sampler_offset_sigma and ctle1_offset_sigma hold them
# at or below these: the untrimmed offset of sampler and ctle #2 at 7.06, 6.68 and 7.90 mV and
# ctle #1's at 0.89, 0.78 and 0.96 mV at tt, ss and ff when these were set.
OFFSET_SIGMA = 0.010
CTLE1_OFFSET_SIGMA = 0.002
OFFSET_SIGMA_SOURCE = ("stated 10 mV for the sampler and ctle #2 and 2 mV for ctle #1, held at or above the offset "
                       "bench's own sigmas by rows sampler_offset_sigma and ctle1_offset_sigma")
RANDOM_JITTER_UI = 0.01        # model runs at 0.01 UI rms on the clock phases


class CharacteriseError(Exception):
    pass


# DECKS
def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fill(template, values):
    """A deck from bench/<template> with every @key@ replaced."""
    path = ROOT / "bench" / template
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read the deck template {path}: {error}") from error
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@\w+@", text)))
    if left:
        raise CharacteriseError(f"{template} has unfilled fields: {', '.join(left)}")
    return text


LOG_FAULTS = re.compile(r"error|fail|abort|too small|singular|not found|no such|cannot|can't|undefined|unknown",
                        re.IGNORECASE)


def check_log(text, name):
    for line in text.splitlines():
        if line.lstrip().lower().startswith("warning"):
            continue
        if LOG_FAULTS.search(line):
            raise CharacteriseError(f"ngspice reports a fault in {name}: {line.strip()}")


def cell_origins(netlist, cells):
    """Each cell's origin in signoff's netlist: 'extracted layout' or 'schematic'.

    signoff heads each cell of the netlist with a comment line: '* NAME' for a schematic and
    '* NAME, extracted by ...' for a layout."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise CharacteriseError(f"cannot read the netlist {netlist}: {error}") from error
    origins = {}
    for line in lines:
        words = line.lstrip("* ").split(",")
        name = words[0].strip()
        if line.startswith("*") and name in cells and name not in origins:
            origins[name] = "extracted layout" if len(words) > 1 and "extracted" in words[1] else "schematic"
    missing = [cell for cell in cells if cell not in origins]
    if missing:
        raise CharacteriseError(f"the netlist {netlist} holds no cell " + ", ".join(missing))
    return origins


def run_deck(folder, name, text, cpu):
    """Run one deck in folder, where the .spiceinit sets one thread; return its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path = folder / f"{name}.log"
    before = children_cpu()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu[name] = children_cpu() - before
    log = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {result.returncode} on {deck}; see {log_path}")
    check_log(log, name)
    return log


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")


def figures(log, names):
    """Values printed as 'name = number', in order, for each of names; each must appear."""
    found = {name: [] for name in names}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in found:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise CharacteriseError(f"unreadable figure: {line.strip()}") from error
            if not np.isfinite(value):
                raise CharacteriseError(f"figure is not finite: {line.strip()}")
            found[match.group(1)].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise CharacteriseError("the deck printed no " + ", ".join(missing))
    return found


def single(found, name):
    values = found[name]
    if len(values) != 1:
        raise CharacteriseError(f"{name} printed {len(values)} times, expected once")
    return values[0]


def header_temperature(path):
    match = re.search(r"^\s*\.temp\s+(\S+)", Path(path).read_text(), re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{path} sets no temperature")
    return float(match.group(1))


def clock_lines():
    """Phase 0 of the lane's bench clocks, rising through half supply at FIRST_EDGE."""
    nodes = ["clk"] + [f"clk_unused{k}" for k in range(1, 7)]
    lines = tx.clock_lines(0, vdd_param="{vdd}", nodes=nodes, delay0=FIRST_EDGE - EDGE / 0.8 / 2)
    return "\n".join(lines[:2])


# CHANNEL
def channel_pulse(freq, sdd21, ui):
    """Pad voltage for one +1 symbol of ui, every ui / STEPS_PER_UI from the symbol's start at the transmitter."""
    step = ui / STEPS_PER_UI
    time, response = ladder.pulse_response(freq, sdd21, start=0.0, width=ui)
    if abs((time[1] - time[0]) - step) > 1e-3 * step:
        raise CharacteriseError(f"the channel pulse grid is {time[1] - time[0]:.4g} s, not {step:.4g} s")
    pulse = SWING * response
    pulse_ui = int(np.ceil(PULSE_S / ui - 1e-9))
    count = pulse_ui * STEPS_PER_UI
    peak = np.max(np.abs(pulse))
    tail = np.max(np.abs(pulse[count:])) / peak
    if tail > TAIL_LIMIT:
        raise CharacteriseError(f"the channel pulse tail after {pulse_ui} UI is {100 * tail:.3f} % of its peak")
    if np.max(np.abs(pulse[:STEPS_PER_UI // 2])) > TAIL_LIMIT * peak:
        raise CharacteriseError("the channel pulse starts before the channel delay; the inverse FFT wraps")
    dc_gain = sdd21[0].real
    area = pulse[:count].sum() / STEPS_PER_UI
    if abs(area / (SWING * dc_gain) - 1) > AREA_TOLERANCE:
        raise CharacteriseError(f"the channel pulse sums to {area:.5f} V, the ladder's DC gain gives "
                                f"{SWING * dc_gain:.5f} V")
    return pulse[:count], {"dc_gain": float(dc_gain), "pulse_sum_v": float(area), "tail_of_peak": float(tail),
                           "peak_v": float(peak)}


def characterise_channel(cpu, ui):
    stop = 0.5 * STEPS_PER_UI / ui
    before = children_cpu()
    try:
        freq, sdd21 = ladder.ac_response(stop=stop, points=round(stop / CHANNEL_STEP))
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        raise CharacteriseError(f"channel AC run failed: {error}") from error
    cpu["channel"] = children_cpu() - before
    return channel_pulse(freq, sdd21, ui)


# CTLE
def input_pair(netlist):
    """Device lines of the sampler's input pair, from the devices gated by inp and inn."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+sampler\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise CharacteriseError(f"{netlist} holds no sampler")
    lines = []
    for line in match.group(1).splitlines():
        line = line.split(";")[0].split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    sides = {"inp": [], "inn": []}
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 6 and tokens[0][0] in "xXmM" and tokens[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            gate = tokens[2]
            if gate in sides:
                sides[gate].append((tokens[5], " ".join(tokens[6:])))
    if not sides["inp"] or sorted(sides["inp"]) != sorted(sides["inn"]):
        raise CharacteriseError("the sampler's devices on inp and inn are missing or unlike")
    pair = []
    for gate, side in (("inp", "p"), ("inn", "n")):
        for index, (model, parameters) in enumerate(sides[gate]):
            pair.append(f"xpair_{side}{index} paird_{side} pairg_{side} 0 0 {model} {parameters}")
    return "\n".join(pair)


def sampler_lines():
    """Seven samplers on ctle #2 as in the lane at any instant: three decided with the clock high and four in reset.

    Sources on lp and ln hold the decided ones at 1, 0 and 1, since a balanced input leaves a latch
    on its metastable point in the operating point.
    """
    lines = []
    for k in range(SAMPLERS):
        trims = " ".join(["trim"] * 6)
        clock = "clkhigh" if k < DECIDED else "clk"
        lines.append(f"xsampler{k} eye_p eye_n {clock} {trims} q{k} qb{k} ck{k} ckb{k} vdds 0 sampler")
        lines.append(f"xwq{k} q{k} 0 cparasitic c=3f")
        lines.append(f"xwck{k} ck{k} 0 cparasitic c=40f")
        lines.append(f"xwckb{k} ckb{k} 0 cparasitic c=40f")
        if k < DECIDED:
            high, low = ("ln", "lp") if k % 2 == 0 else ("lp", "ln")
            lines.append(f"vhold{k}h xsampler{k}.{high} vdds 0")
            lines.append(f"vhold{k}l xsampler{k}.{low} 0 0")
    return "\n".join(lines)


def read_ac(path):
    try:
        freq, values = ladder.read_table(path, ["vpad", "vmid", "veye"], complex_values=True)
    except (FileNotFoundError, ValueError) as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from error
    return freq, values["vpad"], values["vmid"], values["veye"]


def read_dc(path, vectors):
    try:
        _, values = ladder.read_table(path, vectors)
    except (FileNotFoundError, ValueError) as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from error
    return [values[name] for name in vectors]


def fit_stage(freq, response, name):
    try:
        result = fit.fit_rational(freq, response, stop=FIT_STOP)
    except fit.FitError as error:
        raise CharacteriseError(f"{name}: {error}") from error
    if result["error_db"] > FIT_LIMIT_DB:
        raise CharacteriseError(f"{name}: fit error {result['error_db']:.2f} dB exceeds {FIT_LIMIT_DB} dB")
    return result


def fit_limiter(x, y, name):
    try:
        return fit.fit_tanh(x, y)
    except fit.FitError as error:
        raise CharacteriseError(f"{name}: {error}") from error


def ctle_parameters(folder):
    """Fits of both stages at every code from the deck's tables."""
    pad, mid = read_dc(folder / "char_ctle_dc.txt", ["vpad", "vmid"])
    alone_in, alone_out = read_dc(folder / "char_ctle2_dc.txt", ["vin", "vout"])
    limiters = [fit_limiter(pad, mid, "ctle #1 DC transfer"), fit_limiter(alone_in, alone_out, "ctle #2 DC transfer")]
    codes, details = [], []
    for code in range(CODES):
        freq, pad, mid, eye = read_ac(folder / f"char_ctle_ac_{code}.txt")
        stages, extra = [], []
        for index, (response, limiter) in enumerate(zip((mid / pad, eye / mid), limiters)):
            result = fit_stage(freq, response, f"ctle #{index + 1} at code {code}")
            if abs(limiter["gain"] / result["dc_gain"] - 1) > GAIN_TOLERANCE:
                raise CharacteriseError(f"ctle #{index + 1}: DC transfer gain {limiter['gain']:.4f} against "
                                        f"{result['dc_gain']:.4f} from the AC run at code {code}")
            stages.append({
                "dc_gain": result["dc_gain"],
                "zeros_hz": result["zeros_hz"],
                "poles_hz": result["poles_hz"],
                "pole_pairs": result["pole_pairs"],
                "limit_v": limiter["limit"],
                "fit_error_db": result["error_db"],
            })
            extra.append({"delay_s": result["delay_s"], "phase_error_deg": result["phase_error_deg"]})
        codes.append({"stages": stages})
        details.append(extra)
    return codes, details, limiters


def characterise_ctle(env, cpu):
    folder = env["folder"]
    values = {"header": env["header"], "netlist": env["netlist"], "vdd": env["vdd"],
              "pair": input_pair(env["netlist"]), "noise_start": f"{NOISE_BAND[0]:g}",
              "noise_stop": f"{NOISE_BAND[1]:g}"}
    log = run_deck(folder, "char_ctle_dc", fill("char_ctle_dc.spice", values), cpu)
    common = figures(log, ["cm_eye", "cm_mid"])

    values = {"header": env["header"], "netlist": env["netlist"], "root": ROOT, "vdd": env["vdd"], "samplers": sampler_lines(),
              "ac_points": AC_SWEEP[0], "ac_start": f"{AC_SWEEP[1]:g}", "ac_stop": f"{AC_SWEEP[2]:g}",
              "noise_start": f"{NOISE_BAND[0]:g}", "noise_stop": f"{NOISE_BAND[1]:g}"}
    log = run_deck(folder, "char_ctle", fill("char_ctle.spice", values), cpu)
    noise = figures(log, [f"noise_{code}" for code in NOISE_CODES])

    codes, details, limiters = ctle_parameters(folder)
    try:
        pair_freq, pair_density = ladder.read_table(folder / "char_pair_noise.txt", ["pair_density"])
    except (FileNotFoundError, ValueError) as error:
        raise CharacteriseError(f"cannot read the sampler pair noise: {error}") from error
    return {
        "codes": codes,
        "fit_details": details,
        "limiters": limiters,
        "cm_eye": single(common, "cm_eye"),
        "cm_mid": single(common, "cm_mid"),
        "noise": {code: single(noise, f"noise_{code}") for code in NOISE_CODES},
        "pair_noise": (pair_freq, pair_density["pair_density"]),
    }


# DEMUX
def demux_plan():
    """d level after each bench clock edge 1 to DEMUX_EDGES, and the sweep offset where d toggles."""
    plan, level = [], 0
    for edge in range(1, DEMUX_EDGES + 1):
        index = edge - SWEEP_FIRST
        offset = SWEEP_OFFSETS[index] if 0 <= index < len(SWEEP_OFFSETS) else None
        if offset is not None:
            level ^= 1
        plan.append({"edge": edge, "level": level, "offset": offset})
    return plan


def source_edge(edge):
    return FIRST_EDGE + (edge - 1) * UI


def data_lines(plan):
    """PWL of the driver's input, which the driver inverts, with 50 ps edges."""
    ramp = EDGE / 0.8
    value = lambda level: "0" if level else "{vdd}"
    points = [(0.0, value(0))]
    previous = 0
    for entry in plan:
        if entry["offset"] is not None:
            start = source_edge(entry["edge"]) + entry["offset"] - ramp / 2
            points += [(start, value(previous)), (start + ramp, value(entry["level"]))]
            previous = entry["level"]
    points.append((source_edge(DEMUX_EDGES) + UI, value(previous)))
    return "\n".join(f"+ {time:.6e} {level}" for time, level in points)


def demux_stop():
    return source_edge(DEMUX_EDGES) + 1.1 * UI


def edge_after(times, start, stop):
    inside = times[(times > start) & (times < stop)]
    if inside.size != 1:
        raise CharacteriseError(f"{inside.size} crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                                "expected one")
    return inside[0]


def edge_charge(time, current, edges, before, after):
    """Mean charge through a probe over windows around edges."""
    charges = []
    for edge in edges:
        grid = np.linspace(edge - before, edge + after, 2001)
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return float(np.mean(np.abs(charges)))


def demux_timing(data, vdd, plan):
    """Delays, data setup and input charges of the demux from the deck's waveforms."""
    time = data["time"]
    level = vdd / 2
    sources = [edge_after(measure.crossings(time, data["v(clk_src)"], level, True),
                          source_edge(k) - 0.2 * UI, source_edge(k) + 0.2 * UI) for k in range(1, DEMUX_EDGES + 1)]
    ck_rising = measure.crossings(time, data["v(ck)"], level, True)
    ck = np.array([edge_after(ck_rising, source, source + 0.5 * UI) for source in sources])

    # load edges, the last ck edge before each rise of ck4
    loads = []
    for rise in measure.crossings(time, data["v(ck4)"], level, True):
        before = np.nonzero((ck < rise) & (ck >= rise - UI))[0]
        if before.size != 1:
            raise CharacteriseError(f"ck4 rises at {rise * 1e9:.3f} ns with no ck edge in the UI before it")
        loads.append((int(before[0]), rise - ck[before[0]]))
    if len(loads) < 3 or np.any(np.diff([index for index, _ in loads]) != 4):
        raise CharacteriseError(f"ck4 rises at ck edges {[index + 1 for index, _ in loads]}, not every fourth")
    ck_to_ck4 = max(delay for _, delay in loads)

    # word bits after each load edge, q0 the oldest of the four, read just before the next ck edge
    # The first word may start from a mid-rail operating point, so its moves are not timed.
    # The first word is loaded through an enable decoded from the counter's power-up state, so its
    # bits are not read. A swept bit taken inside the flip-flop's aperture leaves its word bit
    # mid-rail, because the dynamic master has no feedback to resolve it. It counts as missed and
    # its word goes untimed.
    bits, ck_to_q, unsettled = {}, [], {bit: [] for bit in range(4)}
    load_edges = [index for index, _ in loads]
    for index in load_edges[1:]:
        if ck[index] + 0.95 * UI > time[-1]:
            continue
        for bit in range(4):
            sample = np.interp(ck[index] + 0.95 * UI, time, data[f"v(q{bit})"])
            source = index - 3 + bit
            if abs(sample - level) < 0.3 * vdd:
                if not 0 <= source < len(plan) or plan[source]["offset"] is None:
                    raise CharacteriseError(f"q{bit} at {sample:.3f} V before the edge after "
                                            f"{ck[index] * 1e9:.3f} ns")
                bits[source] = None
                unsettled[bit].append(index)
                continue
            bits[source] = int(sample > level)
    for bit in range(4):
        wave = data[f"v(q{bit})"]
        moves = np.sort(np.concatenate([measure.crossings(time, wave, level, True),
                                        measure.crossings(time, wave, level, False)]))
        moves = moves[moves > ck[load_edges[0]] + UI]
        for index in unsettled[bit]:
            following = [edge for edge in load_edges if edge > index]
            until = ck[following[0]] + UI if following else time[-1]
            moves = moves[(moves <= ck[index]) | (moves > until)]
        edges = np.searchsorted(ck, moves) - 1
        for index in set(edges):
            if index not in load_edges:
                raise CharacteriseError(f"q{bit} moves in the cycle of ck edge {index + 1}, which loads no word")
            if np.count_nonzero(edges == index) > 1:
                raise CharacteriseError(f"q{bit} crosses half supply more than once after ck edge {index + 1}")
        # q3 holds the bit taken at the load edge itself, which the sweep brings inside its
        # flip-flop's aperture, so its moves are checked but not timed.
        if bit < 3:
            ck_to_q += list(moves - ck[edges])
    if not ck_to_q:
        raise CharacteriseError("no word bit changed in the demux deck")

    # data setup from the sweep, for each direction of d
    for index, entry in enumerate(plan):
        if entry["offset"] is None and index in bits and bits[index] != entry["level"]:
            raise CharacteriseError(f"held bit at ck edge {index + 1} reads {bits[index]}: the word order or "
                                    "the load edges are wrong")
    d_rising = measure.crossings(time, data["v(d)"], level, True)
    d_falling = measure.crossings(time, data["v(d)"], level, False)
    # The newest bit of a word reaches its word flip-flop through the select, which held the
    # previous word's newest bit. d toggles every edge, so that bit is the same and the newest bit
    # tells nothing of a setup time; only the shifted bits, taken by the first shift flip-flop, are
    # read. Bench demux times the path through the select.
    leads = {level: ([], []) for level in (1, 0)}
    for index, entry in enumerate(plan):
        if entry["offset"] is None or index <= load_edges[0] or index in load_edges:
            continue
        if index not in bits:
            raise CharacteriseError(f"sweep bit at ck edge {index + 1} reached no word")
        crossings = d_rising if entry["level"] else d_falling
        d_edge = edge_after(crossings, sources[index] + entry["offset"] - 0.3 * UI,
                            sources[index] + entry["offset"] + 0.3 * UI)
        captured, missed = leads[entry["level"]]
        (captured if bits[index] == entry["level"] else missed).append(ck[index] - d_edge)
    setup = {}
    for direction, (captured, missed) in leads.items():
        name = "rising" if direction else "falling"
        if not captured or not missed:
            raise CharacteriseError(f"the data sweep did not bracket the setup time of {name} d")
        # Reads of one offset in two runs lie within a picosecond or two of each other and may
        # differ when that offset is the setup time itself.
        if min(captured) < max(missed) - APERTURE:
            raise CharacteriseError(f"{name} d is captured {min(captured) * 1e12:.1f} ps before ck but missed "
                                    f"{max(missed) * 1e12:.1f} ps before it")
        setup[name] = ((min(captured) + max(missed)) / 2, abs(min(captured) - max(missed)) / 2)

    # charge drawn by the demux inputs
    ck_falling = measure.crossings(time, data["v(ck)"], level, False)
    ck_edges = np.concatenate([ck, ck_falling[ck_falling > ck[0]]])
    ck_edges = ck_edges[ck_edges + 0.3 * UI < time[-1]]
    d_edges = np.sort(np.concatenate([d_rising, d_falling]))
    d_edges = d_edges[(d_edges - 0.15 * UI > time[0]) & (d_edges + 0.25 * UI < time[-1])]
    charge = {
        "ck": edge_charge(time, data["i(vmck)"], ck_edges, 0.2 * UI, 0.3 * UI),
        "ckb": edge_charge(time, data["i(vmckb)"], ck_edges, 0.2 * UI, 0.3 * UI),
        "d": edge_charge(time, data["i(vmd)"], d_edges, 0.15 * UI, 0.25 * UI),
    }
    return {
        "ck_to_q": float(max(ck_to_q)),
        "ck_to_q_min": float(min(ck_to_q)),
        "ck_to_ck4": float(ck_to_ck4),
        "setup": float(max(value for value, _ in setup.values())),
        "setup_by_direction": {name: {"setup_s": float(value), "resolution_s": float(step)}
                               for name, (value, step) in setup.items()},
        "capacitance": {name: value / vdd for name, value in charge.items()},
        "buffer_delay": float(np.mean(ck - np.array(sources))),
    }


def characterise_demux(env, cm, cpu):
    plan = demux_plan()
    values = {
        "header": env["header"], "netlist": env["netlist"], "clock": clock_lines(), "cm": f"{cm:.6f}",
        "data": data_lines(plan), "stop": f"{demux_stop():.6e}",
    }
    run_deck(env["folder"], "char_demux", fill("char_demux.spice", values), cpu)
    try:
        data = rawfile.read(env["folder"] / "char_demux.raw")
    except rawfile.RawFileError as error:
        raise CharacteriseError(str(error)) from error
    names = ["time", "v(clk_src)", "v(ck)", "v(ckb)", "v(d)", "v(ck4)", "v(q0)", "v(q1)", "v(q2)", "v(q3)",
             "i(vmck)", "i(vmckb)", "i(vmd)"]
    missing = [name for name in names if name not in data]
    if missing:
        raise CharacteriseError("char_demux.raw lacks " + ", ".join(missing))
    return demux_timing(data, env["vdd"], plan)


# SAMPLER
def trim_word(code):
    if not -31 <= code <= 31:
        raise CharacteriseError(f"trim code {code} out of range")
    return abs(code) + (32 if code < 0 else 0)


def regeneration(levels, delays):
    """Decision time at the first level and the time constant, from t = t0 + tau ln(level0 / level)."""
    levels = np.asarray(levels, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if levels.size < 2 or levels.shape != delays.shape:
        raise CharacteriseError("regeneration needs two levels or more, with one delay each")
    if np.any(levels <= 0) or np.any(np.diff(levels) >= 0):
        raise CharacteriseError("input levels must be positive and falling")
    if np.any(np.diff(delays) <= 0):
        raise CharacteriseError(f"decision times {delays * 1e12} ps do not rise as the input falls")
    x = np.log(levels[0] / levels)
    tau, start = np.polyfit(x, delays, 1)
    residual = np.max(np.abs(start + tau * x - delays))
    return float(delays[0]), float(tau), float(residual)


def characterise_sampler(env, cm, capacitance, cpu):
    values = {
        "header": env["header"], "netlist": env["netlist"], "clock": clock_lines(), "cm": f"{cm:.6f}",
        "vdd": env["vdd"], "first_edge": f"{FIRST_EDGE:g}",
        "c_d": f"{capacitance['d']:.4e}", "c_ck": f"{capacitance['ck']:.4e}", "c_ckb": f"{capacitance['ckb']:.4e}",
        "trip_words": " ".join(str(trim_word(code)) for code, _ in TRIPS),
        "trip_previous": " ".join(str(previous) for _, previous in TRIPS),
        "preset_v": f"{PRESET_V:g}", "preset_end": f"{PRESET_END:g}",
        "trip_lows": " ".join(f"({low:g})" for low, _ in TRIP_BRACKETS),
        "trip_highs": " ".join(f"({high:g})" for _, high in TRIP_BRACKETS),
        "trip_steps": " ".join(str(steps) for steps in TRIP_STEPS), "zero_index": TRIPS.index((0, 0)), "zero_one_index": TRIPS.index((0, 1)),
        "step_v": f"{STEP_V:g}", "step_lo": f"{STEP_BRACKET[0]:g}", "step_hi": f"{STEP_BRACKET[1]:g}",
        "step_steps": STEP_STEPS,
        "decision_levels": " ".join(f"{level:g}" for level in DECISION_LEVELS),
    }
    log = run_deck(env["folder"], "char_sampler", fill("char_sampler.spice", values), cpu)
    names = [f"trip_{k}" for k in range(len(TRIPS))]
    names += ["step_lo", "step_hi", "pin_delay", "source_edge", "ck_edge", "sample_instant", "unsettled", "wrong"]
    names += [f"decision_{side}_{k}" for side in ("up", "down") for k in range(len(DECISION_LEVELS))]
    found = figures(log, names)
    return sampler_figures({name: single(found, name) for name in names})


def sampler_figures(values):
    """Checked sampler parameters from the figures of the sampler deck."""
    if values["wrong"] != 0:
        raise CharacteriseError("the sampling-instant search decided 0 on a step well before the clock")
    if values["unsettled"] > UNSETTLED_LIMIT:
        raise CharacteriseError(f"q was still mid-rail at the read time in {values['unsettled']:g} search trials")

    trips = {}
    resolution = []
    for k, (trip_key, (low, high), steps) in enumerate(zip(TRIPS, TRIP_BRACKETS, TRIP_STEPS)):
        step = (high - low) / 2 ** steps
        trip = values[f"trip_{k}"]
        if not low + step < trip < high - step:
            raise CharacteriseError(f"trip point at code {trip_key[0]} after a {trip_key[1]} lies at the end of its "
                                    f"search, {trip * 1e3:.2f} mV")
        trips[trip_key] = trip
        resolution.append(step)
    if not trips[(-31, 0)] < trips[(0, 0)] < trips[(31, 0)]:
        raise CharacteriseError("trip points do not rise with the trim code: "
                                + ", ".join(f"{code}: {trips[(code, 0)] * 1e3:.2f} mV" for code in (-31, 0, 31)))

    step = (STEP_BRACKET[1] - STEP_BRACKET[0]) / 2 ** (STEP_STEPS - 1)
    low, high = FIRST_EDGE + UI + STEP_BRACKET[0], FIRST_EDGE + UI + STEP_BRACKET[1]
    if not (values["step_lo"] > low + step / 2 and values["step_hi"] < high - step / 2):
        raise CharacteriseError("the sampling instant lies at the end of its search")
    if not 0 < values["pin_delay"] < 50e-12:
        raise CharacteriseError(f"the step reaches the pins {values['pin_delay'] * 1e12:.1f} ps after its source")
    if abs(values["source_edge"] - (FIRST_EDGE + UI)) > 5e-12:
        raise CharacteriseError(f"the bench clock crosses half supply at {values['source_edge'] * 1e9:.4f} ns, "
                                f"not {(FIRST_EDGE + UI) * 1e9:.4f} ns")

    up = regeneration(DECISION_LEVELS, [values[f"decision_up_{k}"] for k in range(len(DECISION_LEVELS))])
    down = regeneration(DECISION_LEVELS, [values[f"decision_down_{k}"] for k in range(len(DECISION_LEVELS))])
    return {
        "trips": {code: trips[(code, 0)] for code in (-31, 0, 31)},
        "trip_after_one": trips[(0, 1)],
        "trip_resolution": max(resolution),
        "trim_step": (trips[(31, 0)] - trips[(-31, 0)]) / 62,
        "sample_delay": values["sample_instant"] - values["source_edge"],
        "ck_delay": values["ck_edge"] - values["source_edge"],
        "decision_5mv": max(up[0], down[0]),
        "tau": max(up[1], down[1]),
        "decision_up": up,
        "decision_down": down,
        "pin_delay": values["pin_delay"],
        "unsettled": int(values["unsettled"]),
    }


# NOISE
def pair_noise(freq, density, bandwidth):
    """rms of the input-pair noise from NOISE_BAND's start up to bandwidth."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 4 or freq.shape != density.shape or np.any(np.diff(freq) <= 0):
        raise CharacteriseError("the pair noise spectrum is short or garbled")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise CharacteriseError("the pair noise spectrum holds a value that is not positive")
    if not freq[0] <= NOISE_BAND[0] * 1.001 or bandwidth > freq[-1] or bandwidth <= freq[0]:
        raise CharacteriseError(f"a noise bandwidth of {bandwidth:.3g} Hz lies outside the spectrum")
    keep = freq < bandwidth
    grid = np.concatenate([freq[keep], [bandwidth]])
    power = np.interp(grid, freq, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def input_noise(ctle_noise, pair_rms):
    """Noise at the sampler input: ctle #2's output and the input pair, uncorrelated."""
    if not ctle_noise or any(not np.isfinite(value) or value <= 0 for value in ctle_noise.values()):
        raise CharacteriseError("ctle noise needs a positive figure at each code it was run at")
    if not np.isfinite(pair_rms) or pair_rms <= 0:
        raise CharacteriseError("the input pair noise is not positive")
    return {code: float(np.hypot(value, pair_rms)) for code, value in ctle_noise.items()}


# PARAMETERS
def run(env, ui=UI):
    folder = Path(env["folder"])
    env = dict(env, folder=folder)
    corner = env["corner"]
    cpu = {}
    own = resource.getrusage(resource.RUSAGE_SELF)
    start_cpu = own.ru_utime + own.ru_stime

    pulse, channel = characterise_channel(cpu, ui)
    ctle = characterise_ctle(env, cpu)
    demux = characterise_demux(env, ctle["cm_eye"], cpu)
    sampler = characterise_sampler(env, ctle["cm_eye"], demux["capacitance"], cpu)

    # The sampler's noise is ctle #2's output noise, integrated over NOISE_BAND at the worse of the
    # noise codes, plus the input pair's own. The StrongARM integrates its input from the ck edge
    # until regeneration takes over. With an even weight over that window the sampling instant
    # falls in its middle, so the window is twice the instant's lag on the ck edge, and the pair's
    # input-referred density is integrated up to the window's noise bandwidth, 1 / (2 window).
    window = 2 * (sampler["sample_delay"] - sampler["ck_delay"])
    if window <= 0:
        raise CharacteriseError("the sampling instant comes before the ck edge, so the pair noise has no window")
    bandwidth = 1 / (2 * window)
    pair_rms = pair_noise(*ctle["pair_noise"], bandwidth)
    noise = input_noise(ctle["noise"], pair_rms)

    decision_limit = ui - demux["setup"]
    if sampler["decision_5mv"] >= decision_limit:
        raise CharacteriseError("the 5 mV decision misses the demux")

    place = folder.resolve().relative_to(ROOT) if folder.resolve().is_relative_to(ROOT) else folder
    deck = lambda name: f"{name}.sp at {corner} in {place}"
    cells = ("ctle", "sampler", "demux")
    origins = cell_origins(env["netlist"], cells)
    made = ", ".join(f"{cell} {origins[cell]}" for cell in cells)
    params = {
        "version": 1,
        "corner": corner,
        "vdd": env["vdd"],
        "temp": header_temperature(env["header"]),
        "ui_s": ui,
        "time_step_s": ui / STEPS_PER_UI,
        "channel": {"pulse_v": [float(value) for value in pulse],
                    "source": "channel/channel.spice via channel/ladder.py"},
        "ctle": {
            "boost_codes": ctle["codes"],
            "source": deck("char_ctle") + ", AC of both stages at every code with the term at the pads and "
                      "seven samplers in reset on ctle #2, and " + deck("char_ctle_dc")
                      + ", DC transfer of ctle #1 from the pads and of a copy of ctle #2 from its inputs; " + made,
        },
        "sampler": {
            "sample_delay_s": sampler["sample_delay"],
            "trim_step_v": sampler["trim_step"],
            "trim_codes": [-31, 0, 31],
            "trim_trips_v": [sampler["trips"][code] for code in (-31, 0, 31)],
            "noise_rms_v": max(noise.values()),
            "decision_5mv_s": sampler["decision_5mv"],
            "tau_s": sampler["tau"],
            "decision_limit_s": decision_limit,
            "offset_sigma_v": OFFSET_SIGMA,
            "offset_sigma_source": OFFSET_SIGMA_SOURCE,
            "ctle1_offset_sigma_v": CTLE1_OFFSET_SIGMA,
            "source": deck("char_sampler") + " with the demux as its measured input charge, noise of ctle #2 "
                      "from " + deck("char_ctle") + " and of the input pair from " + deck("char_ctle_dc")
                      + ", decision limit from " + deck("char_demux") + "; " + made,
        },
        "demux": {
            "ck_to_q_s": demux["ck_to_q"],
            "ck_to_ck4_s": demux["ck_to_ck4"],
            "source": deck("char_demux") + ", phase 0 clocked by a sampler's buffer; " + made,
        },
        "clocks": {"rj_rms_ui": RANDOM_JITTER_UI, "edge_s": EDGE},
        "extra": {
            "channel": channel,
            "ctle_fit": ctle["fit_details"],
            "ctle_dc_transfer": [{"gain": limiter["gain"], "limit_v": limiter["limit"],
                                  "limit_is_lower_bound": limiter["bound"],
                                  "worst_error_of_peak": limiter["error"]} for limiter in ctle["limiters"]],
            "ctle_common_mode_v": {"ctle1_out": ctle["cm_mid"], "ctle2_out": ctle["cm_eye"]},
            "noise_band_hz": [NOISE_BAND[0], NOISE_BAND[1]],
            "ctle_noise_rms_v_by_code": {str(code): value for code, value in ctle["noise"].items()},
            "pair_noise_rms_v": pair_rms,
            "pair_noise_bandwidth_hz": bandwidth,
            "noise_rms_v_by_code": {str(code): value for code, value in noise.items()},
            "sampler_trip_after_one_v": sampler["trip_after_one"],
            "sampler_unsettled_trials": sampler["unsettled"],
            "sampler_trip_resolution_v": sampler["trip_resolution"],
            "sampler_clock_to_ck_s": sampler["ck_delay"],
            "decision_levels_v": list(DECISION_LEVELS),
            "decision_q_rising": {"at_5mv_s": sampler["decision_up"][0], "tau_s": sampler["decision_up"][1],
                                  "worst_residual_s": sampler["decision_up"][2]},
            "decision_q_falling": {"at_5mv_s": sampler["decision_down"][0], "tau_s": sampler["decision_down"][1],
                                   "worst_residual_s": sampler["decision_down"][2]},
            "demux_setup_s": demux["setup"],
            "demux_setup_by_direction": demux["setup_by_direction"],
            "demux_ck_to_q_min_s": demux["ck_to_q_min"],
            "demux_input_capacitance_f": demux["capacitance"],
            "cpu_s": {name: round(value, 2) for name, value in cpu.items()},
        },
    }

    path = folder / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    for name, value in cpu.items():
        print(f"characterise_cpu_s_{name} = {value:.2f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"characterise_cpu_s = {sum(cpu.values()) + own.ru_utime + own.ru_stime - start_cpu:.2f}")
    return path
