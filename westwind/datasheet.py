import argparse
import collections
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
BEGIN = ".. characteristics written by make datasheet from here"
END = ".. end of the characteristics written by make datasheet"
MODEL_BEGIN = ".. parameters written by make datasheet from here"
MODEL_END = ".. end of the parameters written by make datasheet"
MODEL_FIGURES = [
    ("fit_vtune_v", "VTUNE of the fit point (V)"), ("gm_pedestal_us", "gm_pedestal (uS)"),
    ("gm_slope_us_per_v", "gm_slope (uS/V)"), ("v_on_v", "v_on (V)"), ("v_soft_mv", "v_soft (mV)"),
    ("v_top_v", "v_top (V)"), ("bound_order", "bound_order"), ("gm_fit_us", "gm_fit (uS)"),
    ("gm_ratio", "gm_ratio"), ("v_lin_low_v", "linear range at 0.2 V (V)"),
    ("v_lin_fit_v", "linear range at the fit point (V)"), ("v_lin_high_v", "linear range at 0.9 V (V)"),
    ("c_i_pf", "c_i (pF)"), ("c_q_pf", "c_q (pF)"), ("phase_i_deg", "excess phase, I (deg)"),
    ("phase_q_deg", "excess phase, Q (deg)"), ("g_mid_us", "g_mid (uS)"), ("g_half_us", "g_half (uS)"),
    ("v_centre_mv", "v_centre (mV)"), ("v_width_mv", "v_width (mV)"), ("amp_ref_mv", "amp_ref (mV)"),
    ("det_gain", "det_gain"), ("agc_gm_us", "agc_gm (uS)"), ("r_zero_kohm", "r_zero (kOhm)"),
    ("c_agc_pf", "c_agc (pF)"), ("vtune_v", "VTUNE of the comparison (V)"),
    ("f_transistor_mhz", "transistors (MHz)"), ("f_model_mhz", "model (MHz)"), ("f_err_pct", "model_frequency (%)"),
    ("f_low_mhz", "model at 0.2 V (MHz)"), ("f_transistor_low_mhz", "transistors at 0.2 V (MHz)"),
    ("f_err_low_pct", "model error at 0.2 V (%)"), ("f_high_mhz", "model at 0.9 V (MHz)"),
    ("f_transistor_high_mhz", "transistors at 0.9 V (MHz)"), ("f_err_high_pct", "model error at 0.9 V (%)"),
]
BENCH_BEGIN = ".. bench figures written by make datasheet from here"
BENCH_END = ".. end of the bench figures written by make datasheet"
# figures that benches print without a row of their own, with the bench that prints them
BENCH_FIGURES = [
    ("osc", [("centre_i_mv", "Centre of OUTI at 2 MHz (mV)"), ("centre_q_mv", "Centre of OUTQ at 2 MHz (mV)"),
             ("idd_ua", "VDDA current at 2 MHz (uA)"), ("iref_ua", "VREF current while awake (uA)"),
             ("itune_ua", "Tuning current of one integrator at 2 MHz (uA)")]),
    ("supply", [("step_mv", "VDDA step (mV)"), ("pushing_pct_per_v", "Frequency pushing at 2 MHz (%/V)"),
                ("amp_change_pct", "Settled amplitude change (%)")]),
]
README_BEGIN = "<!-- results written by make datasheet from here -->"
README_END = "<!-- end of the results written by make datasheet -->"

