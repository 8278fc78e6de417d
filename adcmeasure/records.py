"""Readers for the small files that the benches write."""

import math


class RecordError(ValueError):
    """A bench output that is missing, empty or not what the bench writes."""


def number(text, where):
    """A finite number from a field, or a RecordError that says where."""
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: not finite: {text!r}")
    return value


def read_column(path):
    """One number a line, nothing else."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    values = [number(line.strip(), f"{path}:{n}") for n, line in enumerate(lines, 1) if line.strip()]
    if not values:
        raise RecordError(f"{path}: no samples")
    return values


def read_pairs(path, required=()):
    """Lines of 'name value'; every name in required must be there."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    pairs = {}
    for n, line in enumerate(lines, 1):
        fields = line.replace("=", " ").split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RecordError(f"{path}:{n}: expected 'name value': {line!r}")
        pairs[fields[0]] = number(fields[1], f"{path}:{n}")
    missing = [name for name in required if name not in pairs]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return pairs


def read_table(path, columns):
    """Whitespace-separated rows of exactly `columns` numbers."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    rows = []
    for n, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise RecordError(f"{path}:{n}: expected {columns} columns: {line!r}")
        rows.append([number(field, f"{path}:{n}") for field in fields])
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows
