# ----------------------------------------------------------------------------
# libngspice.py   ngspice shared library driven from Python
# ----------------------------------------------------------------------------
import ctypes
import threading
import time

from felsa.deck import BenchError, errors
from felsa.ngspice_output import printed

LIBRARY = "/usr/local/lib/libngspice.so"


class _Value(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double), ("cimag", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class _Values(ctypes.Structure):
    _fields_ = [("veccount", ctypes.c_int), ("vecindex", ctypes.c_int),
                ("vecsa", ctypes.POINTER(ctypes.POINTER(_Value)))]


_SendChar     = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat     = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit         = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SendData     = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_Values), ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_Running      = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SourceValue  = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                                 ctypes.c_int, ctypes.c_void_p)


class Simulator:
    """One transient of a deck whose `external` voltage sources are set by
    source(name, time), while accepted points go to point(values)."""

    def __init__(self, source, point, library=LIBRARY):
        self.source = source
        self.point = point
        self.output = []
        self.failure = None
        self.exited = None
        self._lock = threading.Lock()
        self._changes = threading.Semaphore(0)
        self._library = ctypes.CDLL(library)

        # the library keeps these pointers, so they must outlive the run
        self._callbacks = [
            _SendChar(self._send_char), _SendStat(lambda text, ident, user: 0), _Exit(self._exit),
            _SendData(self._send_data), _SendInitData(lambda data, ident, user: 0),
            _Running(self._running), _SourceValue(self._source_value),
        ]
        self._library.ngSpice_Init(*self._callbacks[:6], None)
        self._ident = ctypes.c_int(0)
        self._library.ngSpice_Init_Sync(self._callbacks[6], None, None, ctypes.byref(self._ident), None)
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_running.restype = ctypes.c_bool

    def _fail(self, error):
        with self._lock:
            if self.failure is None:
                self.failure = error

    def _send_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.output.append(line[7:] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    def _exit(self, status, unload, on_quit, ident, user):
        self.exited = status
        return 0

    def _running(self, running, ident, user):
        # Count the calls, one as the background thread starts and one as it
        # ends; the flag reads the other way round from the header's comment.
        self._changes.release()
        return 0

    def _send_data(self, data, count, ident, user):
        if self.failure is not None:
            return 0
        try:
            values = data.contents
            self.point({values.vecsa[k].contents.name.decode().lower(): values.vecsa[k].contents.creal
                        for k in range(values.veccount)})
        except Exception as error:
            self._fail(error)
        return 0

    def _source_value(self, value, moment, name, ident, user):
        try:
            value[0] = self.source(name.decode().lower(), moment) if self.failure is None else 0.0
        except Exception as error:
            self._fail(error)
            value[0] = 0.0
        return 0

    def command(self, text):
        if self._library.ngSpice_Command(text.encode()) != 0:
            raise BenchError("ngspice refused the command %r" % text)

    def value(self, expression):
        """Real value of an ngspice expression in the current plot, such as a
        device parameter after the run."""
        # The output is read from before the let, because a let that fails
        # leaves the previous value in place and says so only there.
        first = len(self.output)
        self.command("let felsa_value = %s" % expression)
        self.command("echo felsa_value = $&felsa_value")
        text = "\n".join(self.output[first:])
        found = errors(text)
        try:
            if found:
                raise ValueError("; ".join(found))
            return printed(text, "felsa_value", only=True)
        except ValueError as error:
            raise BenchError("ngspice gave no value of %s: %s" % (expression, error)) from error

    def run(self, deck, log, startup=(), minutes=30):
        """Load the deck, run its .tran in the background and wait for it."""
        start = time.monotonic()
        late = False
        try:
            for line in startup:
                self.command(line)
            self.command("source %s" % deck)
            self.command("bg_run")
            if not self._changes.acquire(timeout=10):
                raise BenchError("the transient never started")
            while not self._changes.acquire(timeout=0.1):
                late = time.monotonic() - start > 60 * minutes
                if self.failure is not None or late:
                    self.command("bg_halt")
                    self._changes.acquire()
                    break
        finally:
            log.write_text("".join(line + "\n" for line in self.output))

        if self.failure is not None:
            raise BenchError("the tester failed during the transient: %s" % self.failure)
        if late:
            raise BenchError("the transient ran out of time; see %s" % log)
        self.check(0, log)

    def check(self, first, log):
        """Fail on any ngspice error in the output from line first on, or on
        an exit of the library."""
        found = errors("\n".join(self.output[first:]))
        if found or self.exited not in (None, 0):
            raise BenchError("ngspice failed: %s; see %s" % ("; ".join(found[:3]) or "exit %s" % self.exited, log))


class Session(Simulator):
    """A deck held in the library for analyses that Python chooses one at a
    time, such as the operating points of a search."""

    def __init__(self, deck, log, startup=(), library=LIBRARY):
        super().__init__(lambda name, moment: 0.0, lambda values: None, library)
        self.log = log
        self.commands([*startup, "source %s" % deck])

    def commands(self, lines):
        """Run control lines in order; any ngspice error among their output fails."""
        first = len(self.output)
        try:
            for line in lines:
                self.command(line)
        finally:
            self.log.write_text("".join(line + "\n" for line in self.output))
        self.check(first, self.log)
