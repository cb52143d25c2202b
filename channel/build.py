import argparse
import functools
import subprocess
import tempfile
from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "stripline.sp"

LIGHT_SPEED = 299792458.0
REFERENCE_IMPEDANCE = 50.0

# LINE
LENGTH = 25e-3
SEGMENTS = 40
# Lossless mode impedances; the skin term's internal inductance adds about 10 % at 8 GHz.
ODD_IMPEDANCE = 47.5
EVEN_IMPEDANCE = 57.0
NEIGHBOUR_COUPLING = 0.06  # pair-to-pair mutual capacitance over self capacitance
DC_RESISTANCE = 425.0  # copper 8 um by 5 um, ohm/m
TARGET_LOSS_DB = 8.0
TARGET_FREQUENCY = 8e9

# DIELECTRIC
DIELECTRIC_CONSTANT = 3.5
LOSS_TANGENT = 0.015
DEBYE_LOW = 1e6
DEBYE_HIGH = 2e12

# PADS
PAD_CAPACITANCE = 150e-15

# LADDER FITS
FIT_FREQUENCIES = np.logspace(7, np.log10(40e9), 300)
IMAGINARY_WEIGHT = 0.3
SKIN_POLES = np.logspace(7, 12, 11)
DIELECTRIC_POLES = np.logspace(7, 11.5, 7)

CONDUCTORS = ("a1p", "a1n", "vp", "vn", "a2p", "a2n")
NEAR_PORTS = ("a1in_p", "a1in_n", "vin_p", "vin_n", "a2in_p", "a2in_n")
FAR_PORTS = ("a1out_p", "a1out_n", "vout_p", "vout_n", "a2out_p", "a2out_n")
PORTS = ("vin_p", "vin_n", "vout_p", "vout_n", "a1in_p", "a1in_n", "a1out_p", "a1out_n",
         "a2in_p", "a2in_n", "a2out_p", "a2out_n")


def permittivity(frequency):
    """Wideband Debye permittivity with Dk and tan delta set at the target frequency."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    omega_low, omega_high = 2 * np.pi * DEBYE_LOW, 2 * np.pi * DEBYE_HIGH
    spread = np.log(omega_high / omega_low)

    def shape(w):
        return np.log((omega_high + 1j * w) / (omega_low + 1j * w)) / spread

    reference = shape(2 * np.pi * TARGET_FREQUENCY)
    delta = DIELECTRIC_CONSTANT * LOSS_TANGENT / -reference.imag
    high = DIELECTRIC_CONSTANT - delta * reference.real
    return high + delta * shape(omega)


def vacuum_capacitance():
    """Maxwell capacitance matrix of the six conductors in vacuum, F/m."""
    phase_velocity = LIGHT_SPEED / np.sqrt(DIELECTRIC_CONSTANT)
    odd = 1 / (phase_velocity * ODD_IMPEDANCE * DIELECTRIC_CONSTANT)
    even = 1 / (phase_velocity * EVEN_IMPEDANCE * DIELECTRIC_CONSTANT)
    ground = even
    pair = (odd - even) / 2
    neighbour = NEIGHBOUR_COUPLING * ground

    mutual = np.zeros((6, 6))
    for first, second, value in ((0, 1, pair), (2, 3, pair), (4, 5, pair),
                                 (1, 2, neighbour), (3, 4, neighbour)):
        mutual[first, second] = mutual[second, first] = value
    return np.diag(ground + mutual.sum(axis=1)) - mutual


def inductance_matrix():
    """External inductance matrix, kept to neighbouring conductors, H/m."""
    full = np.linalg.inv(vacuum_capacitance()) / LIGHT_SPEED**2
    return np.triu(np.tril(full, 1), -1)


def skin_impedance(frequency, skin_resistance):
    """Internal impedance per metre, with equal resistance and reactance, R at 1 GHz given."""
    return skin_resistance * (1 + 1j) * np.sqrt(np.asarray(frequency, dtype=float) / 1e9)


def line_admittance(frequency, skin_resistance, length=LENGTH):
    """Twelve-port admittance of the bare line, near ends then far ends, conductor order."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * np.pi * frequency
    identity = np.eye(6)
    series = (DC_RESISTANCE + skin_impedance(frequency, skin_resistance))[:, None, None] * identity
    series = series + 1j * omega[:, None, None] * inductance_matrix()
    shunt = (1j * omega * permittivity(frequency))[:, None, None] * vacuum_capacitance()

    # MODES
    eigenvalues, modes = np.linalg.eig(series @ shunt)
    gamma = np.sqrt(eigenvalues)
    gamma = np.where(gamma.real < 0, -gamma, gamma)

    # The DC limit of gamma coth and gamma csch is 1/length, taken exactly where gamma vanishes.
    dc = np.abs(gamma * length) < 1e-9
    exponent = np.where(dc, 1.0, gamma * length)
    decay = np.exp(-2 * exponent)
    gamma_coth = np.where(dc, 1 / length, gamma * (1 + decay) / (1 - decay))
    gamma_csch = np.where(dc, 1 / length, gamma * 2 * np.exp(-exponent) / (1 - decay))

    def matrix_function(values):
        return modes @ (values[..., None] * np.linalg.inv(modes))

    series_inverse = np.linalg.inv(series)
    self_term = series_inverse @ matrix_function(gamma_coth)
    mutual_term = -series_inverse @ matrix_function(gamma_csch)

    admittance = np.empty((len(frequency), 12, 12), dtype=complex)
    admittance[:, :6, :6] = self_term
    admittance[:, :6, 6:] = mutual_term
    admittance[:, 6:, :6] = mutual_term
    admittance[:, 6:, 6:] = self_term
    return admittance


