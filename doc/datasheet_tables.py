"""Tables of the datasheet, from the spec/values.csv of the sign-off runs and the figure lines of the model's records."""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.figures import read_figures as figure_lines  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
EXTREMES = ["tt", "ss_cold", "ff_hot"]
LEVELS = [25, 20, 15, 10, 5, 0]
LOGIC_ROWS = ["logic_bench", "logic_reset", "logic_setup", "logic_hold", "logic_route"]

# rows with a figure of the filter with the model, from model_agree or model_iip3
MODEL_FIGURES = {
    "cutoff": ("model_agree", "model_f3db_mhz"),
    "ripple": ("model_agree", "model_ripple_db"),
    "rejection_20m": ("model_agree", "model_rej20_db"),
    "rejection_40m": ("model_agree", "model_rej40_db"),
    "iip3": ("model_iip3", "iip3_dbv_at_minus10"),
    "iip3_19dbv": ("model_iip3", "iip3_dbv_at_minus10"),
    "model_cutoff": ("model_agree", "cutoff_error_pct"),
}

FIT = [
    ("transistor_f3db_mhz", "cutoff on transistors (MHz)"),
    ("model_f3db_mhz", "cutoff with the model (MHz)"),
    ("cutoff_error_pct", "difference (%)"),
    ("code", "code"),
    ("fit_gain_db", "open-circuit gain (dB)"),
    ("fit_pole1_mhz", "first pole (MHz)"),
    ("fit_pole2_mhz", "second pole (MHz)"),
    ("fit_zero_mhz", "feedforward zero (MHz)"),
    ("fit_rout_ohm", "output resistance (ohm)"),
    ("fit_cin_pf", "input capacitance (pF)"),
    ("fit_cgd_ff", "gate-drain capacitance (fF)"),
    ("fit_swing_v", "differential swing limit (V)"),
    ("fit_cubic", "cubic term (1/V2)"),
    ("fit_idd_ma", "supply current (mA)"),
]


class TableError(Exception):
    pass


def read_values(path):
    """Rows of a run's spec/values.csv as (row, where, value, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv")
        values = []
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: value {record['value']!r} of {record['row']} is not a number") from None
            values.append((record["row"], record["where"], value, record["netlist"]))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_figures(path):
    """The 'name = number' lines of a run's log."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        return figure_lines(path.read_text())
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None


def figure(figures, name, path):
    if name not in figures or not math.isfinite(figures[name]):
        raise TableError(f"{path}: no figure {name}")
    return figures[name]


def margin(value, spec):
    """How far a value lies inside its limits, negative outside; the larger absolute value with no limit."""
    sides = [value - spec["min"]] if "min" in spec else []
    sides += [spec["max"] - value] if "max" in spec else []
    return min(sides) if sides else -abs(value)


def worst(values, spec):
    """The value nearest to its limits, with where it was found."""
    if not values:
        return None
    return min(values, key=lambda item: margin(item[0], spec))


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"{spec['min']:g}{unit} or more"
    if "max" in spec and spec["max"] == 0 and not unit:
        return "0"
    if "max" in spec:
        return f"{spec['max']:g}{unit} or less"
    return "none"


def number(value):
    if value is None:
        return ""
    if value == round(value) and abs(value) < 1000:
        return str(int(value))
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def cell(found):
    return "" if found is None else f"{number(found[0])} ({found[1]})"


def table(header, rows):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return "\n".join(lines) + "\n"


def section(title, sentence, body):
    return f"{title}\n{'-' * len(title)}\n\n{sentence}\n\n{body}\n"


def spec_rows(limits, extracted, schematic, model):
    by_row = {}
    for name, source in (("extracted", extracted), ("schematic", schematic)):
        for row, where, value, _ in source:
            by_row.setdefault((name, row), []).append((value, where))
    rows = []
    for spec in limits["spec"]:
        name = spec["name"]
        if name in LOGIC_ROWS:
            continue
        model_values = model.get(name)
        stretch = spec.get("stretch") and "stretch" not in spec["about"]
        rows.append([spec["about"] + (" (stretch)" if stretch else ""), limit_text(spec),
                     cell(worst(model_values, spec)) if model_values else "",
                     cell(worst(by_row.get(("schematic", name), []), spec)),
                     cell(worst(by_row.get(("extracted", name), []), spec))])
    return table(["Row", "Limit", "Model", "Schematic", "Extracted"], rows)


