# ----------------------------------------------------------------------------
# model.py   model against the transistor trim, one sample
# ----------------------------------------------------------------------------
import json
import math
import os
import re
import sys

import numpy as np

from benches import trim
from felsa import model
from felsa.deck import BenchError, compose, run, signoff_environment
from felsa.search import BITS
from felsa.ngspice_output import read_table

NOMINAL_CODE = 8
LOOP_TEMPS   = (model.TRIM_TEMP, -20, 80)
MIRROR_CODES = (0, 1, 2, 4, NOMINAL_CODE)
BAND         = (10, 10e3)
LOOPS_TABLE  = "loops.txt"
MIRROR_TABLE = "mirror.txt"
PARAMETERS   = "model.json"
TEMP_NAMES   = {27: "trim", -20: "cold", 80: "hot"}

# The trim bench's circuit, with the bench inductor that holds the CTIA's DC
# point in the integrating phase and a current source that reads Cint and the
# noise at x
CIRCUIT = trim.CIRCUIT + """
Lhold   x_ctia vout 1e9
Iin     0 x_ctia dc 0 ac 1
"""


# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------

def _table_lines(table, vectors, first):
    lines = ["wrdata %s %s" % (table, vectors), "set appendwrite", "unset wr_vecnames"]
    return (["set wr_vecnames", "unset appendwrite"] if first else []) + lines


def control(vdd, temp):
    lines = [".control", "set wr_singlescale"]

    # mirror and legs at the trim temperature, nominal code last
    lines.append("option temp=%g" % model.TRIM_TEMP)
    for index, code in enumerate(MIRROR_CODES):
        lines += trim.code_lines(code, vdd) + ["op", "let code = %d" % code]
        lines += _table_lines(MIRROR_TABLE, "code i(vx) i(v.xbol.vactive) i(v.xbol.vblind)", index == 0)

    # bias loops at the nominal code, the first point being the mirror's last
    for index, loop_temp in enumerate(LOOP_TEMPS):
        if index:
            lines += ["option temp=%g" % loop_temp, "op"]
        lines.append("let temperature = %g" % loop_temp)
        lines += _table_lines(LOOPS_TABLE, "temperature v(vbias) v(bol_act) v(bol_blind) "
                              "i(v.xbol.vactive) i(v.xbol.vblind)", index == 0)

    # CTIA integrating at the corner temperature, nominal code
    lines += ["option temp=%g" % temp, "alter vreset dc=0"] + trim.code_lines(NOMINAL_CODE, vdd)
    lines += ["ac lin 1 1k 1k",
              "let cint_f = 1 / (2 * pi * 1e3 * mag(v(vout)))",
              "print cint_f",
              "noise v(vout) Iin dec 20 %g %g 1" % BAND,
              "print all",
              ".endc"]
    return "\n".join(lines)


def loop_parameters(table):
    """Offset at 27 C and drift of each loop, from the bolometer voltages:
    offset = v(bol) - v(vbias), so that the bolometer holds 0.5 V - offset."""
    temps = table["temperature"]
    if sorted(temps) != sorted(LOOP_TEMPS):
        raise ValueError("the loops table holds %s C, not %s C" % (list(temps), list(LOOP_TEMPS)))
    parameters = {}
    for side, node in (("active", "v(bol_act)"), ("blind", "v(bol_blind)")):
        offset = table[node] - table["v(vbias)"]
        drift = np.polyfit(temps, offset, 1)[0]
        parameters["offset_%s_v" % side] = float(offset[list(temps).index(model.TRIM_TEMP)])
        parameters["drift_%s_v_k" % side] = float(drift)
    return parameters


def mirror_parameters(table):
    """Main ratio and leg weights in units of the blind current, each skim
    being the active current less the current into the CTIA."""
    codes = [int(code) for code in table["code"]]
    if codes != list(MIRROR_CODES):
        raise ValueError("the mirror table holds codes %s, not %s" % (codes, list(MIRROR_CODES)))
    skim = (table["i(v.xbol.vactive)"] - table["i(vx)"]) / table["i(v.xbol.vblind)"]
    main = float(skim[0])
    return {"mirror_ratio": main,
            "leg_weights": [float(skim[codes.index(1 << bit)] - main) for bit in range(BITS)]}


# ----------------------------------------------------------------------------
# Noise by block
# ----------------------------------------------------------------------------

CORE_SIDES = (("active loop", ("xactive",)), ("blind loop", ("xblind",)))
CORE_NETS  = {"active loop": ("bol_act", "sense_act"), "blind loop": ("bol_blind", "sense_blind")}
BLOCKS     = {"xbias": "bias generator", "xctia": "CTIA", "xbol": "bolometers"}
MIRROR     = "mirror and trim legs"
BENCH      = "bench sources"


def core_devices(netlist_text):
    """Block of every device of an extracted skim_core, by the nets it
    touches: the loops' own labelled nets and bolometer nodes, else the
    mirror and trim legs."""
    devices = {}
    inside = False
    for line in netlist_text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "skim_core"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x") or len(words) < 6:
            continue
        nets = [net.lower() for net in words[1:5]]
        block = MIRROR
        for name, prefixes in CORE_SIDES:
            if any(net.startswith(prefix + "_") for net in nets for prefix in prefixes) \
                    or any(net in CORE_NETS[name] for net in nets):
                block = name
                break
        devices[words[0].lower()] = block
    return devices