# figure, limit, rows, format, source
CHARACTERISTICS = [
    ("Frequency at the VTUNE searched for 2 MHz", "1.9 to 2.1 MHz", ["function"], "{:.3f}", "extracted"),
    ("Frequency at VTUNE = 0.2 V", "at most 1.0 MHz", ["tune_low"], "{:.3f}", "extracted"),
    ("Frequency at VTUNE = 0.9 V", "at least 4.0 MHz", ["tune_high"], "{:.3f}", "extracted"),
    ("Peak of OUTI, OUTQ about VCM", "170 to 230 mV", ["amplitude_i", "amplitude_q"], "{:.1f}", "extracted"),
    ("Lowest to highest cycle peak, ten mismatch samples", "160 to 240 mV",
     ["amplitude_mismatch_min", "amplitude_mismatch_max"], "{:.1f}", "extracted"),
    ("THD of OUTI, OUTQ", "at most 1 %", ["thd_i", "thd_q"], "{:.2f}", "extracted"),
    ("I/Q phase error", "within 3 deg", ["phase_error"], "{:.2f}", "extracted"),
    ("Wake time from PD low, sequencer included", "at most 30 us", ["wake_time"], "{:.1f}", "extracted"),
    ("VDDA current at 2 MHz", "at most 500 uA", ["supply_current"], "{:.1f}", "extracted"),
    ("VDDA current in power-down", "at most 250 nA", ["powerdown_current"], "{:.1f}", "extracted"),
    ("The same with VDDD at 1.08 V, with VDDD absent", "at most 250 nA",
     ["powerdown_split_supplies", "powerdown_vddd_absent"], "{:.1f}", "extracted"),
    ("AGC overshoot after a 10 % VREF step at VTUNE = 0.5 V", "at most 25 %", ["agc_stability"], "{:.1f}",
     "extracted"),
    ("The same at VTUNE = 0.2 V, 0.9 V", "at most 25 %", ["agc_stability_low", "agc_stability_high"], "{:.1f}",
     "extracted"),
    ("Settled peak at VTUNE = 0.2 V, least to most", "170 to 230 mV",
     ["tune_low_amplitude_min", "tune_low_amplitude_max"], "{:.1f}", "extracted"),
    ("Settled peak at VTUNE = 0.9 V, least to most", "170 to 230 mV",
     ["tune_high_amplitude_min", "tune_high_amplitude_max"], "{:.1f}", "extracted"),
    ("Lowest cycle peak after a VTUNE step up, down", "at least 100 mV",
     ["vtune_step_up_min_peak", "vtune_step_down_min_peak"], "{:.1f}", "extracted"),
    ("Settling within 10 % after the step up, down", "at most 30 us",
     ["vtune_step_up_settle", "vtune_step_down_settle"], "{:.1f}", "extracted"),
    ("READY after settling, near 2 MHz, at 0.2 V, at 0.9 V", "at least 0 us",
     ["ready_after_settling", "ready_after_settling_low", "ready_after_settling_high"], "{:.1f}", "extracted"),
    ("Supplies ramped from zero, READY after settling, wake from the second ramp", "at least 0 us, at most 30 us",
     ["powerup_ready_after_settling", "powerup_wake_time"], "{:.1f}", "extracted"),
    ("VREF before VDDA: VDDA on 1 MOhm (mV), VREF current (uA)", "at most 100 mV, 1 uA",
     ["vref_first_vdda", "vref_first_current"], "{:.2g}", "extracted"),
    ("Reference start-up", "at most 3 us", ["reference_startup"], "{:.2f}", "schematic"),
    ("VDDA at which the macro may wake, and falls back", "0.95 to 1.05 V, 0.8 to 0.98 V",
     ["bias_ok_supply", "bias_ok_release"], "{:.3f}", "schematic"),
    ("Integrator VDS margin at full scale", "at least 50 mV",
     ["integrator_vds_margin", "integrator_vds_margin_low_supply"], "{:.1f}", "schematic"),
    ("Detector error at 2, 1 and 4 MHz", "within 5 %",
     ["detector_error", "detector_error_1mhz", "detector_error_4mhz"], "{:.1f}", "schematic"),
    ("Sequencer testbench failures, unknown outputs after reset", "0, 0", ["sequencer_bench", "sequencer_reset"],
     "{:.0f}", "Icarus"),
    ("Sequencer flow: violations, slack at the slow and fast corners (ns)", "0, at least 0, at least 0",
     ["sequencer_routed", "sequencer_slack_slow", "sequencer_slack_fast"], "{:.3g}", "routed layout"),
    ("Worst THD of either output, ten mismatch samples", "at most 1 %", ["thd_mismatch"], "{:.2f}", "extracted"),
    ("Settled peak at VTUNE = 0.2 V, ten mismatch samples", "160 to 240 mV",
     ["wake_low_amplitude_min", "wake_low_amplitude_max"], "{:.1f}", "extracted"),
    ("READY after settling at VTUNE = 0.2 V, ten mismatch samples", "at least 0 us",
     ["wake_low_ready_after_settling"], "{:.1f}", "extracted"),
    ("Wake time at VTUNE = 0.2 V, 0.9 V", "at most 30 us", ["tune_low_wake_time", "tune_high_wake_time"], "{:.1f}",
     "extracted"),
    ("Tuning current when the clamps open against settled, VTUNE = 0.2 V", "within 10 %",
     ["tuning_current_at_release"], "{:+.3f}", "schematic"),
    ("Envelope drift over the last 5 us, near 2 MHz, at 0.2 V, at 0.9 V", "within 1 %",
     ["amplitude_settled", "tune_low_settled", "tune_high_settled"], "{:+.2f}", "extracted"),
    ("Settled amplitude change after a 100 mV VDDA step", "within 2 %", ["supply_amplitude"], "{:+.2f}",
     "extracted"),
    ("Model against transistors at 2 MHz", "within 3 %", ["model_frequency"], "{:+.2f}", "model"),
    ("Model against transistors at VTUNE = 0.2 V, 0.9 V", "within 3 %",
     ["model_frequency_low", "model_frequency_high"], "{:+.2f}", "model"),
    ("Model frequency at VTUNE = 0.2 V, 0.9 V", "at most 1.0, at least 4.0 MHz",
     ["model_tune_low", "model_tune_high"], "{:.3f}", "model"),
]


