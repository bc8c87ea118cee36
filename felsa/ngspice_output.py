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


def kit_capacitors(capacitances, block):
    """Sum of the kit capacitors (each a subcircuit holding c1) directly
    inside block, such as xcolumn.xctia, from a `show c : capacitance`
    listing; wire capacitors of an extracted block are left out."""
    pattern = re.compile(r"^c\.%s\.[^.]+\.c1$" % re.escape(block))
    units = [value for name, value in capacitances.items() if pattern.match(name)]
    if not units:
        raise ValueError("no kit capacitor lies in %s" % block)
    return sum(units), len(units)
