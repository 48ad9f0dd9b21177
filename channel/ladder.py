import argparse
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "channel.spice"

# TRACE
IMPEDANCE = 50.0
DELAY = 2e-9
SECTIONS = 128
LOSS_SPACING = 2  # skin and dielectric networks sit on every second section
PAD_CAPACITANCE = 200e-15
LOSS_DB = 14.0
LOSS_FREQUENCY = 500e6
REFERENCE_FREQUENCY = 1e9  # impedance and delay are set here

# The delay is far shorter than that of a board trace with this loss, to keep
# the ladder small. The loss tangent is raised so that the dielectric still
# gives about a fifth of the loss at 500 MHz.
SKIN_ONSET = 10e6
SKIN_CORNERS = (30e6, 200e6, 1.4e9, 10e9)
LOSS_TANGENT = 0.1
DIELECTRIC_BAND = (10e6, 100e9)
DIELECTRIC_CORNERS = (120e6, 1.1e9, 10e9)
FIT_BAND = (3e6, 20e9)

# BENCH EXCITATION
UI = 1e-9
EDGE_10_90 = 50e-12
RAMP = EDGE_10_90 / 0.8


@dataclass
class Section:
    resistance: float
    inductance: float
    skin_resistances: np.ndarray
    skin_inductances: np.ndarray
    capacitance: float
    debye_resistances: np.ndarray
    debye_capacitances: np.ndarray


# IMMITTANCES
def series_impedance(freq, section):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    z = section.resistance + s * section.inductance
    for r, l in zip(section.skin_resistances, section.skin_inductances):
        z = z + r * s * l / (r + s * l)
    return z


def shunt_admittance(freq, section):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    y = s * section.capacitance
    for r, c in zip(section.debye_resistances, section.debye_capacitances):
        y = y + s * c / (1 + s * r * c)
    return y


def _weighted_fit(target, columns):
    basis = np.array(columns).T
    weight = 1 / np.abs(target)
    a = basis * weight[:, None]
    b = target * weight
    x, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)
    return x


def _fit_grid():
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 400)


def fit_skin():
    """Foster R-L arms for rdc * sqrt(1 + j f / SKIN_ONSET) at rdc = 1 ohm."""
    freq = _fit_grid()
    s = 2j * np.pi * freq
    taus = 1 / (2 * np.pi * np.array(SKIN_CORNERS))
    columns = [np.ones_like(s), s] + [s * tau / (1 + s * tau) for tau in taus]
    x = _weighted_fit(np.sqrt(1 + 1j * freq / SKIN_ONSET), columns)
    if np.any(x <= 0):
        raise ValueError(f"skin fit has a non-positive element: {x}")
    return x[0], x[1], x[2:], x[2:] * taus


def permittivity(freq, tangent=LOSS_TANGENT):
    """Djordjevic-Sarkar permittivity, 1 at infinite frequency, tangent at REFERENCE_FREQUENCY."""
    low, high = DIELECTRIC_BAND
    shape = lambda f: np.log10((high + 1j * f) / (low + 1j * f))
    u = shape(REFERENCE_FREQUENCY)
    slope = tangent / (-u.imag - tangent * u.real)
    return 1 + slope * shape(np.asarray(freq, dtype=float))


def fit_dielectric():
    """Debye R-C arms for a capacitance of 1 F at REFERENCE_FREQUENCY."""
    freq = _fit_grid()
    s = 2j * np.pi * freq
    taus = 1 / (2 * np.pi * np.array(DIELECTRIC_CORNERS))
    columns = [s] + [s / (1 + s * tau) for tau in taus]
    target = s * permittivity(freq) / permittivity(REFERENCE_FREQUENCY).real
    x = _weighted_fit(target, columns)
    if np.any(x <= 0):
        raise ValueError(f"dielectric fit has a non-positive element: {x}")
    return x[0], x[1:], taus / x[1:]


def _section(dc_resistance, outer_inductance, capacitance):
    r0, l0, rk, lk = fit_skin()
    c0, ck, rk_debye = fit_dielectric()
    return Section(
        resistance=dc_resistance * r0,
        inductance=outer_inductance + dc_resistance * l0,
        skin_resistances=dc_resistance * rk,
        skin_inductances=dc_resistance * lk,
        capacitance=capacitance * c0,
        debye_resistances=rk_debye / capacitance,
        debye_capacitances=capacitance * ck,
    )


# LADDER RESPONSE
def _chain(matrices):
    a, b, c, d = matrices[0]
    for a2, b2, c2, d2 in matrices[1:]:
        a, b, c, d = a * a2 + b * c2, a * b2 + b * d2, c * a2 + d * c2, c * b2 + d * d2
    return a, b, c, d