def corner_rows(limits, extracted):
    rows = []
    for spec in limits["spec"]:
        found = {corner: [(value, where) for row, where, value, _ in extracted
                          if row == spec["name"] and where.split()[0].rstrip(",") == corner and "sample" not in where]
                 for corner in CORNERS}
        if sum(len(items) for items in found.values()) < 2:
            continue
        entries = [number(worst(found[corner], spec)[0]) if found[corner] else "" for corner in CORNERS]
        rows.append([spec["about"], *entries])
    return table(["Row", *CORNERS], rows)


def logic_rows(limits, extracted):
    rows = []
    for spec in limits["spec"]:
        if spec["name"] in LOGIC_ROWS:
            values = [value for row, _, value, _ in extracted if row == spec["name"]]
            if not values:
                raise TableError(f"no figure for row {spec['name']}")
            rows.append([spec["about"], limit_text(spec), number(values[0])])
    return table(["Row", "Limit", "Figure"], rows)


def records(folder, bench):
    return {corner: read_figures(Path(folder) / "spec" / bench / corner / "command.log") for corner in CORNERS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default="signoff/boclin.limits.toml")
    parser.add_argument("--extracted", default="build/signoff/boclin", help="out folder of signoff run signoff/boclin.toml")
    parser.add_argument("--schematic", default="build/schematic", help="out folder of make schematic")
    parser.add_argument("--records", default="build/model_records", help="out folder of make model-records")
    parser.add_argument("--extras", default="build/datasheet", help="out folder of make datasheet")
    parser.add_argument("--fault", default="build/model_fault/run", help="out folder of make model-fault")
    arguments = parser.parse_args(argv)
    try:
        print(tables(arguments), end="")
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


