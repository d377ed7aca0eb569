import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

PA = 1e-12
PF = 1e-12
MV = 1e-3

# specified amplitude and the agc loop crossover
AMPLITUDE = 0.2
AGC_BANDWIDTH = 90e3
OFFSETS = (10e3, 100e3, 1e6)
BAND = (1e3, 1e6)
THERMAL_RATIO = (0.9, 1.1)

COMMAND = "signoff sim sweeps/noise.toml noise --corner tt --schematic --samples 0"
BEGIN = ".. figures written by make noise from here"
END = ".. end of the figures written by make noise"

SOURCES = ("int", "reg", "node")
NODES = ("i", "q")
DENSITY_POINTS = ("10k", "100k", "1meg", "2meg", "3meg")
OPERATING = ("itune_ua", "vagc_steer_mv", "temp_k", "gm_us", "g_int_us", "g_reg_us", "g_net_us", "c_node_pf", "f0_mhz")
RESISTORS = ("r_ppd_ohm", "rppd_noise_ratio", "r_high_ohm", "rhigh_noise_ratio")
REQUIRED = OPERATING + RESISTORS + tuple(
    f"{source}_{node}_{point}_pa" for source in SOURCES for node in NODES for point in DENSITY_POINTS
)

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) =(.*)$")


class NoiseError(Exception):
    pass


def number(name, value, zero_allowed=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero_allowed):
        raise NoiseError(f"{name}: {value} is out of range")
    return value


def tank_coefficient(density_i, density_q, capacitance, amplitude):
    density_i = number("density", density_i, zero_allowed=True)
    density_q = number("density", density_q, zero_allowed=True)
    capacitance = number("capacitance", capacitance)
    amplitude = number("amplitude", amplitude)
    if density_i + density_q == 0:
        raise NoiseError("both node densities are zero")

    # L(df) = (S_I + S_Q) / (4 C^2 A^2 (2 pi df)^2) = k / df^2
    return (density_i + density_q) / (4 * capacitance**2 * amplitude**2 * (2 * math.pi) ** 2)


def phase_noise(density_i, density_q, capacitance, amplitude, offset):
    k = tank_coefficient(density_i, density_q, capacitance, amplitude)
    offset = number("offset", offset)
    return k / offset**2


def amplitude_noise(density_i, density_q, capacitance, amplitude, agc_bandwidth, offset):
    k = tank_coefficient(density_i, density_q, capacitance, amplitude)
    offset = number("offset", offset)
    agc_bandwidth = number("agc bandwidth", agc_bandwidth)

    # L_AM(df) = k / (df^2 + f_agc^2)
    return k / (offset**2 + agc_bandwidth**2)


def node_noise_rms(density_i, density_q, capacitance, amplitude, agc_bandwidth, low, high):
    k = tank_coefficient(density_i, density_q, capacitance, amplitude)
    agc_bandwidth = number("agc bandwidth", agc_bandwidth)
    low = number("band edge", low)
    high = number("band edge", high)
    if high <= low:
        raise NoiseError(f"band {low} to {high} Hz is empty")

    # v^2 = A^2 * integral over [low, high] of (L_PM + L_AM)
    phase = k * (1 / low - 1 / high)
    magnitude = k / agc_bandwidth * (math.atan(high / agc_bandwidth) - math.atan(low / agc_bandwidth))
    return amplitude * math.sqrt(phase + magnitude)


def db(ratio):
    return 10 * math.log10(ratio)


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        if name in figures:
            raise NoiseError(f"{path}: {name} printed twice")
        try:
            figures[name] = float(text)
        except ValueError:
            raise NoiseError(f"{path}: {name} is garbled ({text!r})") from None
        if not math.isfinite(figures[name]):
            raise NoiseError(f"{path}: {name} is {text}")
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")

    # without the resistors' thermal noise the densities would read low
    for name in ("rppd_noise_ratio", "rhigh_noise_ratio"):
        if not THERMAL_RATIO[0] <= figures[name] <= THERMAL_RATIO[1]:
            raise NoiseError(f"{path}: {name} = {figures[name]:g}, so .noise does not see the poly resistors' thermal noise")
    return figures


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path}: no variable list")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None

    names = [line.split()[1] for line in lines[index + 1 : index + 1 + count] if len(line.split()) >= 2]
    if len(names) != count or lines[index + 1 + count].strip() != "Values:":
        raise NoiseError(f"{path}: variable list does not match its count")

    tokens = " ".join(lines[index + 2 + count :]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    try:
        values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path}: garbled values") from None
    return names, values


