"""IBIS file of the transmitter"""

import textwrap
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_hot", "ff_cold")
COLUMNS = ("typ", "min", "max")
MAX_ROWS = 100
TABLE_ROWS = 100
RAMP_LOW, RAMP_HIGH = 0.2, 0.8
FILE_NAME = "notch_tx.ibs"
MODEL = "notch_tx"
LIBRARY = "notch_tx.so"
AMI_FILE = "notch_tx.ami"
# pyibis-ami reads Platform_Compiler_Bits as three fields split at "_", so the platform is not written
# as Linux_gcc_x86_64, which it can't parse
PLATFORM = "Linux_gcc_64"

# IBIS limits a line to 120 characters
LINE_LIMIT = 120


class IbisError(ValueError):
    pass


def table_voltages(highest_vdd, rows=TABLE_ROWS):
    """Table voltages from -VDD to 2 VDD of the highest supply, rows in all."""
    if not 2 <= rows <= MAX_ROWS:
        raise IbisError(f"an I-V table holds 2 to {MAX_ROWS} rows, not {rows}")
    return np.linspace(-highest_vdd, 2 * highest_vdd, rows)


def interpolate(voltage, current, wanted, label):
    """Current at the wanted voltages, which the sweep must cover."""
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 2:
        raise IbisError(f"{label}: the sweep needs matching voltage and current rows")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))) or np.any(np.diff(voltage) <= 0):
        raise IbisError(f"{label}: the sweep holds a value that is not finite or a voltage that does not rise")
    wanted = np.asarray(wanted, dtype=float)
    if wanted.min() < voltage[0] - 1e-9 or wanted.max() > voltage[-1] + 1e-9:
        raise IbisError(f"{label}: the table from {wanted.min():g} to {wanted.max():g} V needs more than the sweep's "
                        f"{voltage[0]:g} to {voltage[-1]:g} V")
    return np.interp(wanted, voltage, current)


def iv_tables(sweeps, supplies, rows=TABLE_ROWS):
    """Pull-down and pull-up tables on one voltage column for every corner.

    sweeps maps each corner to (pin voltage, pull-up current, pull-down current), current into the pin.
    The pull-down table is indexed by the pin voltage and the pull-up table by VDD less the pin voltage,
    as IBIS requires. Returns the voltages and, for each table, a column of currents per corner.
    """
    missing = [corner for corner in CORNERS if corner not in sweeps or corner not in supplies]
    if missing:
        raise IbisError(f"no sweep or supply for {', '.join(missing)}")
    voltages = table_voltages(max(supplies.values()), rows)
    pulldown, pullup = {}, {}
    for corner in CORNERS:
        pin, up, down = sweeps[corner]
        pulldown[corner] = interpolate(pin, down, voltages, f"{corner} pull-down")
        pullup[corner] = interpolate(pin, up, supplies[corner] - voltages, f"{corner} pull-up")
    return voltages, {"pulldown": pulldown, "pullup": pullup}