def device_block(device, core):
    """Block of one noisy device, from its name in ngspice's noise plot."""
    path = device.split(".")
    if "xcolumn" in path:
        below = path[path.index("xcolumn") + 1:]
        if below and below[0] == "xcore":
            inner = below[1:]
            for name, prefixes in CORE_SIDES:
                if inner and inner[0] in prefixes:
                    return name
            if inner and inner[0] in ("xmirror", "xdac"):
                return MIRROR
            if inner and inner[0] in core:
                return core[inner[0]]
            raise ValueError("core device %s is in no known block" % device)
        if below and below[0] in BLOCKS:
            return BLOCKS[below[0]]
        raise ValueError("column device %s is in no known block" % device)
    if "xbol" in path:
        return BLOCKS["xbol"]
    return BENCH


def noise_by_block(log, core):
    """Input-referred rms noise of each block over the band, and the total,
    from the integrated plot that 'print all' lists."""
    values = dict(re.findall(r"^inoise_total([._]\S+)? = (\S+)\s*$", log, re.M))
    if "" not in values:
        raise ValueError("the noise run printed no inoise_total")
    # a generator is listed as its device's name and a suffix after . or _
    names = {name[1:]: name for name in values if name}
    devices = [name for name in names
               if not any(name.startswith(other + separator) for other in names if other != name for separator in "._")]
    if not devices:
        raise ValueError("the noise run printed no device contributions")

    power = {}
    for device in devices:
        value = float(values[names[device]])
        if not math.isfinite(value) or value < 0:
            raise ValueError("noise of %s is %r" % (device, value))
        block = device_block(device, core)
        power[block] = power.get(block, 0.0) + value * value
    total = float(values[""])
    if not math.isclose(math.sqrt(sum(power.values())), total, rel_tol=0.01):
        raise ValueError("device contributions add up to %g A, not the total %g A"
                         % (math.sqrt(sum(power.values())), total))
    return {block: math.sqrt(value) for block, value in power.items()}, total


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

def agreement(parameters, ratio, trimmed):
    """Disagreement at the transistor search's code at each temperature, in %
    of i_b, and the model's own choice of code."""
    errors = {temp: model.residual_pct(parameters, ratio, trimmed.kept, temp) - residual
              for temp, residual in trimmed.residuals.items()}
    return trimmed.kept, model.trim_code(parameters, ratio), errors


def main():
    environment = signoff_environment()
    ratio = trim.bolometer_ratio(environment["seed"])
    folder = environment["folder"]

    # transistor trim, the trim bench's own run
    trimmed = trim.search(environment, ratio)

    # block benches on the same draw
    deck = compose("Felsa model parameters, block benches on the column netlist",
                   CIRCUIT.format(ratio=ratio) + "\n" + control(environment["vdd"], environment["temp"]),
                   environment, column="column_op", nodesets=True)
    log = run(deck, "blocks", environment, outputs=[LOOPS_TABLE, MIRROR_TABLE])

    try:
        values = loop_parameters(read_table(folder / LOOPS_TABLE, ["temperature", "v(vbias)", "v(bol_act)",
                                                                   "v(bol_blind)"]))
        values.update(mirror_parameters(read_table(folder / MIRROR_TABLE, ["code", "i(vx)", "i(v.xbol.vactive)",
                                                                           "i(v.xbol.vblind)"])))
        cint = re.findall(r"^cint_f = (\S+)\s*$", log, re.M)
        if not cint:
            raise ValueError("the block run printed no cint_f")
        values["cint_f"] = float(cint[-1])
        core = core_devices(environment["netlist"].read_text())
        blocks, total = noise_by_block(log, core)
        values["noise_a"] = blocks
        parameters = model.Parameters(**values)
        kept, own, errors = agreement(parameters, ratio, trimmed)
    except ValueError as error:
        raise BenchError(str(error)) from error

    # parameters for make trim
    (folder / PARAMETERS).write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER"), "seed": environment["seed"], "ratio": ratio,
        "parameters": values, "code": kept, "model_code": own,
        "transistor_pct": {str(temp): residual for temp, residual in trimmed.residuals.items()},
        "model_pct": {str(temp): residual + errors[temp] for temp, residual in trimmed.residuals.items()},
    }, indent=1) + "\n")

    print("error_pct = %.4f" % max(abs(error) for error in errors.values()))
    for temp, name in TEMP_NAMES.items():
        print("error_%s_pct = %.4f" % (name, errors[temp]))
    print("code = %d" % kept)
    print("model_code = %d" % own)
    print("code_agreement = %d" % (own == kept))
    print("mirror_ratio = %.5f" % parameters.mirror_ratio)
    for bit, weight in enumerate(parameters.leg_weights):
        print("leg%d_units = %.4f" % (bit, weight / model.LEG_RATIOS[0]))
    print("offset_active_mv = %.4f" % (1e3 * parameters.offset_active_v))
    print("offset_blind_mv = %.4f" % (1e3 * parameters.offset_blind_v))
    print("drift_active_uv_k = %.3f" % (1e6 * parameters.drift_active_v_k))
    print("drift_blind_uv_k = %.3f" % (1e6 * parameters.drift_blind_v_k))
    print("cint_pf = %.4f" % (1e12 * parameters.cint_f))
    macro = math.sqrt(max(total ** 2 - blocks.get(BLOCKS["xbol"], 0.0) ** 2, 0.0))
    print("noise_pa = %.2f" % (1e12 * macro))
    for block, value in sorted(blocks.items()):
        print("noise_%s_pa = %.2f" % (block.replace(" ", "_").lower(), 1e12 * value))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit("model: %s" % error)
