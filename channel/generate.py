#!/usr/bin/env python3
# ------------------------------------------------------------------
# generate.py: coupled differential board trace model
# ------------------------------------------------------------------
"""Coupled stripline pair, its scikit-rf model and its ngspice netlist.

The trace is an edge-coupled stripline pair in an FR-4 class laminate.

    quantity                          value
    --------------------------------  ----------------------------
    trace width, copper thickness     0.100 mm, 17.5 um
    odd, even mode impedance          50.0 ohm, 58.0 ohm
    differential impedance            100.0 ohm
    relative permittivity at 1 GHz    3.80
    loss tangent at 1 GHz             0.020 (wideband Debye)
    DC resistance per trace           9.83 ohm/m
    skin effect onset                 20 MHz
    resistance per trace at 5 GHz     110 ohm/m
    delay per length                  6.50 ps/mm
    length (SDD21 -14.0 dB at 5 GHz)  511.1 mm
    delay at 1 GHz                    3.32 ns

The netlist takes the delay out as ideal lossless lines and puts the loss
into constant-resistance bridged-T sections fitted to the model. The sections
are matched to the odd mode, so the common mode loss is only approximate
(SCC21 0.6 dB low at 5 GHz).
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile

# one thread, so that the fit is repeatable and leaves the other cores free
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np
import scipy.optimize
import skrf

# ------------------------------------------------------------------
# Physical trace
# ------------------------------------------------------------------
SPEED_OF_LIGHT     = 299792458.0
COPPER_RESISTIVITY = 1.72e-8

TRACE_WIDTH        = 0.100e-3
TRACE_THICKNESS    = 17.5e-6
Z_ODD              = 50.0
Z_EVEN             = 58.0
EPSILON_REF        = 3.80
LOSS_TANGENT       = 0.020
FREQUENCY_REF      = 1.0e9
DEBYE_LOW          = 1.0e3
DEBYE_HIGH         = 1.0e12
SKIN_ONSET         = 20.0e6
R_DC               = COPPER_RESISTIVITY / (TRACE_WIDTH * TRACE_THICKNESS)

LOSS_TARGET_DB     = -14.0
FREQUENCY_TARGET   = 5.0e9
PORT_IMPEDANCE     = 50.0
TABLE_LENGTH_MM    = 511.1

# ------------------------------------------------------------------
# Netlist sections
# ------------------------------------------------------------------
SHELVES            = 6
LOW_PASS_ORDER     = 10
SECTIONS           = SHELVES + LOW_PASS_ORDER
FIT_HIGH           = 30.0e9
NETLIST_NAME       = "channel.spice"
NGSPICE            = "ngspice"


def permittivity(frequency):
    """Djordjevic-Sarkar permittivity, equal to EPSILON_REF and LOSS_TANGENT at FREQUENCY_REF."""
    def log_term(f):
        return np.log((DEBYE_HIGH + 1j * f) / (DEBYE_LOW + 1j * f))

    reference = log_term(FREQUENCY_REF)
    slope = LOSS_TANGENT * EPSILON_REF / -reference.imag
    epsilon_infinity = EPSILON_REF - slope * reference.real
    return epsilon_infinity + slope * log_term(np.asarray(frequency, dtype=float))


def internal_impedance(frequency):
    """Series impedance per metre of one trace from its metal, R growing as sqrt(f)."""
    return R_DC * np.sqrt(1.0 + 1j * np.asarray(frequency, dtype=float) / SKIN_ONSET)


def mode_line(frequency, z_mode):
    """Propagation constant and characteristic impedance of one propagation mode."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    velocity = SPEED_OF_LIGHT / np.sqrt(EPSILON_REF)
    inductance = z_mode / velocity
    capacitance_ref = 1.0 / (z_mode * velocity)

    series = 1j * omega * inductance + internal_impedance(frequency)
    shunt = 1j * omega * capacitance_ref * permittivity(frequency) / EPSILON_REF
    gamma = np.sqrt(series * shunt)
    z_characteristic = np.sqrt(series / shunt)
    return gamma, z_characteristic