class DatasheetError(Exception):
    pass


def read_values(path):
    values = collections.defaultdict(lambda: collections.defaultdict(list))
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                corner = record["where"].split()[0]
                values[record["row"]][corner].append(float(record["value"]))
            except (KeyError, IndexError, ValueError):
                raise DatasheetError(f"{path}: unreadable record {record}") from None
    return values


def cell(values, rows, corner, style):
    if rows[0].endswith("_min") and rows[1:] == [rows[0][:-4] + "_max"]:
        low, high = values[rows[0]].get(corner), values[rows[1]].get(corner)
        if not low and not high:
            return ""
        if not low or not high:
            raise DatasheetError(f"{rows[0][:-4]}: one end only at {corner}")
        return f"{style.format(min(low))} to {style.format(max(high))}"
    found = []
    for row in rows:
        figures = values[row].get(corner)
        if figures:
            found.append(style.format(figures[0]) if len(figures) == 1
                         else f"{style.format(min(figures))} to {style.format(max(figures))}")
    return ", ".join(found)


def table(values):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 32 16 10 10 10 10 10 8", "",
             "   * - Characteristic", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Source"]
    for name, limit, rows, style, source in CHARACTERISTICS:
        cells = [cell(values, rows, corner, style) for corner in CORNERS]
        if not any(cells):
            raise DatasheetError(f"no figure for {', '.join(rows)}")
        lines += [f"   * - {name}", f"     - {limit}"] + [f"     - {text}" for text in cells] + [f"     - {source}"]
    return "\n".join(lines)


def markdown(values):
    lines = [f"| Characteristic | Limit | {' | '.join(CORNERS)} | Source |", "|---" * (len(CORNERS) + 3) + "|"]
    for name, limit, rows, style, source in CHARACTERISTICS:
        cells = [cell(values, rows, corner, style) for corner in CORNERS]
        lines.append(f"| {name} | {limit} | {' | '.join(cells)} | {source} |")
    return "\n".join(lines)


def printed_figures(runs, wanted):
    """Figures that a command bench printed at each corner, from its command.log."""
    found = {}
    for corner in CORNERS:
        log = runs / corner / "command.log"
        figures = {}
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                continue
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise DatasheetError(f"{log}: no {', '.join(missing)}")
        found[corner] = figures
    return found


def figure_table(runs, named, style="{:.4g}"):
    found = printed_figures(runs, [name for name, _ in named])
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"] + [f"     - {corner}" for corner in CORNERS]
    for name, label in named:
        lines += [f"   * - {label}"] + [f"     - {style.format(found[corner][name])}" for corner in CORNERS]
    return "\n".join(lines)


def model_parameters(runs):
    return figure_table(runs, MODEL_FIGURES)


def write_section(path, body, begin, end):
    text = path.read_text()
    start, stop = text.find(begin), text.find(end)
    if start < 0 or stop < start:
        raise DatasheetError(f"{path}: no section between '{begin}' and '{end}'")
    path.write_text(f"{text[:start]}{begin}\n\n{body}\n\n{text[stop:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m westwind.datasheet")
    parser.add_argument("values", type=Path, help="spec/values.csv of a whole signoff run")
    parser.add_argument("--rst", type=Path, required=True)
    parser.add_argument("--readme", type=Path)
    parser.add_argument("--model-runs", type=Path, help="spec/model of the same run")
    parser.add_argument("--model-rst", type=Path)
    parser.add_argument("--bench-runs", type=Path, help="spec of the same run, holding one folder a bench")
    arguments = parser.parse_args(argv)
    try:
        values = read_values(arguments.values)
        write_section(arguments.rst, table(values), BEGIN, END)
        if arguments.readme:
            write_section(arguments.readme, markdown(values), README_BEGIN, README_END)
        if arguments.bench_runs:
            body = "\n\n".join(figure_table(arguments.bench_runs / bench, named, "{:.1f}") for bench, named in BENCH_FIGURES)
            write_section(arguments.rst, body, BENCH_BEGIN, BENCH_END)
        if arguments.model_runs and arguments.model_rst:
            write_section(arguments.model_rst, model_parameters(arguments.model_runs), MODEL_BEGIN, MODEL_END)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
