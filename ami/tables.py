"""AMI response tables"""

import re
from pathlib import Path

import numpy as np

from ami import ripple
from model.slice_map import POST_MAX, PRE_MAX
from model.response import UI, oversampling

CORNERS = ("tt", "ss_hot", "ff_cold")
HEADER = "notch_tx_tables.h"
SYMBOL_CSV = "notch_tx_symbol.csv"

# Largest distance of the step response's last UI from 1. The known-answer tests allow 1 % of the
# peak, and a step that has not settled leaves a ripple of up to twice this past the symbol response.
SETTLE_TOLERANCE = 0.01


def check_defaults(defaults):
    if set(defaults) != {"pre", "post"}:
        raise ValueError(f"defaults need exactly pre and post, not {sorted(defaults)}")
    pre, post = defaults["pre"], defaults["post"]
    if not (isinstance(pre, int) and isinstance(post, int)):
        raise TypeError(f"default pre {pre!r} post {post!r} must be whole slice counts")
    if not (0 <= pre <= PRE_MAX and 0 <= post <= POST_MAX):
        raise ValueError(f"default pre {pre} post {post} is out of range")


def check_provenance(provenance):
    lines = list(provenance)
    if not lines:
        raise ValueError("provenance needs at least the generator's command")
    for line in lines:
        if not isinstance(line, str) or "\n" in line or "\r" in line:
            raise ValueError(f"provenance line {line!r} must be one line of text")
    return lines


def step_response(symbol, count):
    """u[n] = sum over k >= 0 of s[n - count k]."""
    step = np.array(symbol, dtype=float)
    for index in range(count, step.size):
        step[index] += step[index - count]
    return step


def impulse_response(symbol, sample):
    """Impulse g in 1/s whose one-UI hold gives the symbol response back."""
    step = step_response(symbol, oversampling(sample))
    return np.diff(step, prepend=0.0) / sample


def check_symbol(corner, symbol, sample):
    symbol = np.asarray(symbol)
    if symbol.ndim != 1 or symbol.size == 0:
        raise ValueError(f"the {corner} symbol response must be a non-empty row of samples")
    if not np.all(np.isfinite(symbol)):
        raise ValueError(f"the {corner} symbol response holds a value that is not finite")
    count = oversampling(sample)
    if symbol.size < count:
        raise ValueError(f"the {corner} symbol response is shorter than one UI")
    settled = step_response(symbol, count)[-count:]
    worst = float(np.max(np.abs(settled - 1.0)))
    if worst > SETTLE_TOLERANCE:
        raise ValueError(f"the {corner} step response ends {worst * 100:.2f} % from 1 over its last UI, "
                         f"above {SETTLE_TOLERANCE * 100:g} %, so its symbol response is not normalised or "
                         "is cut before it settles")
    return np.asarray(symbol, dtype=float)


def format_row(values, per_line=4):
    numbers = [repr(float(value)) for value in values]
    lines = [", ".join(numbers[start:start + per_line]) for start in range(0, len(numbers), per_line)]
    return ",\n".join(f"    {line}" for line in lines)


def header_text(impulses, sample, defaults, provenance):
    lines = [f"// {line}" for line in provenance]
    lines += [
        "",
        "#pragma once",
        "",
        "namespace notch_tx_tables {",
        "",
        f"constexpr double sample_interval = {float(sample)!r};",
        f"constexpr int default_pre_slices = {defaults['pre']};",
        f"constexpr int default_post_slices = {defaults['post']};",
        "",
    ]
    for corner in CORNERS:
        lines += [
            f"// {corner} impulse response in 1/s, sample 0 at the start of the UI",
            f"constexpr double impulse_{corner}[] = {{",
            format_row(impulses[corner]),
            "};",
            "",
        ]
    lines += [
        "struct Corner {",
        "    const char *name;",
        "    const double *impulse;",
        "    long size;",
        "};",
        "",
        "constexpr Corner corners[] = {",
    ]
    lines += [f'    {{"{corner}", impulse_{corner}, {impulses[corner].size}}},' for corner in CORNERS]
    lines += [
        "};",
        "",
        "constexpr int corner_count = sizeof corners / sizeof corners[0];",
        "",
        "}",
        "",
    ]
    return "\n".join(lines)