def port_order():
    conductor_ports = NEAR_PORTS + FAR_PORTS
    return [conductor_ports.index(port) for port in PORTS]


def channel_network(frequency, skin_resistance=None, pad_capacitance=PAD_CAPACITANCE):
    """Single-ended twelve-port network of the channel, ports in subckt order."""
    if skin_resistance is None:
        skin_resistance = fitted_skin_resistance()
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    admittance = line_admittance(frequency, skin_resistance)
    admittance += (2j * np.pi * frequency * pad_capacitance)[:, None, None] * np.eye(12)
    order = port_order()
    admittance = admittance[:, order][:, :, order]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           s=skrf.network.y2s(admittance, z0=REFERENCE_IMPEDANCE),
                           z0=REFERENCE_IMPEDANCE)
    network.port_names = list(PORTS)
    return network


def mixed_mode(network):
    """Mixed-mode copy: ports 0 to 5 are vin, vout, a1in, a1out, a2in, a2out differential."""
    mixed = network.copy()
    mixed.se2gmm(p=6)
    return mixed


def victim_loss_db(frequency, skin_resistance=None, pad_capacitance=0.0):
    network = channel_network(frequency, skin_resistance, pad_capacitance)
    return -20 * np.log10(np.abs(mixed_mode(network).s[:, 1, 0]))


@functools.lru_cache(maxsize=None)
def fitted_skin_resistance():
    """Skin resistance at 1 GHz, ohm/m, that gives the bare line its target loss."""
    def error(resistance):
        return victim_loss_db(TARGET_FREQUENCY, resistance)[0] - TARGET_LOSS_DB

    return brentq(error, 1.0, 1e5, xtol=1e-6)


# LADDER SYNTHESIS

def lumping_factor(frequency):
    """Ratio of line to ladder attenuation for a segment of electrical length theta.

    A lumped section attenuates by 1/sqrt(1 - (theta/2)^2) more than the line it stands for,
    so the loss branches are fitted to the line's loss times this factor."""
    theta = 2 * np.pi * np.asarray(frequency, dtype=float) * LENGTH / SEGMENTS
    theta *= np.sqrt(permittivity(frequency).real) / LIGHT_SPEED
    return np.sqrt(1 - (theta / 2) ** 2)


