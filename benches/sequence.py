# ----------------------------------------------------------------------------
# sequence.py   production trim through the register in one transient
# ----------------------------------------------------------------------------
import bisect
import sys
import time

import numpy as np

from felsa.deck import BenchError, compose, signoff_environment, startup
from felsa.search import Search, residual_lsb
from felsa.shared import Simulator
from felsa.transient import slope

# timing, seconds
RAMP      = 10e-6
UNRESET   = 12e-6
START     = 60e-6
EDGE      = 5e-9
CLOCK     = 1e-6
DATA      = 0.2e-6
SHIFT     = 4 * CLOCK
LOAD      = CLOCK
RESET     = 5e-6
INTEGRATE = 50e-6
SLOT      = SHIFT + LOAD + RESET + INTEGRATE
SLOTS     = 7
SETTLE    = 1e-6
STEP_MAX  = 0.2e-6

RATIO     = 1 / 1.027
CINT      = 10e-12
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
    soon as its integration has been simulated."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.search = Search()
        self.codes = []
        self.trials = []
        self.sdi = []
        self.time = []
        self.data = {}
        self.edges = {"vclk": [], "vload": [], "vrst": [(UNRESET, 1)], "vreset": [(0, 1)]}
        for slot in range(SLOTS):
            start = slot_start(slot)
            for k in range(5):
                self.edges["vclk"] += [(start + (k + 0.5) * CLOCK, 1), (start + (k + 1) * CLOCK, 0)]
            self.edges["vload"] += [(start + SHIFT + DATA, 1), (start + SHIFT + CLOCK - DATA, 0)]
            if slot:
                self.edges["vreset"].append((start + SHIFT + LOAD, 1))
            self.edges["vreset"].append((start + SHIFT + LOAD + RESET, 0))

    # stimulus
    def corners(self):
        """Breakpoints: every edge, the guard across both clock edges, and the reads."""
        times = {0.0}
        for edges in self.edges.values():
            for moment, _ in edges:
                times |= {moment, moment + EDGE}
        for slot in range(SLOTS):
            for bit in range(4):
                moment = slot_start(slot) + DATA + bit * CLOCK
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
        slot = min(int((moment - START) // SLOT), SLOTS - 1) if moment > START else -1
        while len(self.codes) <= slot and moment > slot_start(len(self.codes)) + DATA / 2:
            self.next_code()
            start = slot_start(len(self.codes) - 1) + DATA
            self.sdi += [(start + bit * CLOCK, self.codes[-1] >> (3 - bit) & 1) for bit in range(4)]
            self.sdi.append((start + SHIFT, 0))
        return self.sdi

    # decisions
    def point(self, values):
        self.time.append(values["time"])
        for name, value in values.items():
            self.data.setdefault(name, []).append(value)

    def read(self, name, moment):
        if not self.time or self.time[-1] < moment:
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

    def next_code(self):
        slot = len(self.codes)
        if slot:
            self.check_code(slot - 1)
            begin, end = integration(slot - 1)
            fall = self.read("vout", begin) - self.read("vout", end)
            if self.trials[-1]:
                self.search.record(fall)
        trial = self.search.trial
        self.trials.append(trial is not None)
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
    if tester.search.kept is None or tester.codes[-1] != tester.search.kept:
        raise BenchError("the search ended without a kept code")

    # residual of the kept code, with Cint at its nominal 10 pF
    begin, end = integration(SLOTS - 1)
    moments = np.array(tester.time)
    inside = (moments >= begin) & (moments <= end)
    swing = np.array(tester.data["vout"])[inside]
    if swing.size == 0 or swing.min() < SWING[0] or swing.max() > SWING[1]:
        raise BenchError("vout leaves %.2f to %.2f V in the last integration" % SWING)
    try:
        dv_dt = slope(moments, tester.data["vout"], begin, end)
        blind = float(np.mean(np.array(tester.data[BLIND])[inside]))
        lsb = residual_lsb(-CINT * dv_dt, blind)
    except (KeyError, ValueError) as error:
        raise BenchError("no residual from the last integration: %s" % error) from error

    for k, (code, fall, keep) in enumerate(tester.search.decisions):
        print("step%d_code = %d" % (k + 1, code))
        print("step%d_fall_mv = %.3f" % (k + 1, 1e3 * fall))
        print("step%d_kept = %d" % (k + 1, keep))
    print("code = %d" % tester.search.kept)
    print("residual_lsb = %.4f" % lsb)
    print("residual_na = %.4f" % (-1e9 * CINT * dv_dt))
    print("blind_ua = %.4f" % (1e6 * blind))
    print("run_s = %.0f" % seconds)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit("sequence: %s" % error)