def check_contributions(path):
    names, values = read_raw(path)
    columns = [k for k, name in enumerate(names) if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not columns:
        raise NoiseError(f"{path}: no device contributions")
    shares = values[:, columns]
    bad = sorted({names[columns[k]] for k in np.nonzero(~np.isfinite(shares) | (shares < 0))[1]})
    if bad:
        raise NoiseError(f"{path}: negative or undefined noise from {', '.join(bad[:5])}")
    return len(columns)


def estimate(figures, amplitude=AMPLITUDE, agc_bandwidth=AGC_BANDWIDTH):
    density_i = (figures["node_i_2meg_pa"] * PA) ** 2
    density_q = (figures["node_q_2meg_pa"] * PA) ** 2
    capacitance = figures["c_node_pf"] * PF
    result = {}
    for offset in OFFSETS:
        label = f"{offset / 1e3:g}k" if offset < 1e6 else f"{offset / 1e6:g}meg"
        phase = phase_noise(density_i, density_q, capacitance, amplitude, offset)
        magnitude = amplitude_noise(density_i, density_q, capacitance, amplitude, agc_bandwidth, offset)
        result[f"pm_{label}_dbc"] = db(phase)
        result[f"am_{label}_dbc"] = db(magnitude)
        result[f"l_{label}_dbc"] = db(phase + magnitude)
    rms = node_noise_rms(density_i, density_q, capacitance, amplitude, agc_bandwidth, *BAND)
    result["node_noise_mv"] = rms / MV
    result["node_noise_dbc"] = db(rms**2 / (amplitude**2 / 2))
    return result


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


def section(figures, result, contributions):
    f = figures
    lines = [
        f"Generated by ``make noise`` (westwind/noise.py) from ``{COMMAND}``: the schematic at tt "
        f"({f['temp_k'] - 273.15:.0f} C), no mismatch, estimated wire loads. "
        f"{contributions} device contributions at 1 to 3 MHz were read, and none was negative or undefined.",
        "",
    ]
    lines += table(
        ["Operating point near 2 MHz", "Value"],
        [
            ["Tuning current", f"{f['itune_ua']:.2f} uA"],
            ["vagc - vagcref_rc, held", f"{f['vagc_steer_mv']:.1f} mV"],
            ["Integrator Gm at 2 MHz", f"{f['gm_us']:.1f} uS"],
            ["Node capacitance C, 1 pF load included", f"{f['c_node_pf']:.2f} pF"],
            ["Gm/(2 pi C)", f"{f['f0_mhz']:.3f} MHz"],
            ["Conductance at OUTI (integrator port, regenerative OTA, node)", f"{f['g_int_us']:.2f}, {f['g_reg_us']:.2f}, {f['g_net_us']:.2f} uS"],
        ],
    )
    lines.append("")
    rows = []
    for source, title in zip(SOURCES, ("Integrator OTA", "Regenerative OTA", "Node total")):
        for node in NODES:
            rows.append(
                [f"{title}, OUT{node.upper()}"] + [f"{f[f'{source}_{node}_{point}_pa']:.2f}" for point in DENSITY_POINTS]
            )
    lines += table(["Noise current (pA/rtHz)", "10 kHz", "100 kHz", "1 MHz", "2 MHz", "3 MHz"], rows)
    lines.append("")
    lines += table(
        ["Resistor alone", "R at 2 MHz", "Density over 4kTR"],
        [
            ["rppd, 1 by 36 um", f"{f['r_ppd_ohm'] / 1e3:.2f} kOhm", f"{f['rppd_noise_ratio']:.3f}"],
            ["rhigh, 0.5 by 36 um", f"{f['r_high_ohm'] / 1e3:.1f} kOhm", f"{f['rhigh_noise_ratio']:.3f}"],
        ],
    )
    lines.append("")
    rows = []
    for offset in OFFSETS:
        label = f"{offset / 1e3:g}k" if offset < 1e6 else f"{offset / 1e6:g}meg"
        name = f"{offset / 1e3:g} kHz" if offset < 1e6 else f"{offset / 1e6:g} MHz"
        rows.append([name] + [f"{result[f'{kind}_{label}_dbc']:.1f}" for kind in ("pm", "am", "l")])
    lines += table(["Offset", "Phase (dBc/Hz)", "Amplitude (dBc/Hz)", "Sum (dBc/Hz)"], rows)
    lines.append("")
    lines.append(
        f"The noise voltage at one node in {BAND[0] / 1e3:g} kHz to {BAND[1] / 1e6:g} MHz from the carrier, both sidebands, "
        f"is {result['node_noise_mv']:.2f} mV rms ({result['node_noise_dbc']:.1f} dBc)."
    )
    return lines


def write_section(path, lines):
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    start, stop = text.find(BEGIN), text.find(END)
    if start < 0 or stop < start:
        raise NoiseError(f"{path}: no section between '{BEGIN}' and '{END}'")
    body = "\n".join(lines)
    path.write_text(f"{text[:start]}{BEGIN}\n\n{body}\n\n{text[stop:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m westwind.noise")
    parser.add_argument("run", help="run folder of the noise bench")
    parser.add_argument("--rst", help="document whose generated section is rewritten")
    args = parser.parse_args(argv)

    run = Path(args.run)
    try:
        figures = read_figures(run / "run.log")
        contributions = sum(check_contributions(run / name) for name in ("contributions_i.raw", "contributions_q.raw"))
        result = estimate(figures)
        if args.rst:
            write_section(args.rst, section(figures, result, contributions))
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"contributions_checked = {contributions}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