def tables(arguments):
    limits = tomllib.loads(Path(arguments.limits).read_text())
    extracted = read_values(Path(arguments.extracted) / "spec/values.csv")
    schematic = read_values(Path(arguments.schematic) / "spec/values.csv")
    agree = records(arguments.records, "model_agree")
    sweep = records(arguments.records, "model_sweep")
    delay = records(arguments.records, "model_delay")
    iip3 = records(arguments.records, "model_iip3")
    model = {}
    for row, (bench, name) in MODEL_FIGURES.items():
        source = agree if bench == "model_agree" else iip3
        model[row] = [(figure(source[corner], name, f"{bench}/{corner}"), corner) for corner in CORNERS]
    out = [".. generated by doc/datasheet_tables.py from the runs named in each section, do not edit\n\n"]

    out.append(section("Specification rows", (
        "The model column is the filter with the op-amp macromodel at each corner (``make model-records``), the "
        "schematic column is ``make schematic`` with the op-amp's schematic, and the extracted column is "
        "``signoff run signoff/boclin.toml`` with the drawn op-amp extracted in all five positions. Each entry is "
        "the worst over the corners, codes and samples of its row, with where it was found. The bias, banks and "
        "resistors are schematics in both transistor columns."), spec_rows(limits, extracted, schematic, model)))

    out.append(section("Corners", (
        "The worst figure of each row at each corner, from ``signoff run signoff/boclin.toml`` (extracted op-amp)."),
        corner_rows(limits, extracted)))

    out.append(section("Logic", (
        "From ``signoff run signoff/boclin.toml``: logic_bench runs the register's testbenches in Icarus and "
        "logic_flow takes it through the kit's OpenROAD flow at its slow and fast corners."), logic_rows(limits, extracted)))

    rows = []
    for code in range(32):
        rows.append([str(code), *[number(figure(sweep[corner], f"cutoff_mhz_{code}", f"model_sweep/{corner}")) for corner in CORNERS]])
    rows.append(["chosen", *[str(int(figure(sweep[corner], "code", f"model_sweep/{corner}"))) for corner in CORNERS]])
    out.append(section("Code tuning", (
        "-3 dB cutoff in MHz at each code, from the model (``make model-records``, bench model_sweep). The last "
        "line is the code whose cutoff lies nearest 10 MHz."), table(["Code", *CORNERS], rows)))

    rows = []
    for corner in CORNERS:
        figures = delay[corner]
        rows.append([corner, *[number(figure(figures, name, f"model_delay/{corner}")) for name in
                               ("code", "f3db_mhz", "delay_1m_ns", "delay_peak_ns", "delay_variation_ns", "delay_ripple_band_ns")]])
    out.append(section("Group delay", (
        "From the model at the code that its own search chose (``make model-records``, bench model_delay). The "
        "variation is the peak less the least delay from 100 kHz to the cutoff, and the last column is the same "
        "from 100 kHz to 0.8 of the cutoff."), table(["Corner", "Code", "Cutoff (MHz)", "At 1 MHz (ns)", "Peak (ns)",
                                                    "Variation (ns)", "Variation to 0.8 fc (ns)"], rows)))

    rows = []
    for level in LEVELS:
        rows.append([f"-{level}" if level else "0",
                     *[number(figure(iip3[corner], f"iip3_dbv_at_minus{level}", f"model_iip3/{corner}")) for corner in CORNERS]])
    out.append(section("IIP3 against level", (
        "Out-of-band IIP3 in dBV for tones at 20 and 41 MHz of the level given each, IM3 at 1 MHz, from the model "
        "(``make model-records``, bench model_iip3). At 0 dBV the two tones reach 2.8 V peak together, past the "
        "differential swing of 1.2 to 1.8 V fitted for the model's op-amp, and the figure there falls off: it marks where the "
        "filter leaves its weakly nonlinear range rather than an intercept."), table(["Tone level (dBV)", *CORNERS], rows)))

    rows = [[label, *[number(figure(agree[corner], name, f"model_agree/{corner}")) for corner in CORNERS]] for name, label in FIT]
    out.append(section("Model parameters", (
        "Fitted at each corner from the worst-loaded integrator with the extracted op-amp (``make model-records``, "
        "bench model_agree), with the cutoff of the filter on transistors and with the model at the same code."),
        table(["Parameter", *CORNERS], rows)))

    rows = []
    for corner in EXTREMES:
        psrr = read_figures(Path(arguments.extras) / "corners/spec/filter_psrr" / corner / "run.log")
        hd3 = read_figures(Path(arguments.extras) / "corners/spec/filter_hd3" / corner / "post.log")
        rows.append([corner, number(figure(psrr, "code", "filter_psrr")), number(figure(psrr, "psrr_db", "filter_psrr")),
                     number(figure(psrr, "psrr_cm_db", "filter_psrr")), number(figure(hd3, "hd3_dbc", "filter_hd3")),
                     number(figure(hd3, "hd2_dbc", "filter_hd3"))])
    samples = sorted(Path(arguments.extras, "samples/spec/filter_psrr").glob("tt_sample_*/run.log"))
    if not samples:
        raise TableError("no mismatch samples of filter_psrr")
    worst_psrr = min(figure(read_figures(path), "psrr_db", str(path)) for path in samples)
    rows.append([f"tt, worst of {len(samples)} samples", "", number(worst_psrr), "", "", ""])
    out.append(section("Supply rejection and distortion", (
        "From ``make datasheet`` with the extracted op-amp: filter_psrr at 1 MHz and filter_hd3 with a 1 MHz tone "
        "at 0.5 V peak differential output. The differential PSRR of a symmetric circuit comes from its asymmetry, "
        "so it is also given over mismatch samples."), table(["Corner", "Code", "PSRR (dB)", "Common-mode PSRR (dB)",
                                                             "HD3 (dBc)", "HD2 (dBc)"], rows)))

    faulted = read_figures(Path(arguments.fault) / "spec/model_agree/tt/command.log")
    loops = read_values(Path(arguments.fault) / "spec/values.csv")
    margins = [value for row, _, value, _ in loops if row == "opamp_pm"]
    if not margins:
        raise TableError("the faulted run has no opamp_pm")
    clean_margins = [value for row, where, value, _ in extracted if row == "opamp_pm" and where.startswith("tt")]
    rows = [[label, number(figure(agree["tt"], name, "model_agree/tt")), number(figure(faulted, name, "faulted model_agree"))]
            for name, label in FIT]
    rows.append(["worst op-amp loop margin (deg)", number(min(clean_margins)), number(min(margins))])
    out.append(section("Planted op-amp fault", (
        "The model's fit at tt without and with tests/faults/ff_gates_swapped.patch, which exchanges the "
        "feedforward pair's gates (``make model-records`` and ``make model-fault``, both extracted). The margin "
        "is filter_loops' worst at tt."), table(["Figure", "As designed", "Gates exchanged"], rows)))
    return "".join(out)


if __name__ == "__main__":
    sys.exit(main())