def skin_sections(skin_resistance):
    """Series R parallel L sections that give the skin loss of a segment, per metre."""
    omega = 2 * np.pi * FIT_FREQUENCIES
    tau = 1 / (2 * np.pi * SKIN_POLES)
    factor = lumping_factor(FIT_FREQUENCIES)
    target = skin_impedance(FIT_FREQUENCIES, skin_resistance) * factor - DC_RESISTANCE * (1 - factor)
    basis = (1j * omega[:, None] * tau) / (1 + 1j * omega[:, None] * tau)
    weight = 1 / np.abs(DC_RESISTANCE + target)[:, None]
    # Loss follows the real part, so the internal reactance is fitted with a lower weight.
    basis, target = basis * weight, target * weight[:, 0]
    resistance, _ = nnls(np.vstack([basis.real, IMAGINARY_WEIGHT * basis.imag]),
                         np.concatenate([target.real, IMAGINARY_WEIGHT * target.imag]))
    keep = resistance > 0
    return resistance[keep], resistance[keep] * tau[keep], SKIN_POLES[keep]


def dielectric_terms():
    """High-frequency permittivity and Debye terms (delta, tau) fitted to the dielectric."""
    omega = 2 * np.pi * FIT_FREQUENCIES
    tau = 1 / (2 * np.pi * DIELECTRIC_POLES)
    exact = permittivity(FIT_FREQUENCIES)
    target = exact.real + 1j * exact.imag * lumping_factor(FIT_FREQUENCIES)
    basis = np.hstack([np.ones((len(omega), 1)), 1 / (1 + 1j * omega[:, None] * tau)])
    real_weight = 1 / np.abs(target.real)[:, None]
    imaginary_weight = 1 / np.abs(target.imag)[:, None]
    solution, _ = nnls(np.vstack([basis.real * real_weight, basis.imag * imaginary_weight]),
                       np.concatenate([target.real * real_weight[:, 0], target.imag * imaginary_weight[:, 0]]))
    return solution[0], solution[1:], tau


def fitted_skin_impedance(frequency, skin_resistance):
    resistance, inductance, _ = skin_sections(skin_resistance)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)[:, None]
    return (resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)).sum(axis=1)


def fitted_permittivity(frequency):
    high, delta, tau = dielectric_terms()
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)[:, None]
    return high + (delta / (1 + 1j * omega * tau)).sum(axis=1)


def number(value):
    return f"{value:.6g}"


def capacitor_lines(name, first, second, capacitance, dielectric, comment=""):
    high, delta, tau = dielectric
    lines = [f"C{name} {first} {second} {number(capacitance * high)}" + comment]
    for index, (part, time) in enumerate(zip(delta, tau), start=1):
        if part <= 0:
            continue
        lines.append(f"C{name}_d{index} {first} {name}_d{index} {number(capacitance * part)}")
        lines.append(f"R{name}_d{index} {name}_d{index} {second} {number(time / (capacitance * part))}")
    return lines


def node(conductor, index):
    if index == 0:
        return NEAR_PORTS[conductor]
    if index == SEGMENTS:
        return FAR_PORTS[conductor]
    return f"{CONDUCTORS[conductor]}_{index}"