def ramp_rate(time, signal, low=RAMP_LOW, high=RAMP_HIGH):
    """20 to 80 % swing of one edge and the time it takes, from the settled levels at both ends.

    The first and last tenth of the record give the levels, so the record must start and end settled.
    Returns (volts, seconds), volts positive for either direction.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 20:
        raise IbisError("an edge needs matching time and signal rows of 20 points at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))) or np.any(np.diff(time) <= 0):
        raise IbisError("an edge holds a value that is not finite or a time that does not rise")
    span = time[-1] - time[0]
    start = float(np.mean(signal[time <= time[0] + span / 10]))
    end = float(np.mean(signal[time >= time[-1] - span / 10]))
    swing = end - start
    if abs(swing) < 1e-3:
        raise IbisError(f"the edge moves only {swing * 1e3:.3f} mV")

    # Find the last crossing of each level, so that a glitch before the edge is passed over
    normalised = (signal - start) / swing
    times = []
    for level in (low, high):
        below = np.nonzero(normalised < level)[0]
        if below.size == 0 or below[-1] + 1 >= normalised.size:
            raise IbisError(f"the edge never settles above {100 * level:g} % of its swing")
        index = below[-1]
        fraction = (level - normalised[index]) / (normalised[index + 1] - normalised[index])
        times.append(time[index] + fraction * (time[index + 1] - time[index]))
    if not times[1] > times[0]:
        raise IbisError("the edge reaches 80 % before 20 %")
    return abs(swing) * (high - low), times[1] - times[0]


def number(value, unit=""):
    """A value in IBIS notation with an engineering suffix."""
    if not np.isfinite(value):
        raise IbisError(f"{value!r} is not a number")
    if abs(value) < 1e-18:
        return f"0{unit}"
    for scale, suffix in ((1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale * 0.9999:
            return f"{value / scale:.4g}{suffix}{unit}"
    return f"{value / 1e-15:.4g}f{unit}"


def typ_min_max(values, unit=""):
    return "  ".join(f"{number(values[corner], unit):>11}" for corner in CORNERS)


def table_lines(voltages, columns):
    lines = [f"| {'voltage':>9}  {'I(typ)':>11}  {'I(min)':>11}  {'I(max)':>11}"]
    for index, volts in enumerate(voltages):
        lines.append(f"  {volts:>9.4f}  " + "  ".join(f"{number(columns[corner][index], 'A'):>11}"
                                                     for corner in CORNERS))
    return lines


def ibis_text(model, provenance):
    """The IBIS file from the model's figures.

    model holds, for each corner in CORNERS order of the typ, min and max columns: vdd, temperature,
    c_comp, ramp_rise and ramp_fall as (volts, seconds), and the tables from iv_tables as voltages and
    tables, with the package's r_pkg, l_pkg and c_pkg as typ, min, max values.
    """
    lines = [f"| {part}" for line in provenance for part in textwrap.wrap(line, LINE_LIMIT - 2,
                                                                          subsequent_indent="  ")]
    lines += ["|", "[IBIS Ver]      7.0", f"[File Name]     {FILE_NAME}", "[File Rev]      1.0",
              "[Source]        notch-relay transistor runs on ASAP7 predictive models (schematic, pre-layout)",
              "[Notes]         The channel's pad and ESD capacitance are not part of this model.",
              "                The I-V tables are taken at the pin, so they hold the pin inductor's series",
              "                resistance, and [Package] holds its inductance and pad-side capacitance.",
              "", "[Component]     notch_tx", "[Manufacturer]  notch-relay", "[Package]",
              "| variable       typ          min          max"]
    package = model["package"]
    for name in ("R_pkg", "L_pkg", "C_pkg"):
        unit = {"R_pkg": "", "L_pkg": "H", "C_pkg": "F"}[name]
        values = package[name]
        lines.append(f"{name:<10}  " + "  ".join(f"{number(value, unit):>11}" for value in values))
    lines += ["", "[Pin]  signal_name  model_name",
              f"padp   padp         {MODEL}", f"padn   padn         {MODEL}",
              "vdd    vdd          POWER", "vss    vss          GND", "",
              "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
              "padp        padn     0.1V   0ns         NA          NA", "",
              f"[Model]         {MODEL}", "Model_type      Output",
              "| variable       typ          min          max",
              "C_comp      " + typ_min_max(model["c_comp"], "F"), "",
              "[Temperature Range]  " + "  ".join(f"{model['temperature'][corner]:g}" for corner in CORNERS),
              "[Voltage Range]      " + "  ".join(f"{model['vdd'][corner]:g}V" for corner in CORNERS), ""]
    voltages, tables = model["voltages"], model["tables"]
    for keyword, name in (("[Pulldown]", "pulldown"), ("[Pullup]", "pullup")):
        lines.append(keyword)
        lines += table_lines(voltages, tables[name])
        lines.append("")
    lines += ["[Ramp]", "| variable       typ                min                max"]
    for name, key in (("dV/dt_r", "ramp_rise"), ("dV/dt_f", "ramp_fall")):
        cells = []
        for corner in CORNERS:
            volts, seconds = model[key][corner]
            cells.append(f"{volts:.4f}/{number(seconds)}")
        lines.append(f"{name:<10}  " + "  ".join(f"{cell:>17}" for cell in cells))
    lines += [f"R_load = {model['ramp_load']:g}", "",
              "[Algorithmic Model]", f"Executable  {PLATFORM}  {LIBRARY}  {AMI_FILE}", "[End Algorithmic Model]",
              "", "[End]"]
    long = [line for line in lines if len(line) > LINE_LIMIT]
    if long:
        raise IbisError(f"{len(long)} lines are longer than {LINE_LIMIT} characters, the first {long[0]!r}")
    return "\n".join(lines) + "\n"


def write_ibis(path, model, provenance):
    """Write the IBIS file, with the provenance lines as comments at its top."""
    for line in provenance:
        if "\n" in line or "\r" in line:
            raise IbisError(f"provenance line {line!r} must be one line")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ibis_text(model, provenance))
    print(f"ibis: wrote {path}", flush=True)
    return path