def _s21_from_abcd(a, b, c, d):
    return 2 / (a + b / IMPEDANCE + c * IMPEDANCE + d)


def lossy_series(sections=SECTIONS):
    """Series branch k carries the skin network on every LOSS_SPACING-th section."""
    return [k % LOSS_SPACING == 0 for k in range(sections)]


def lossy_shunt(sections=SECTIONS):
    """Node k carries the dielectric arms one node after each skin network, never at an end."""
    return [0 < k < sections and k % LOSS_SPACING == 1 for k in range(sections + 1)]


def ladder_s21(freq, section, sections=SECTIONS):
    """S21 of one leg between 50 ohm ports, as netlist() writes it."""
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    skin = LOSS_SPACING * (series_impedance(freq, section) - s * section.inductance)
    debye = LOSS_SPACING * (shunt_admittance(freq, section) - s * section.capacitance)
    one, zero = np.ones_like(s), np.zeros_like(s)
    end = s * (section.capacitance / 2 + PAD_CAPACITANCE)
    matrices = [(one, zero, end, one)]
    for k, (series_loss, shunt_loss) in enumerate(zip(lossy_series(sections), lossy_shunt(sections)[1:]), start=1):
        matrices.append((one, s * section.inductance + (skin if series_loss else 0), zero, one))
        y = end if k == sections else s * section.capacitance + (debye if shunt_loss else 0)
        matrices.append((one, zero, y, one))
    return _s21_from_abcd(*_chain(matrices))


def line_s21(freq, section, sections=SECTIONS):
    """S21 of the distributed line with the ladder's own immittances, pads included."""
    freq = np.asarray(freq, dtype=float)
    z = series_impedance(freq, section) * sections
    y = shunt_admittance(freq, section) * sections
    gamma = np.sqrt(z * y)
    impedance = np.sqrt(z / y)
    pad = 2j * np.pi * freq * PAD_CAPACITANCE
    one, zero = np.ones_like(z), np.zeros_like(z)
    line = (np.cosh(gamma), impedance * np.sinh(gamma), np.sinh(gamma) / impedance, np.cosh(gamma))
    return _s21_from_abcd(*_chain([(one, zero, pad, one), line, (one, zero, pad, one)]))


def line_constants(freq, section, sections=SECTIONS):
    """Characteristic impedance and phase delay of the distributed line."""
    z = series_impedance(freq, section) * sections
    y = shunt_admittance(freq, section) * sections
    return np.sqrt(z / y), np.sqrt(z * y).imag / (2 * np.pi * np.asarray(freq, dtype=float))


def design(sections=SECTIONS, delay=DELAY, loss_db=LOSS_DB):
    """Scale the fitted networks to 50 ohm and DELAY at REFERENCE_FREQUENCY and to loss_db at LOSS_FREQUENCY."""
    if sections % LOSS_SPACING:
        raise ValueError(f"sections must be a multiple of {LOSS_SPACING}")
    step = delay / sections
    dc_resistance, inductance, capacitance = 0.1, IMPEDANCE * step, step / IMPEDANCE
    for _ in range(200):
        section = _section(dc_resistance, inductance, capacitance)
        impedance, phase_delay = line_constants(REFERENCE_FREQUENCY, section, sections)
        loss = -20 * np.log10(abs(ladder_s21(LOSS_FREQUENCY, section, sections)))
        error = (abs(impedance) / IMPEDANCE, phase_delay / delay, loss / loss_db)
        if max(abs(e - 1) for e in error) < 1e-9:
            return section
        inductance *= 1 / (error[0] * error[1])
        capacitance *= error[0] / error[1]
        dc_resistance *= 1 / error[2]
    raise RuntimeError("ladder design did not converge")


# NETLIST
def _value(x):
    return f"{x:.6g}"