def ladder_netlist(skin_resistance=None):
    if skin_resistance is None:
        skin_resistance = fitted_skin_resistance()
    step = LENGTH / SEGMENTS
    capacitance = vacuum_capacitance()
    external = inductance_matrix()
    section_resistance, section_inductance, section_poles = skin_sections(skin_resistance)
    dielectric = dielectric_terms()
    ground = capacitance.sum(axis=1)
    neighbours = [(i, i + 1) for i in range(5)]

    lines = [
        "* Generated by channel/build.py, do not edit.",
        "* Rebuild with: python3 channel/build.py",
        ".subckt stripline " + " ".join(PORTS),
        "",
        "* PADS",
    ]
    for port in PORTS:
        lines.append(f"Cpad_{port} {port} 0 {{150f*cscale}}   $ pad and ESD, on die")

    for segment in range(1, SEGMENTS + 1):
        first = segment == 1
        lines += ["", f"* SEGMENT {segment}"]
        for conductor, label in enumerate(CONDUCTORS):
            start, end = node(conductor, segment - 1), node(conductor, segment)
            name = f"{label}_{segment}"
            comment = f"   $ {DC_RESISTANCE:g} ohm/m copper" if first else ""
            lines.append(f"R{name} {start} {name}_r {number(DC_RESISTANCE * step)}" + comment)
            comment = "   $ external inductance of the segment" if first else ""
            lines.append(f"L{name} {name}_r {name}_s1 {number(external[conductor, conductor] * step)}" + comment)
            for index, (resistance, inductance) in enumerate(zip(section_resistance, section_inductance), start=1):
                after = end if index == len(section_resistance) else f"{name}_s{index + 1}"
                comment = f"   $ skin section at {section_poles[index - 1] / 1e9:.3g} GHz" if first else ""
                lines.append(f"R{name}_s{index} {name}_s{index} {after} {number(resistance * step)}" + comment)
                lines.append(f"L{name}_s{index} {name}_s{index} {after} {number(inductance * step)}")
        for left, right in neighbours:
            coupling = external[left, right] / np.sqrt(external[left, left] * external[right, right])
            comment = "   $ mutual inductance of neighbours" if first and left == 0 else ""
            lines.append(f"K{CONDUCTORS[left]}_{CONDUCTORS[right]}_{segment} "
                         f"L{CONDUCTORS[left]}_{segment} L{CONDUCTORS[right]}_{segment} {number(coupling)}"
                         + comment)

    for index in range(SEGMENTS + 1):
        share = step / 2 if index in (0, SEGMENTS) else step
        lines += ["", f"* SHUNT {index}"]
        for conductor, label in enumerate(CONDUCTORS):
            comment = "   $ self capacitance, Debye branches for tan delta" if index == 0 and conductor == 0 else ""
            lines += capacitor_lines(f"{label}_{index}", node(conductor, index), "0",
                                     ground[conductor] * share, dielectric, comment)
        for left, right in neighbours:
            comment = "   $ mutual capacitance of neighbours" if index == 0 and left == 0 else ""
            lines += capacitor_lines(f"{CONDUCTORS[left]}_{CONDUCTORS[right]}_{index}",
                                     node(left, index), node(right, index),
                                     -capacitance[left, right] * share, dielectric, comment)

    lines += ["", ".ends stripline"]
    return "\n".join(lines) + "\n"


def write_netlist(path=NETLIST):
    Path(path).write_text(ladder_netlist())
    return Path(path)


# RESPONSES

class ChannelResponse(NamedTuple):
    time: np.ndarray
    victim: np.ndarray
    aggressor1: np.ndarray
    aggressor2: np.ndarray


