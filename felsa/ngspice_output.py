# ----------------------------------------------------------------------------
# ngspice_output.py   readers of ngspice tables and printed values
# ----------------------------------------------------------------------------
import math
import re

import numpy as np


def read_table(path, names):
    """Vectors of a table written with wr_singlescale and wr_vecnames set.

    A complex vector fills two columns under one name and comes back complex.
    Every requested name must be present, and every row complete.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError("cannot read %s: %s" % (path, error)) from error
    if not header or not rows:
        raise ValueError("%s holds no table" % path)
    if any(len(row) != len(header) for row in rows):
        raise ValueError("%s has a row of the wrong length" % path)
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError("%s has a value that is not a number" % path) from error

    vectors = {header[0]: data[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1

    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError("%s lacks %s" % (path, ", ".join(missing)))
    return vectors


def printed(text, name, only=False):
    """Value of the last 'name = value' line of ngspice's output, or with
    only set, of its one such line."""
    values = re.findall(r"^\s*%s = (\S*)\s*$" % re.escape(name), text, re.M)
    if not values:
        raise ValueError("no %s was printed" % name)
    if only and len(values) != 1:
        raise ValueError("%s was printed %d times" % (name, len(values)))
    try:
        value = float(values[-1])
    except ValueError as error:
        raise ValueError("%s = %r is not a number" % (name, values[-1])) from error
    if not math.isfinite(value):
        raise ValueError("%s = %s is not finite" % (name, values[-1]))
    return value


def read_printed(path, name):
    """Value of the last 'name = value' line of a run log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError("cannot read %s: %s" % (path, error)) from error
    try:
        return printed(text, name)
    except ValueError as error:
        raise ValueError("%s: %s" % (path, error)) from error


def read_shown(path, parameter):
    """One parameter of every device in a `show` listing written with
    altshow set, by device name.

    That listing gives each device a line of its own name and a colon, then
    a line for each parameter. A device without the parameter fails.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError("cannot read %s: %s" % (path, error)) from error

    values = {}
    device = None
    for words in lines:
        if len(words) == 1 and words[0].endswith(":"):
            if device:
                raise ValueError("%s: %s has no %s line" % (path, device, parameter))
            device = words[0][:-1]
        elif words[0] == parameter and device:
            if len(words) != 2:
                raise ValueError("%s: %s has %d values" % (path, device, len(words) - 1))
            try:
                values[device] = float(words[1])
            except ValueError as error:
                raise ValueError("%s: %s = %r is not a number" % (path, device, words[1])) from error
            device = None
    if device:
        raise ValueError("%s: %s has no %s line" % (path, device, parameter))
    if not values:
        raise ValueError("%s lists no %s" % (path, parameter))
    return values


def read_listing(path):
    """Nodes and value text of every capacitor inside a subcircuit, by
    name, from an expanded listing (`listing e`), whose lines read
    "N : name node node value" as the simulator expanded them."""
    try:
        with open(path) as handle:
            lines = [line.split(" : ", 1) for line in handle if " : " in line]
    except OSError as error:
        raise ValueError("cannot read %s: %s" % (path, error)) from error

    capacitors = {}
    for _, element in lines:
        words = element.split()
        if not words or not words[0].startswith("c."):
            continue
        if len(words) < 4:
            raise ValueError("%s: %s has no two nodes and a value" % (path, words[0]))
        capacitors[words[0]] = (words[1], words[2], words[3])
    if not capacitors:
        raise ValueError("%s lists no capacitor inside a subcircuit" % path)
    return capacitors


def kit_capacitors(capacitances, listed, ends):
    """Sum and count of the kit capacitors between the two nets of ends,
    such as xcolumn.x and vout, from a `show c : capacitance` listing and an
    expanded listing. A kit unit is the c1 of a subcircuit instance, valued
    by the kit's parameter (c=), so an extraction's wire capacitors are left
    out, whatever the hierarchy."""
    unit = re.compile(r"^c\.(?:[^.]+\.)*x[^.]+\.c1$")
    wanted = set(ends)
    units = []
    for name, (first, second, value) in listed.items():
        if not unit.match(name) or not value.startswith("c=") or {first, second} != wanted:
            continue
        if name not in capacitances:
            raise ValueError("%s has no value in the capacitance listing" % name)
        units.append(capacitances[name])
    if not units:
        raise ValueError("no kit capacitor lies between %s and %s" % tuple(ends))
    return sum(units), len(units)


# Cint's nets in every netlist of the column: schematic, extracted blocks or
# the whole extraction
CINT_NETS = ("xcolumn.x", "vout")
CINT_RANGE = (5e-12, 20e-12)


def read_cint(shown, listing):
    """Cint at the run's corner and its count of kit units, from the
    `show c : capacitance` listing and the expanded listing of a column
    bench. A sum far from 10 pF fails."""
    cint, units = kit_capacitors(read_shown(shown, "capacitance"), read_listing(listing), CINT_NETS)
    if not CINT_RANGE[0] < cint < CINT_RANGE[1]:
        raise ValueError("Cint of %.3g F is not near 10 pF" % cint)
    return cint, units
