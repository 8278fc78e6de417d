"""Conversions read from a converter deck's code table: every code given with
valid high, and the input at the instant its conversion sampled."""

import os

import numpy as np

from . import codes, records

BIT_COLUMNS = [f"v(d{bit})" for bit in range(codes.BITS - 1, -1, -1)]
COLUMNS = ["time", "v(valid)", "v(track)"] + BIT_COLUMNS + ["v(vinp_source)", "v(vinn_source)"]

# Set A samples on its summing plates (bottom-plate sampling), which leave vrefn
# at the rising clock edge one clock before track falls. The sequencer, the
# drivers and the switch add about 3 ns.
SAMPLING_DELAY = 3e-9
# Clock edges: the bench clock's first rising edge starts at half a clock and
# crosses mid-supply 0.5 ns later.
CLOCK_CROSSING = 0.5e-9
LSB = 1.2 / 1024


def read_table(path):
    """The code table that wrdata wrote: a header of vector names, then rows."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise records.RecordError(f"{path}: {error.strerror}") from None
    if not lines:
        raise records.RecordError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise records.RecordError(f"{path}: missing columns {', '.join(missing)}")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise records.RecordError(f"{path}:{n}: expected {len(header)} columns: {line!r}")
        rows.append([records.number(field, f"{path}:{n}") for field in fields])
    if len(rows) < 2:
        raise records.RecordError(f"{path}: no rows")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in COLUMNS}


def sampling_instant(track_fall, tclk):
    """The instant set A's summing plates open, from a track fall seen on the
    grid. Track falls a few ns after a rising clock edge, well within one clock."""
    edge = np.floor((track_fall - tclk / 2 - CLOCK_CROSSING) / tclk) * tclk + tclk / 2
    return edge - tclk + SAMPLING_DELAY


def read(folder):
    """Every code given with valid high, in order, as (sampling instant, code,
    vin_lsb), and the deck's timing record. vin_lsb is the source's differential
    input at the sampling instant of the code's conversion, placed by the last
    fall of track before valid rose."""
    timing = records.read_pairs(os.path.join(folder, "timing.txt"), ["tclk", "vdd", "conversions"])
    tclk, vdd = timing["tclk"], timing["vdd"]
    if tclk <= 0 or vdd <= 0:
        raise records.RecordError(f"timing.txt: tclk {tclk} and vdd {vdd} must be positive")
    table = read_table(os.path.join(folder, "codes.txt"))
    time = table["time"]
    valid = table["v(valid)"] > 0.5 * vdd
    track = table["v(track)"] > 0.5 * vdd
    falls = time[1:][track[:-1] & ~track[1:]]
    vin = (table["v(vinp_source)"] - table["v(vinn_source)"]) / LSB

    found = []
    rises = np.flatnonzero(valid[1:] & ~valid[:-1]) + 1
    for start in rises:
        end = start
        while end + 1 < len(valid) and valid[end + 1]:
            end += 1
        if end + 1 == len(valid):
            raise records.RecordError(f"valid still high at the end of the run ({time[-1]:.4e} s)")
        middle = (start + end) // 2
        levels = [table[name][middle] for name in BIT_COLUMNS]
        code = codes.code_from_levels(levels, vdd)
        before = falls[falls < time[start]]
        if not len(before):
            raise records.RecordError(f"valid at {time[start]:.4e} s follows no track phase")
        instant = sampling_instant(before[-1], tclk)
        found.append((float(instant), code, float(np.interp(instant, time, vin))))
    return found, timing


def conversion_index(instant, timing):
    """Which conversion of a run without reset sampled at this instant, counted
    from 1. Conversion k samples 44 clocks after it starts."""
    for name in ("t_first", "t_conversion"):
        if name not in timing:
            raise records.RecordError(f"timing.txt: missing {name}")
    offset = instant - timing["t_first"] - 44 * timing["tclk"]
    index = offset / timing["t_conversion"]
    if abs(index - round(index)) > 0.01:
        raise records.RecordError(f"a conversion sampled at {instant:.4e} s, off the conversion grid")
    return int(round(index)) + 1