def trapezoid_spectrum(frequency, bit_time, edge_time, delay):
    """Fourier transform of a unit pulse of one bit with linear edges starting at delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    spectrum = np.full(s.shape, bit_time, dtype=complex)
    nonzero = s != 0
    s = s[nonzero]
    spectrum[nonzero] = (1 - np.exp(-s * bit_time)) * (1 - np.exp(-s * edge_time)) / (s**2 * edge_time)
    return spectrum * np.exp(-2j * np.pi * np.asarray(frequency) * delay)


def channel_pulse(cscale=1.0, bit_time=62.5e-12, edge_time=15e-12, delay=20e-12,
                  time_step=0.5e-12, duration=2e-9, frequency_step=10e6, frequency_limit=200e9):
    """Far-end differential pulse of the victim and of each aggressor at the victim.

    The source is a differential pulse of 1 V open circuit behind 50 ohm a leg, and every
    other port is loaded by 50 ohm a leg, and the pulse begins at delay. Returns time and
    voltages on one time grid."""
    if not (bit_time > 0 and edge_time > 0 and edge_time <= bit_time and time_step > 0 and duration > 0):
        raise ValueError("bit_time, edge_time, time_step and duration must be positive, edge within the bit")
    frequency = np.arange(0, frequency_limit + frequency_step / 2, frequency_step)
    samples = int(round(1 / (frequency_step * time_step)))
    samples += samples % 2
    if samples // 2 + 1 < len(frequency):
        raise ValueError("time_step too coarse for the frequency limit")
    count = int(round(duration / time_step))
    if count > samples // 2:
        raise ValueError("duration must stay within half the period set by frequency_step")
    time = np.arange(count) * time_step

    mixed = mixed_mode(channel_network(frequency, pad_capacitance=PAD_CAPACITANCE * cscale))
    pulse = trapezoid_spectrum(frequency, bit_time, edge_time, delay)

    def far_end(transfer):
        spectrum = np.zeros(samples // 2 + 1, dtype=complex)
        spectrum[:len(frequency)] = transfer * pulse / 2
        return np.fft.irfft(spectrum, samples)[:count] * samples * frequency_step

    return ChannelResponse(time, far_end(mixed.s[:, 1, 0]), far_end(mixed.s[:, 1, 2]),
                           far_end(mixed.s[:, 1, 4]))


# LADDER SIMULATION

def run_ngspice(deck, run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "deck.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=run_dir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed in {run_dir}:\n{log[-2000:]}")
    return np.loadtxt(run_dir / "out.txt")


def bench(drive, analysis, cscale, netlist, source_ohms=REFERENCE_IMPEDANCE):
    """Deck with a differential drive of 1 V open circuit behind source_ohms a leg on one pair."""
    positive, negative = f"{drive}in_p", f"{drive}in_n"
    loads = "\n".join(f"Rload_{port} {port} 0 50" for port in PORTS if port not in (positive, negative))
    return "\n".join([
        "stripline ladder check",
        f".param cscale={cscale}",
        f".include {netlist}",
        "Xchannel vin_p vin_n vout_p vout_n a1in_p a1in_n a1out_p a1out_n a2in_p a2in_n a2out_p a2out_n stripline",
        f"Rsource_p source_p {positive} {source_ohms:g}",
        f"Rsource_n source_n {negative} {source_ohms:g}",
        loads,
        analysis,
        ".end",
    ]) + "\n"


def ladder_ac(run_dir, drive="v", cscale=1.0, netlist=NETLIST, points_per_decade=20, stop=24e9):
    """Frequency and far-end victim differential gain of the ladder, equal to SDD21."""
    analysis = "\n".join([
        "Vsource_p source_p 0 dc 0 ac 0.5",
        "Vsource_n source_n 0 dc 0 ac 0.5 180",
        ".control",
        "set num_threads=1",
        f"ac dec {points_per_decade} 10meg {stop:g}",
        "let gain = 2 * (v(vout_p) - v(vout_n))",
        "wrdata out.txt gain",
        ".endc",
    ])
    data = run_ngspice(bench(drive, analysis, cscale, Path(netlist).resolve()), run_dir)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def ladder_pulse(run_dir, drive="v", cscale=1.0, netlist=NETLIST, bit_time=62.5e-12, edge_time=15e-12,
                 delay=20e-12, time_step=0.5e-12, duration=2e-9, source_ohms=REFERENCE_IMPEDANCE):
    """Far-end victim differential voltage for a 1 V pulse on the driven pair, on a uniform grid."""
    flat = bit_time - edge_time
    analysis = "\n".join([
        f"Vsource_p source_p 0 pulse(0 0.5 {delay:g} {edge_time:g} {edge_time:g} {flat:g} 1)",
        f"Vsource_n source_n 0 pulse(0 -0.5 {delay:g} {edge_time:g} {edge_time:g} {flat:g} 1)",
        ".control",
        "set num_threads=1",
        f"tran {time_step:g} {duration:g} 0 {time_step:g}",
        "linearize",
        "let far = v(vout_p) - v(vout_n)",
        "wrdata out.txt far",
        ".endc",
    ])
    data = run_ngspice(bench(drive, analysis, cscale, Path(netlist).resolve(), source_ohms), run_dir)
    time = np.arange(int(round(duration / time_step))) * time_step
    return time, np.interp(time, data[:, 0], data[:, 1])


# SUMMARY

def summary():
    """Per-unit-length values at 8 GHz, loss and crosstalk of the fitted line, as named figures."""
    skin_resistance = fitted_skin_resistance()
    capacitance = vacuum_capacitance() * permittivity(TARGET_FREQUENCY).real
    external = inductance_matrix()
    frequency = np.array([1e9, 8e9, 24e9])
    resistance = DC_RESISTANCE + skin_impedance(frequency, skin_resistance).real
    conductance = 2 * np.pi * TARGET_FREQUENCY * -permittivity(TARGET_FREQUENCY).imag * vacuum_capacitance()
    bare = victim_loss_db(frequency)
    padded = victim_loss_db(frequency, pad_capacitance=PAD_CAPACITANCE)
    mixed = mixed_mode(channel_network(frequency))
    return {
        "skin_resistance_1ghz_ohm_per_m": skin_resistance,
        "resistance_1ghz_ohm_per_m": resistance[0],
        "resistance_8ghz_ohm_per_m": resistance[1],
        "resistance_24ghz_ohm_per_m": resistance[2],
        "self_inductance_nh_per_m": external[2, 2] * 1e9,
        "pair_mutual_inductance_nh_per_m": external[2, 3] * 1e9,
        "neighbour_mutual_inductance_nh_per_m": external[1, 2] * 1e9,
        "self_capacitance_pf_per_m": capacitance[2, 2] * 1e12,
        "pair_mutual_capacitance_pf_per_m": -capacitance[2, 3] * 1e12,
        "neighbour_mutual_capacitance_pf_per_m": -capacitance[1, 2] * 1e12,
        "self_conductance_8ghz_s_per_m": conductance[2, 2],
        "loss_1ghz_db": bare[0],
        "loss_8ghz_db": bare[1],
        "loss_24ghz_db": bare[2],
        "loss_with_pads_8ghz_db": padded[1],
        "loss_with_pads_24ghz_db": padded[2],
        "fext_a1_8ghz_db": 20 * np.log10(np.abs(mixed.s[1, 1, 2])),
        "next_a1_8ghz_db": 20 * np.log10(np.abs(mixed.s[1, 0, 2])),
    }


# PLOT

def plot(path, run_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run_dir = Path(run_dir)
    frequency, ladder = ladder_ac(run_dir / "ac")
    reference = mixed_mode(channel_network(frequency)).s[:, 1, 0]
    response = channel_pulse()
    time, ladder_time = ladder_pulse(run_dir / "tran")

    figure, (loss_axes, pulse_axes) = plt.subplots(1, 2, figsize=(7, 2.6), dpi=100)
    loss_axes.plot(frequency / 1e9, 20 * np.log10(np.abs(reference)), label="scikit-rf")
    loss_axes.plot(frequency / 1e9, 20 * np.log10(np.abs(ladder)), "--", label="ladder")
    loss_axes.set_xlabel("frequency (GHz)")
    loss_axes.set_ylabel("SDD21 (dB)")
    loss_axes.grid(True, alpha=0.3)
    loss_axes.legend(fontsize=7)

    pulse_axes.plot(response.time * 1e12, response.victim * 1e3, label="IFFT")
    pulse_axes.plot(time * 1e12, ladder_time * 1e3, "--", label="ladder")
    pulse_axes.plot(response.time * 1e12, (response.aggressor1 + response.aggressor2) * 1e3,
                    label="crosstalk, both pairs")
    pulse_axes.set_xlim(0, 800)
    pulse_axes.set_xlabel("time (ps)")
    pulse_axes.set_ylabel("far end (mV per V)")
    pulse_axes.grid(True, alpha=0.3)
    pulse_axes.legend(fontsize=7)

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="also write the loss and pulse plot to this PNG")
    parser.add_argument("--run-dir", default=None, help="scratch folder for the ngspice runs of the plot")
    arguments = parser.parse_args()

    write_netlist()
    for name, value in summary().items():
        print(f"{name} = {value:.4g}")
    if arguments.plot:
        run_dir = arguments.run_dir or tempfile.mkdtemp(prefix="stripline_")
        plot(arguments.plot, run_dir)


if __name__ == "__main__":
    main()