def trace_network(frequency, length):
    """Four-port scikit-rf network, ports in_p, in_n, out_p, out_n, 50 ohm each."""
    freq = skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz")
    modes = []
    for z_mode in (Z_ODD, Z_EVEN):
        gamma, z_characteristic = mode_line(freq.f, z_mode)
        media = skrf.media.DefinedGammaZ0(freq, z0_port=PORT_IMPEDANCE,
                                          z0=z_characteristic, gamma=gamma)
        modes.append(media.line(length, unit="m").s)
    odd, even = modes

    s = np.zeros((len(freq.f), 4, 4), dtype=complex)
    for row in range(2):
        for column in range(2):
            same = (even[:, row, column] + odd[:, row, column]) / 2
            cross = (even[:, row, column] - odd[:, row, column]) / 2
            s[:, 2 * row, 2 * column] = same
            s[:, 2 * row + 1, 2 * column + 1] = same
            s[:, 2 * row, 2 * column + 1] = cross
            s[:, 2 * row + 1, 2 * column] = cross
    return skrf.Network(frequency=freq, s=s, z0=PORT_IMPEDANCE, name="channel")


def model_sdd21(frequency, length):
    """SDD21 of the model with 50 ohm per side terminations."""
    network = trace_network(frequency, length)
    network.se2gmm(p=2)
    return network.s[:, 1, 0]


def model_sdd21_dc(length):
    """SDD21 at DC, where the trace is its DC resistance alone."""
    return 2 * PORT_IMPEDANCE / (2 * PORT_IMPEDANCE + R_DC * length)


def solve_length(loss_db=LOSS_TARGET_DB):
    """Length giving exactly loss_db of SDD21 at FREQUENCY_TARGET."""
    def excess_db(length):
        return 20 * np.log10(abs(model_sdd21([FREQUENCY_TARGET], length)[0])) - loss_db
    # From 5 mm (0.14 dB), so a short board trace of half a dB solves too.
    return scipy.optimize.brentq(excess_db, 0.005, 2.0, xtol=1e-9)


# ------------------------------------------------------------------
# Netlist cascade in odd mode
# ------------------------------------------------------------------
def abcd_series(impedance):
    one = np.ones_like(impedance)
    return np.array([[one, impedance], [0 * one, one]]).transpose(2, 0, 1)


def abcd_line(frequency, z0, delay):
    theta = 2 * np.pi * frequency * delay
    return np.array([[np.cos(theta), 1j * z0 * np.sin(theta)],
                     [1j * np.sin(theta) / z0, np.cos(theta)]]).transpose(2, 0, 1)


def section_elements(pole, zero):
    """Bridged-T elements of one section, H = (1 + s/zero) / (1 + s/pole).

    A section without a zero has no bridging resistor and no shunt resistor."""
    r0 = PORT_IMPEDANCE
    bridge_inductance = r0 * (1 / pole - 1 / zero)
    bridge_resistance = r0 * (zero / pole - 1)
    shunt_resistance = r0 ** 2 / bridge_resistance
    shunt_capacitance = bridge_inductance / r0 ** 2
    return bridge_resistance, bridge_inductance, shunt_resistance, shunt_capacitance


def abcd_section(frequency, pole, zero):
    r_bridge, l_bridge, r_shunt, c_shunt = section_elements(pole, zero)
    s = 2j * np.pi * frequency
    y_bridge = 1 / r_bridge + 1 / (s * l_bridge)
    y_shunt = 1 / (r_shunt + 1 / (s * c_shunt))
    g0 = 1 / PORT_IMPEDANCE

    # middle node eliminated
    y_middle = 2 * g0 + y_shunt
    y11 = y_bridge + g0 - g0 * g0 / y_middle
    y12 = -y_bridge - g0 * g0 / y_middle
    return np.array([[-y11 / y12, -1 / y12],
                     [(y12 * y12 - y11 * y11) / y12, -y11 / y12]]).transpose(2, 0, 1)