def netlist(section, sections=SECTIONS):
    lines = [
        "* Generated by channel/ladder.py, do not edit by hand.",
        ".subckt channel in_p in_n out_p out_n",
        "",
        "* PADS",
    ]
    for pin in ("in_p", "in_n", "out_p", "out_n"):
        lines.append(f"cpad_{pin} {pin} 0 {_value(PAD_CAPACITANCE)}")

    series_loss, shunt_loss = lossy_series(sections), lossy_shunt(sections)
    for leg in ("p", "n"):
        nodes = [f"in_{leg}"] + [f"{leg}{k}" for k in range(1, sections)] + [f"out_{leg}"]
        lines += ["", f"* LEG {leg.upper()}"]
        for k, node in enumerate(nodes):
            end = k in (0, sections)
            lines.append(f"c{leg}{k} {node} 0 {_value(section.capacitance / (2 if end else 1))}")
            if shunt_loss[k]:
                lines.append(f"xdielectric_{leg}{k} {node} channel_dielectric")
            if k < sections:
                if series_loss[k]:
                    lines.append(f"xskin_{leg}{k} {node} {nodes[k + 1]} channel_skin")
                else:
                    lines.append(f"l{leg}{k} {node} {nodes[k + 1]} {_value(section.inductance)}")
    lines += [".ends channel"]

    scale = LOSS_SPACING
    arms = len(section.skin_resistances)
    lines += ["", ".subckt channel_skin a b"]
    lines.append(f"r0 a s0 {_value(scale * section.resistance)}")
    lines.append(f"l0 s0 s1 {_value(section.inductance)}")
    for k, (r, l) in enumerate(zip(section.skin_resistances, section.skin_inductances), start=1):
        right = "b" if k == arms else f"s{k + 1}"
        lines.append(f"r{k} s{k} {right} {_value(scale * r)}")
        lines.append(f"l{k} s{k} {right} {_value(scale * l)}")
    lines.append(".ends channel_skin")

    lines += ["", ".subckt channel_dielectric a"]
    for k, (r, c) in enumerate(zip(section.debye_resistances, section.debye_capacitances), start=1):
        lines.append(f"r{k} a d{k} {_value(r / scale)}")
        lines.append(f"c{k} d{k} 0 {_value(scale * c)}")
    lines.append(".ends channel_dielectric")
    return "\n".join(lines) + "\n"


# NGSPICE
def run_ngspice(deck, workdir):
    """Run a deck in batch mode; raise if ngspice fails or reports an error."""
    workdir = Path(workdir)
    path = workdir / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed (code {result.returncode}):\n{log[-3000:]}")
    return log


