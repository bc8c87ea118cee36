# ----------------------------------------------------------------------------
# sequence.py   production trim and step check through the register
# ----------------------------------------------------------------------------
import bisect
import sys
import time

import numpy as np

from felsa.deck import BenchError, compose, signoff_environment, startup
from felsa.search import Search, residual_lsb
from felsa.libngspice import Simulator
from felsa.ngspice_output import read_cint
from felsa.step import neighbour, step_ratio
from felsa.transient import slope

# timing, seconds
RAMP      = 10e-6
UNRESET   = 12e-6
START     = 60e-6
EDGE      = 5e-9
CLOCK     = 1e-6
SHIFT     = 4 * CLOCK
LOAD      = CLOCK
RESET     = 5e-6
INTEGRATE = 50e-6
SLOT      = SHIFT + LOAD + RESET + INTEGRATE
SLOTS     = 8
KEPT      = SLOTS - 2
SETTLE    = 1e-6
STEP_MAX  = 2e-6
NEAR      = 1e-15  # ngspice lands within a few ulps of a breakpoint, on either side

RATIO     = 1 / 1.027
SWING     = (0.35, 1.25)
BLIND     = "v.xbol.vblind#branch"
CODE_PINS = ["xcolumn.code%d" % bit for bit in range(4)]

CIRCUIT = """
* references, bolometers and loads
Xref    vdd vbias vcm ibias felsa_references
Xbol    vdd bol_act bol_blind felsa_bolometers ratio={ratio:.9f}
Cout    vout     0 1p
Csdo    trim_sdo 0 5f

* tester, levels set from Python during the run, through 1 kOhm
Vclk    clk_drive   0 dc 0 external
Vsdi    sdi_drive   0 dc 0 external
Vload   load_drive  0 dc 0 external
Vrst    rst_drive   0 dc 0 external
Vreset  reset_drive 0 dc 0 external
Rclk    clk_drive   trim_clk   1k
Rsdi    sdi_drive   trim_sdi   1k
Rload   load_drive  trim_load  1k
Rrst    rst_drive   trim_rst_n 1k
Rreset  reset_drive ctia_reset 1k

* timestep guard
* External sources set no breakpoints, so every edge corner is a corner of
* this PWL instead. Its dense corners, 1.5 to 12 ns into both clock edges,
* keep the step below the flops' internal delays; a 1 ns step lets data race
* through a flop within one edge.
Vstep   step 0 pwl({corners})
Rstep   step 0 1meg

Xcolumn vdd 0 bol_act bol_blind vbias vcm ibias ctia_reset trim_clk trim_sdi trim_load
+       trim_rst_n trim_sdo vout felsa_column

.save v(vout) i(v.xbol.vblind) {pins}
.tran 20n {stop:.9e} 0 {step:.3e}
"""


def slot_start(slot):
    return START + slot * SLOT


def integration(slot):
    """Window over which vout is read: from just after reset to the decision."""
    return slot_start(slot) + SHIFT + LOAD + RESET + SETTLE, slot_start(slot + 1)