def cascade_sdd21(frequency, poles, zeros, delay, end_resistance):
    """Odd-mode SDD21 of the netlist as written, 50 ohm per side."""
    frequency = np.asarray(frequency, dtype=float)
    half = len(poles) // 2
    chain = abcd_series(np.full(len(frequency), end_resistance, dtype=complex))
    for pole, zero in zip(poles[:half], zeros[:half]):
        chain = chain @ abcd_section(frequency, pole, zero)
    chain = chain @ abcd_line(frequency, Z_ODD, delay)
    for pole, zero in zip(poles[half:], zeros[half:]):
        chain = chain @ abcd_section(frequency, pole, zero)
    chain = chain @ abcd_series(np.full(len(frequency), end_resistance, dtype=complex))

    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    z = PORT_IMPEDANCE
    return 2 / (a + b / z + c * z + d)


def fit_sections(length):
    """Shelf poles and zeros, low-pass pole and delay matching the model.

    The sections are matched to the odd mode, so the cascade magnitude is the
    product of their own transfers. The magnitude is fitted alone, because the
    cascade is minimum phase like the line, and the delay then follows from
    the remaining phase."""
    frequency = np.geomspace(1e6, FIT_HIGH, 400)
    target = model_sdd21(frequency, length)
    end_resistance = R_DC * length / 2
    loss = -np.log(np.abs(target) / model_sdd21_dc(length))
    omega_squared = (2 * np.pi * frequency[:, None]) ** 2

    # weight by the magnitude, so the pulse band counts and the stop band still shows
    weight = np.abs(target) + 0.05

    def unpack(x):
        poles = np.exp(x[:SHELVES])
        return poles, poles * np.exp(x[SHELVES:2 * SHELVES]), np.exp(x[-1])

    def residual(x):
        poles, zeros, low_pass = unpack(x)
        fitted = 0.5 * np.sum(np.log1p(omega_squared / poles ** 2)
                              - np.log1p(omega_squared / zeros ** 2), axis=1)
        fitted += 0.5 * LOW_PASS_ORDER * np.log1p(omega_squared[:, 0] / low_pass ** 2)
        return (fitted - loss) * weight

    def jacobian(x):
        poles, zeros, low_pass = unpack(x)
        by_pole = -omega_squared / (poles ** 2 + omega_squared)
        by_zero = omega_squared / (zeros ** 2 + omega_squared)
        by_low_pass = -LOW_PASS_ORDER * omega_squared / (low_pass ** 2 + omega_squared)
        return np.concatenate([by_pole + by_zero, by_zero, by_low_pass], axis=1) * weight[:, None]

    start = np.concatenate([np.log(2 * np.pi * np.geomspace(5e6, 10e9, SHELVES)),
                            np.full(SHELVES, 0.5),
                            [np.log(2 * np.pi * 20e9)]])
    lower = np.concatenate([np.full(SHELVES, np.log(2 * np.pi * 1e5)), np.zeros(SHELVES),
                            [np.log(2 * np.pi * 1e9)]])
    upper = np.concatenate([np.full(SHELVES, np.log(2 * np.pi * 1e11)), np.full(SHELVES, 12.0),
                            [np.log(2 * np.pi * 1e12)]])
    result = scipy.optimize.least_squares(residual, start, jac=jacobian, bounds=(lower, upper),
                                          method="trf", max_nfev=3000)
    if not result.success:
        raise RuntimeError(f"section fit failed: {result.message}")
    poles, zeros, low_pass = unpack(result.x)
    order = np.argsort(poles)
    poles = np.concatenate([poles[order], np.full(LOW_PASS_ORDER, low_pass)])
    zeros = np.concatenate([zeros[order], np.full(LOW_PASS_ORDER, np.inf)])

    # delay from the phase left over, weighted like the pulse band
    phase_frequency = np.linspace(10e6, FIT_HIGH, 2000)
    model = model_sdd21(phase_frequency, length)
    cascade = cascade_sdd21(phase_frequency, poles, zeros, 0.0, end_resistance)
    phase = np.unwrap(np.angle(model / cascade))
    omega = 2 * np.pi * phase_frequency
    delay = -np.sum(np.abs(model) * phase * omega) / np.sum(np.abs(model) * omega ** 2)
    return poles, zeros, delay, end_resistance