def symbol_text(symbols, sample, provenance):
    length = max(symbols[corner].size for corner in CORNERS)
    columns = [np.pad(symbols[corner], (0, length - symbols[corner].size)) for corner in CORNERS]
    lines = [f"# {line}" for line in provenance]
    lines.append("# symbol responses past a corner's own length are written as 0")
    lines.append("time_s," + ",".join(CORNERS))
    for index in range(length):
        values = ",".join(repr(float(column[index])) for column in columns)
        lines.append(f"{index * sample:.6g},{values}")
    return "\n".join(lines) + "\n"


def write_tables(folder, symbols, sample, defaults, provenance):
    """Write the C++ impulse table and the symbol-response CSV from the normalised symbol responses."""
    if set(symbols) != set(CORNERS):
        raise ValueError(f"symbol responses are needed for exactly {', '.join(CORNERS)}, not {sorted(symbols)}")
    if not (isinstance(sample, float) and sample > 0):
        raise ValueError(f"sample interval {sample!r} must be a positive time in seconds")
    check_defaults(defaults)
    provenance = check_provenance(provenance)

    # Check and difference each corner
    checked = {corner: check_symbol(corner, symbols[corner], sample) for corner in CORNERS}
    impulses = {corner: impulse_response(checked[corner], sample) for corner in CORNERS}
    for corner in CORNERS:
        found = ripple.check(corner, impulses[corner], sample)
        print(f"tables {corner}: step response ripples by {found['ripple'] * 100:.3f} % within the UI, highest gain "
              f"from the bit rate up {found['gain_rise']:.3f} times the lowest just below it", flush=True)

    # Write both files
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / HEADER
    table = folder / SYMBOL_CSV
    header.write_text(header_text(impulses, sample, defaults, provenance))
    table.write_text(symbol_text(checked, sample, provenance))
    print(f"tables: wrote {header} and {table}, "
          + ", ".join(f"{corner} {checked[corner].size} samples" for corner in CORNERS), flush=True)
    return header, table


def read_symbols(path):
    """Time grid and the symbol response of each corner from a CSV written by write_tables."""
    with open(path) as stream:
        lines = [line for line in stream if not line.startswith("#")]
    names = lines[0].strip().split(",")
    if names != ["time_s", *CORNERS]:
        raise ValueError(f"{path} has columns {names}, not time_s and {', '.join(CORNERS)}")
    data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    return data[:, 0], {corner: data[:, 1 + index] for index, corner in enumerate(CORNERS)}


def read_impulses(path):
    """Sample interval and the impulse response of each corner from a header written by write_tables."""
    text = Path(path).read_text()
    interval = re.search(r"^constexpr double sample_interval = ([^;]*);$", text, re.M)
    if not interval:
        raise ValueError(f"{path} holds no sample interval")
    try:
        sample = float(interval[1])
    except ValueError:
        raise ValueError(f"{path} has the sample interval {interval[1]!r}") from None
    impulses = {}
    for corner in CORNERS:
        row = re.search(rf"^constexpr double impulse_{corner}\[\] = \{{\n(.*?)\n\}};$", text, re.M | re.S)
        size = re.search(rf'^    \{{"{corner}", impulse_{corner}, (\d+)\}},$', text, re.M)
        if not (row and size):
            raise ValueError(f"{path} holds no {corner} impulse response")
        try:
            values = np.array([float(value) for value in row[1].replace("\n", " ").split(",")])
        except ValueError:
            raise ValueError(f"{path} has a {corner} impulse value that is not a number") from None
        if values.size != int(size[1]):
            raise ValueError(f"{path} holds {values.size} {corner} samples and names {size[1]}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path} has a {corner} impulse value that is not finite")
        impulses[corner] = values
    return sample, impulses