class Tester:
    """Drives the register and CTIA, and makes each decision from vout as
    soon as its integration has been simulated. The search's slots are
    followed by the kept code's slot and one at its neighbour toward vcm."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.search = Search()
        self.codes = []
        self.trials = []
        self.falls = []
        self.sdi = []
        self.time = []
        self.data = {}
        self.edges = {"vclk": [], "vload": [], "vrst": [(UNRESET, 1)], "vreset": [(0, 1)]}
        for slot in range(SLOTS):
            start = slot_start(slot)
            for k in range(5):
                self.edges["vclk"] += [(start + (k + 0.5) * CLOCK, 1), (start + (k + 1) * CLOCK, 0)]
            self.edges["vload"] += [(start + SHIFT, 1), (start + SHIFT + LOAD, 0)]
            if slot:
                self.edges["vreset"].append((start + SHIFT + LOAD, 1))
            self.edges["vreset"].append((start + SHIFT + LOAD + RESET, 0))

    # stimulus
    def corners(self):
        """Breakpoints: every edge, the guard across both clock edges, and the reads."""
        times = {0.0, RAMP}
        for edges in self.edges.values():
            for moment, _ in edges:
                times |= {moment, moment + EDGE}
        for slot in range(SLOTS):
            for bit in range(5):
                moment = slot_start(slot) + bit * CLOCK
                times |= {moment, moment + EDGE}
            times |= set(integration(slot))
        for moment, _ in self.edges["vclk"]:
            times |= {moment + 1.5e-9 + k * 0.25e-9 for k in range(43)}
        return " ".join("%.9e 0" % moment for moment in sorted(times))

    def supply(self, moment):
        return self.vdd * min(1.0, moment / RAMP)

    def level(self, edges, moment, start=0):
        """Logic level with a linear edge, 0 to 1."""
        k = bisect.bisect_right(edges, (moment, 2)) - 1
        if k < 0:
            return start
        before = edges[k - 1][1] if k else start
        share = min(1.0, (moment - edges[k][0]) / EDGE)
        return before + (edges[k][1] - before) * share

    def source(self, name, moment):
        if name == "vsdi":
            return self.supply(moment) * self.level(self.data_edges(moment), moment)
        return self.supply(moment) * self.level(self.edges[name], moment)

    def data_edges(self, moment):
        """Serial data, each bit from the falling edge before the rising edge
        that takes it and the MSB half a period before the first. A code is
        chosen at the first moment past its slot's start, which is a
        breakpoint, so the integration that ended there has been simulated."""
        while len(self.codes) < SLOTS and moment > slot_start(len(self.codes)) + NEAR:
            self.next_code()
            start = slot_start(len(self.codes) - 1)
            self.sdi += [(start + bit * CLOCK, self.codes[-1] >> (3 - bit) & 1) for bit in range(4)]
            self.sdi.append((start + SHIFT, 0))
        return self.sdi

    # decisions
    def point(self, values):
        self.time.append(values["time"])
        for name, value in values.items():
            self.data.setdefault(name, []).append(value)

    def read(self, name, moment):
        if not self.time or self.time[-1] < moment - NEAR:
            raise BenchError("vout at %.3f us is asked for before it was simulated" % (moment * 1e6))
        return float(np.interp(moment, self.time, self.data[name]))

    def check_code(self, slot):
        moment = sum(integration(slot)) / 2
        supply = self.supply(moment)
        levels = [self.read(pin, moment) / supply for pin in CODE_PINS]
        if any(0.1 < level < 0.9 for level in levels):
            raise BenchError("code pins sit between the rails in slot %d: %s" % (slot + 1, levels))
        held = sum((level > 0.5) << bit for bit, level in enumerate(levels))
        if held != self.codes[slot]:
            raise BenchError("the register holds code %d in slot %d, not %d" % (held, slot + 1, self.codes[slot]))

    def fall(self, slot):
        begin, end = integration(slot)
        return self.read("vout", begin) - self.read("vout", end)

    def next_code(self):
        slot = len(self.codes)
        if slot:
            self.check_code(slot - 1)
            self.falls.append(self.fall(slot - 1))
            if self.trials[-1]:
                self.search.record(self.falls[-1])
        trial = self.search.trial
        self.trials.append(trial is not None)
        if slot == SLOTS - 1:
            if trial is not None:
                raise BenchError("the search is still running in the last slot")
            self.codes.append(neighbour(self.search.kept, self.falls[KEPT]))
        else:
            self.codes.append(self.search.kept if trial is None else trial)


def main():
    environment = signoff_environment()
    tester = Tester(environment["vdd"])
    stop = slot_start(SLOTS)
    body = CIRCUIT.format(ratio=RATIO, corners=tester.corners(), pins=" ".join("v(%s)" % pin for pin in CODE_PINS),
                          stop=stop, step=STEP_MAX)
    deck = compose("Felsa production trim sequence through the register", body, environment)
    path = environment["folder"] / "sequence.sp"
    path.write_text(deck)

    began = time.monotonic()
    simulator = Simulator(tester.source, tester.point)
    simulator.run(str(path), environment["folder"] / "sequence.log", startup())
    seconds = time.monotonic() - began

    names = ["vout", BLIND, *CODE_PINS]
    if tester.time and all(name in tester.data for name in names):
        table = np.column_stack([tester.time] + [tester.data[name] for name in names])
        np.savetxt(environment["folder"] / "sequence.txt", table, fmt="%.9e", header=" ".join(["time", *names]))

    if not tester.time or tester.time[-1] < stop * (1 - 1e-9):
        raise BenchError("the transient stopped at %.1f us of %.1f us" % ((tester.time or [0])[-1] * 1e6, stop * 1e6))
    if len(tester.codes) != SLOTS:
        raise BenchError("the tester loaded %d codes in %d slots" % (len(tester.codes), SLOTS))
    tester.check_code(SLOTS - 1)
    if tester.search.kept is None or tester.codes[KEPT] != tester.search.kept:
        raise BenchError("the search ended without a kept code")
    # an extraction renames the capacitors, so Cint's units are found by
    # their nets in the expanded listing, with altshow set, which prints
    # each name whole
    shown = environment["folder"] / "capacitors.txt"
    listing = environment["folder"] / "listing.txt"
    simulator.command("set altshow")
    simulator.command("show c : capacitance > %s" % shown)
    simulator.command("listing e > %s" % listing)
    try:
        cint, units = read_cint(shown, listing)
    except ValueError as error:
        raise BenchError("no Cint: %s" % error) from error

    # A flat or scaled vout must print a failing step ratio before the
    # residual's guards can stop the bench, because a planted fault that
    # crashes the bench is not caught.
    step = step_figures(tester, cint)
    print("step_ratio = %.4f" % step["ratio"])
    print("neighbour_code = %d" % tester.codes[-1])
    print("kept_fall_mv = %.3f" % (1e3 * step["falls"][0]))
    print("neighbour_fall_mv = %.3f" % (1e3 * step["falls"][1]))

    residual = residual_figures(tester, cint)
    for k, (code, fall, keep) in enumerate(tester.search.decisions):
        print("step%d_code = %d" % (k + 1, code))
        print("step%d_fall_mv = %.3f" % (k + 1, 1e3 * fall))
        print("step%d_kept = %d" % (k + 1, keep))
    print("code = %d" % tester.search.kept)
    print("residual_lsb = %.4f" % residual["lsb"])
    print("residual_na = %.4f" % (1e9 * residual["current"]))
    print("blind_ua = %.4f" % (1e6 * residual["blind"]))
    print("cint_pf = %.4f" % (1e12 * cint))
    print("cint_units = %d" % units)
    print("run_s = %.0f" % seconds)


def blind_current(tester, slot):
    begin, end = integration(slot)
    moments = np.array(tester.time)
    inside = (moments >= begin) & (moments <= end)
    if not inside.any():
        raise BenchError("no points in the integration of slot %d" % (slot + 1))
    return float(np.mean(np.array(tester.data[BLIND])[inside]))


def step_figures(tester, cint):
    """Step from the kept code's integration to its neighbour's."""
    begin, end = integration(KEPT)
    try:
        blind = np.mean([blind_current(tester, slot) for slot in (KEPT, SLOTS - 1)])
        falls = [tester.falls[KEPT], tester.fall(SLOTS - 1)]
        ratio = step_ratio(tester.codes[KEPT], falls[0], tester.codes[-1], falls[1], blind, cint, end - begin)
    except (IndexError, KeyError, ValueError) as error:
        raise BenchError("no step from the last two integrations: %s" % error) from error
    return {"ratio": ratio, "falls": falls}


def residual_figures(tester, cint):
    """Residual of the kept code from its integration slope."""
    begin, end = integration(KEPT)
    moments = np.array(tester.time)
    swing = np.array(tester.data["vout"])[(moments >= begin) & (moments <= end)]
    if swing.size == 0 or swing.min() < SWING[0] or swing.max() > SWING[1]:
        raise BenchError("vout leaves %.2f to %.2f V at the kept code" % SWING)
    try:
        current = -cint * slope(moments, tester.data["vout"], begin, end)
        blind = blind_current(tester, KEPT)
        lsb = residual_lsb(current, blind)
    except (KeyError, ValueError) as error:
        raise BenchError("no residual from the kept code's integration: %s" % error) from error
    return {"lsb": lsb, "current": current, "blind": blind}

if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit("sequence: %s" % error)