# ------------------------------------------------------------------
# Netlist writer
# ------------------------------------------------------------------
def number(value):
    return f"{value:.6g}"


def netlist_text(length, loss_db=LOSS_TARGET_DB):
    poles, zeros, delay, end_resistance = fit_sections(length)
    z_between = 2.0 / (1.0 / Z_ODD - 1.0 / Z_EVEN)
    half = SECTIONS // 2

    rule = "* " + "-" * 66
    lines = [
        rule,
        f"* channel.spice: coupled differential board trace, {-loss_db:g} dB at 5 GHz",
        rule,
        "* Generated by channel/generate.py; do not edit, regenerate instead.",
        f"* length {length * 1e3:.1f} mm, delay {length / (SPEED_OF_LIGHT / np.sqrt(EPSILON_REF)) * 1e9:.3f} ns,"
        f" Z_diff {2 * Z_ODD:.1f} ohm, Z_even {Z_EVEN:.1f} ohm",
        "",
        ".subckt channel in_p in_n out_p out_n",
    ]

    for side in ("p", "n"):
        lines += ["", f"* end resistance, trace {side}",
                  f"Rend_in_{side}  in_{side}  a0_{side}  {number(end_resistance)}",
                  f"Rend_out_{side} b{SECTIONS}_{side} out_{side} {number(end_resistance)}"]

    for side in ("p", "n"):
        lines += ["", f"* loss sections, trace {side}"]
        for k, (pole, zero) in enumerate(zip(poles, zeros)):
            r_bridge, l_bridge, r_shunt, c_shunt = section_elements(pole, zero)
            if k < half:
                left, right = f"a{k}_{side}", f"a{k + 1}_{side}"
            else:
                left, right = f"b{k}_{side}", f"b{k + 1}_{side}"
            middle, shunt = f"m{k}_{side}", f"s{k}_{side}"
            lines += [
                f"Rt{k}a_{side} {left} {middle} {number(PORT_IMPEDANCE)}",
                f"Rt{k}b_{side} {middle} {right} {number(PORT_IMPEDANCE)}",
                f"Lb{k}_{side} {left} {right} {number(l_bridge)}",
            ]
            if np.isfinite(zero):
                lines += [
                    f"Rb{k}_{side} {left} {right} {number(r_bridge)}",
                    f"Rs{k}_{side} {middle} {shunt} {number(r_shunt)}",
                    f"Cs{k}_{side} {shunt} 0 {number(c_shunt)}",
                ]
            else:
                lines += [f"Cs{k}_{side} {middle} 0 {number(c_shunt)}"]

    # Three lossless lines of equal delay carry both modes exactly, because the
    # dielectric is homogeneous: one per trace to ground sets Z_even, and one
    # between the traces brings the odd mode down to Z_odd.
    lines += [
        "",
        "* lossless coupled pair",
        f"Tline_p a{half}_p 0 b{half}_p 0 z0={number(Z_EVEN)} td={number(delay)} rel=10",
        f"Tline_n a{half}_n 0 b{half}_n 0 z0={number(Z_EVEN)} td={number(delay)} rel=10",
        f"Tline_pn a{half}_p a{half}_n b{half}_p b{half}_n z0={number(z_between)} td={number(delay)} rel=10",
        "",
        ".ends channel",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------
# ngspice benches
# ------------------------------------------------------------------
def run_ngspice(deck_text, netlist_path, output_name):
    """Run one deck in a scratch folder, return the rows of its wrdata output."""
    netlist_path = os.path.abspath(netlist_path)
    if not os.path.isfile(netlist_path):
        raise FileNotFoundError(f"no netlist {netlist_path}")
    if shutil.which(NGSPICE) is None:
        raise RuntimeError("ngspice not found")

    with tempfile.TemporaryDirectory(prefix="channel_") as folder:
        deck = os.path.join(folder, "bench.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text.replace("NETLIST", netlist_path))
        run = subprocess.run([NGSPICE, "-b", deck], cwd=folder, capture_output=True, text=True)
        log = run.stdout + run.stderr
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed ({run.returncode}):\n{log}")
        for line in log.splitlines():
            lowered = line.lower()
            if "error" in lowered or "warning" in lowered or "unknown" in lowered:
                raise RuntimeError(f"ngspice reported: {line}\n{log}")
        output = os.path.join(folder, output_name)
        if not os.path.isfile(output):
            raise RuntimeError(f"ngspice wrote no {output_name}:\n{log}")
        with open(output) as handle:
            text = handle.read()

    try:
        rows = np.array([[float(field) for field in line.split()]
                         for line in text.splitlines() if line.strip()])
    except ValueError as error:
        raise RuntimeError(f"unreadable {output_name}: {error}") from error
    if rows.ndim != 2 or len(rows) == 0:
        raise RuntimeError(f"ngspice wrote no rows to {output_name}")
    return rows


AC_DECK = """channel AC, 50 ohm per side
.include NETLIST
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp in_p 50
Rsn sn in_n 50
Xchannel in_p in_n out_p out_n channel
Rlp out_p 0 50
Rln out_n 0 50
.control
set num_threads=1
ac lin {points} {start} {stop}
let sdd21 = 2*(v(out_p)-v(out_n))
wrdata sdd21.txt sdd21
.endc
.end
"""

PULSE_DECK = """channel single-bit pulse, 50 ohm per side
.include NETLIST
Vsp sp 0 pulse(0 0.5 {delay} 25p 25p 75p 1)
Vsn sn 0 pulse(0 -0.5 {delay} 25p 25p 75p 1)
Rsp sp in_p 50
Rsn sn in_n 50
Xchannel in_p in_n out_p out_n channel
Rlp out_p 0 50
Rln out_n 0 50
.control
set num_threads=1
tran 1p {stop} 0 1p
let vout = v(out_p)-v(out_n)
wrdata pulse.txt vout
.endc
.end
"""

PULSE_START = 100e-12
PULSE_STOP  = 12e-9


def netlist_ac(netlist_path, start=10e6, stop=20e9, points=2000):
    """ngspice AC SDD21 of a netlist with 50 ohm per side terminations."""
    rows = run_ngspice(AC_DECK.format(points=points, start=start, stop=stop),
                       netlist_path, "sdd21.txt")
    if rows.shape[1] != 3 or len(rows) != points:
        raise RuntimeError(f"unexpected AC output shape {rows.shape}")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def netlist_pulse(netlist_path, stop=PULSE_STOP):
    """ngspice differential output for a 1 V differential 100 ps source pulse."""
    rows = run_ngspice(PULSE_DECK.format(delay=PULSE_START, stop=stop), netlist_path, "pulse.txt")
    if rows.shape[1] != 2 or rows[-1, 0] < 0.99 * stop:
        raise RuntimeError(f"transient output incomplete, shape {rows.shape}")
    return rows[:, 0], rows[:, 1]


def source_pulse(time):
    """Differential source voltage, 1 V, 100 ps between 50 % points, 25 ps edges."""
    edge, flat = 25e-12, 75e-12
    t = np.asarray(time) - PULSE_START
    rising = np.clip(t / edge, 0, 1)
    falling = np.clip((t - edge - flat) / edge, 0, 1)
    return rising - falling


def model_pulse(length, step=1e-12, window=16.384e-9):
    """Pulse response from an FFT of the model SDD21, same source and load as the deck."""
    count = int(round(window / step))
    time = np.arange(count) * step
    spectrum = np.fft.rfft(source_pulse(time))
    frequency = np.fft.rfftfreq(count, step)

    response = np.zeros(len(frequency), dtype=complex)
    band = (frequency > 0) & (frequency <= 100e9)
    response[band] = model_sdd21(frequency[band], length)
    response[0] = model_sdd21_dc(length)

    # incident differential wave is half the source voltage
    return time, np.fft.irfft(spectrum * response / 2, count)


def cursors(time, voltage, peak_time, spacing=100e-12, before=2, after=10):
    """Samples at the given spacing around peak_time, pre-cursors first."""
    offsets = np.arange(-before, after + 1) * spacing
    wanted = peak_time + offsets
    if wanted[0] < time[0] or wanted[-1] > time[-1]:
        raise ValueError("cursor times outside the waveform")
    return np.interp(wanted, time, voltage)


def compare_pulse(reference_time, reference, measured_time, measured):
    """Worst cursor difference as a fraction of the reference peak."""
    peak_index = int(np.argmax(np.abs(reference)))
    peak_time = reference_time[peak_index]
    peak = reference[peak_index]
    wanted = cursors(reference_time, reference, peak_time)
    got = cursors(measured_time, measured, peak_time)
    return float(np.max(np.abs(got - wanted)) / abs(peak)), wanted, got


# ------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------
def plot_loss(netlist_path, length, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 20e9, 2000)
    model = model_sdd21(frequency, length)
    spice_frequency, spice = netlist_ac(netlist_path, 10e6, 20e9, 2000)
    at_target = model_sdd21([FREQUENCY_TARGET], length)[0]
    _, spice_near_target = netlist_ac(netlist_path, FREQUENCY_TARGET - 0.1e9, FREQUENCY_TARGET + 0.1e9, 3)

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.plot(frequency / 1e9, 20 * np.log10(np.abs(model)), color="black", linewidth=2.5,
              label="scikit-rf model")
    axes.plot(spice_frequency / 1e9, 20 * np.log10(np.abs(spice)), color="tab:orange",
              linewidth=1.0, linestyle="--", label="channel.spice, ngspice AC")
    axes.axvline(FREQUENCY_TARGET / 1e9, color="gray", linewidth=0.8)
    axes.plot([FREQUENCY_TARGET / 1e9], [20 * np.log10(abs(at_target))], "o", color="tab:red")
    axes.annotate(f"5 GHz: model {20 * np.log10(abs(at_target)):.2f} dB,"
                  f" netlist {20 * np.log10(abs(spice_near_target[1])):.2f} dB",
                  (FREQUENCY_TARGET / 1e9, 20 * np.log10(abs(at_target))),
                  xytext=(8, 8), textcoords="offset points")
    axes.set_xlim(0, 20)
    axes.set_ylim(-60, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title("channel SDD21, 50 ohm per side, channel model", fontsize=10)
    figure.text(0.99, 0.01, "made by channel/generate.py --plot", ha="right", va="bottom",
                fontsize=6, color="gray")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the channel netlist")
    parser.add_argument("--output-dir", default=os.path.dirname(os.path.abspath(__file__)))
    parser.add_argument("--plot", help="also draw SDD21 of model and netlist to this PNG")
    parser.add_argument("--loss-db", type=float, default=LOSS_TARGET_DB,
                        help="SDD21 at 5 GHz of a trace of other length, for runs outside sign-off")
    options = parser.parse_args(arguments)

    length = solve_length(options.loss_db)
    if options.loss_db == LOSS_TARGET_DB and abs(length * 1e3 - TABLE_LENGTH_MM) > 0.05:
        raise SystemExit(f"solved length {length * 1e3:.2f} mm differs from the table")

    os.makedirs(options.output_dir, exist_ok=True)
    netlist_path = os.path.join(options.output_dir, NETLIST_NAME)
    with open(netlist_path, "w") as handle:
        handle.write(netlist_text(length, options.loss_db))

    if options.plot:
        plot_loss(netlist_path, length, options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