def read_table(path, vectors, complex_values=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no ngspice output at {path}")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    width = 2 if complex_values else 1
    expected = [v for v in vectors for _ in range(width)]
    if len(header) != 1 + len(expected) or [h.lower() for h in header[1:]] != [v.lower() for v in expected]:
        raise ValueError(f"unexpected header in {path}: {rows[0]!r}")
    data = []
    for row in rows[1:]:
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != len(header):
            raise ValueError(f"bad row in {path}: {row!r}")
        data.append([float(x) for x in fields])
    data = np.array(data)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"too few rows or non-finite values in {path}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"scale of {path} is not increasing")

    # ngspice repeats the final time point
    data = data[np.concatenate([np.diff(data[:, 0]) > 0, [True]])]
    scale = data[:, 0]
    columns = data[:, 1:]
    if complex_values:
        columns = columns[:, 0::2] + 1j * columns[:, 1::2]
    return scale, {v: columns[:, k] for k, v in enumerate(vectors)}


def _bench(netlist_path, subckt, sources, analysis, workdir, vectors):
    return "\n".join([
        f"{subckt} between 50 ohm ports",
        f".include {Path(netlist_path).resolve()}",
        *sources,
        "rsp sp in_p 50",
        "rsn sn in_n 50",
        f"xdut in_p in_n out_p out_n {subckt}",
        "rlp out_p 0 50",
        "rln out_n 0 50",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        f"wrdata {Path(workdir).resolve() / 'out.txt'} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])


def differential_s21(source_p, source_n, out_p, out_n):
    """Sdd21 for 100 ohm differential ports from open-circuit source and load voltages."""
    return 2 * (out_p - out_n) / (source_p - source_n)


def ac_response(netlist_path=NETLIST, stop=32e9, points=2048, subckt="channel", log=False):
    """Sdd21 from an ngspice AC sweep, linear from 0 Hz, or with log set, points a decade up to stop from stop / 1000."""
    sources = ["vsp sp 0 dc 0 ac 0.5", "vsn sn 0 dc 0 ac 0.5 180"]
    analysis = f"ac dec {points} {stop / 1e3:g} {stop:g}" if log else f"ac lin {points + 1} 0 {stop:g}"
    with tempfile.TemporaryDirectory() as workdir:
        run_ngspice(_bench(netlist_path, subckt, sources, analysis, workdir, ["v(out_p)", "v(out_n)"]), workdir)
        freq, values = read_table(Path(workdir) / "out.txt", ["v(out_p)", "v(out_n)"], complex_values=True)
    return freq, differential_s21(0.5, -0.5, values["v(out_p)"], values["v(out_n)"])


def pulse_transient(netlist_path=NETLIST, start=1e-9, stop=40e-9, max_step=5e-12, subckt="channel"):
    """Differential output for a 1 V differential open-circuit pulse of one UI (50 % width)."""
    top = UI - RAMP
    sources = [
        f"vsp sp 0 pulse(0 0.5 {start:g} {RAMP:g} {RAMP:g} {top:g} 1)",
        f"vsn sn 0 pulse(0 -0.5 {start:g} {RAMP:g} {RAMP:g} {top:g} 1)",
    ]
    analysis = f"tran 1p {stop:g} 0 {max_step:g}"
    with tempfile.TemporaryDirectory() as workdir:
        run_ngspice(_bench(netlist_path, subckt, sources, analysis, workdir, ["v(out_p)", "v(out_n)"]), workdir)
        time, values = read_table(Path(workdir) / "out.txt", ["v(out_p)", "v(out_n)"])
    return time, values["v(out_p)"] - values["v(out_n)"]


# PULSE RESPONSE
def pulse_spectrum(freq, start, width=UI, ramp=RAMP):
    """Spectrum of a unit trapezoid pulse whose ramps begin at start and start + width."""
    freq = np.asarray(freq, dtype=float)
    centre = start + (width + ramp) / 2
    return width * np.sinc(freq * width) * np.sinc(freq * ramp) * np.exp(-2j * np.pi * freq * centre)


def pulse_response(freq, transfer, start, width=UI, ramp=RAMP):
    """Time response to the trapezoid pulse by inverse FFT of transfer on a 0 Hz based linear grid."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer)
    if freq.ndim != 1 or freq.shape != transfer.shape or len(freq) < 8:
        raise ValueError("frequency and transfer must be matching 1-D arrays")
    step = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), step, rtol=1e-6):
        raise ValueError("frequency grid must be linear and start at 0 Hz")
    count = 2 * (len(freq) - 1)
    samples = np.fft.irfft(pulse_spectrum(freq, start, width, ramp) * transfer, n=count) * count * step
    return np.arange(count) / (count * step), samples


# PLOT
def plot(path, netlist_path=NETLIST):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq, sdd21 = ac_response(netlist_path, stop=5e9, points=100, log=True)
    band = freq >= 9.99e6
    freq, sdd21 = freq[band], sdd21[band]
    loss = -20 * np.log10(abs(sdd21[np.argmin(abs(freq - LOSS_FREQUENCY))]))
    grid, transfer = ac_response(netlist_path, stop=32e9, points=2048)
    time, response = pulse_response(grid, transfer / 2, start=1e-9)

    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    left.semilogx(freq / 1e9, 20 * np.log10(abs(sdd21)), color="tab:blue")
    left.plot([LOSS_FREQUENCY / 1e9], [-loss], "o", color="tab:red")
    left.annotate(f"{-loss:.1f} dB\n500 MHz", (LOSS_FREQUENCY / 1e9, -loss), (0.04, -45), fontsize=8,
                  arrowprops={"arrowstyle": "-", "color": "tab:red"})
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("Sdd21 (dB)")
    left.set_xlim(0.01, 5)
    left.grid(True, which="both", linewidth=0.3)
    left.set_title("insertion loss", fontsize=9)

    # The bench TX swings 0.8 V open circuit either side of zero, so one UI of it is a 0.8 V pulse.
    keep = time < 12e-9
    right.plot(time[keep] * 1e9, 0.8e3 * response[keep], color="tab:blue")
    right.set_xlabel("time (ns)")
    right.set_ylabel("differential output (mV)")
    right.grid(True, linewidth=0.3)
    right.set_title("pulse response, 1 UI at 800 mVppd", fontsize=9)
    figure.tight_layout()

    figure.canvas.draw()
    from PIL import Image

    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    image.convert("RGB").quantize(colors=32).save(path, optimize=True)
    plt.close(figure)


# MAIN
def summary(section):
    freq = np.array([250e6, 500e6, 1e9, 2e9, 5e9])
    loss = -20 * np.log10(abs(ladder_s21(freq, section)))
    impedance, phase_delay = line_constants(np.array([100e6, 500e6, 1e9, 5e9]), section)
    lines = [f"sections = {SECTIONS}", f"delay = {DELAY:g}"]
    lines += [f"loss_{f / 1e6:g}MHz_db = {x:.3f}" for f, x in zip(freq, loss)]
    lines += [f"impedance_{f / 1e6:g}MHz = {abs(z):.1f}" for f, z in zip([100e6, 500e6, 1e9, 5e9], impedance)]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel ladder netlist.")
    parser.add_argument("--output", type=Path, default=NETLIST, help="netlist to write")
    parser.add_argument("--plot", metavar="PNG", help="also plot loss and pulse response of the written netlist")
    args = parser.parse_args(argv)
    section = design()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(netlist(section))
    print(summary(section))
    if args.plot:
        plot(args.plot, args.output)


if __name__ == "__main__":
    sys.exit(main())
