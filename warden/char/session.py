import ctypes
import ctypes.util
import math
import os
import re
import shutil
from ctypes import CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double, c_int, c_short, c_void_p
from dataclasses import dataclass
from pathlib import Path

from . import deck, measure

LIBRARY = "/usr/local/lib/libngspice.so"
# runs restart this long after the last ramp that they share, and the prefix ends at least LEAD_NS
# before the first edge in which the runs differ and QUIET_NS after any ramp before that; restarted
# just before the edge instead, a run's edges moved by up to 0.4 ps against a full run, and the
# leakage that a delay run takes just before its edge moved DOM_OR2's reset energy by 3 %
SETTLE_NS = 1.0
LEAD_NS = 1.0
QUIET_NS = 0.5
# source points closer than this in time or level are the same point
SAME_NS = 1e-6
SAME_V = 1e-6

TRAN = re.compile(r"^tran (\S+)n (\S+)n 0 (\S+)n$", re.MULTILINE)
WRDATA = re.compile(r"^wrdata \S+ (.+)$", re.MULTILINE)
SOURCE = re.compile(r"^(V\S+) (\S+) 0 pwl\((.*)\)$")
DRIVEN = re.compile(r"^V\S+ (\S+) 0 ")
POINT = re.compile(r"(\S+)n (\S+)")


class SessionError(Exception):
    pass


class VectorInfo(Structure):
    _fields_ = [("name", c_char_p), ("type", c_int), ("flags", c_short), ("real", POINTER(c_double)),
                ("complex", c_void_p), ("length", c_int)]


PRINTER = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
STATUS = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
EXIT = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)


@dataclass(frozen=True)
class Transient:
    step: float
    end: float
    largest: float
    saved: tuple


@dataclass(frozen=True)
class Deck:
    """A deck written by deck.control: its circuit lines, the pwl sources in them and its transient."""
    lines: tuple
    sources: dict
    driven: frozenset
    transient: Transient


def read_deck(text):
    body, marker, control = text.partition("\n.control\n")
    tran, wrdata = TRAN.search(control), WRDATA.search(control)
    if not marker or not tran or not wrdata:
        raise SessionError("the deck has no control section with a tran and a wrdata line")
    lines = tuple(body.splitlines())
    sources, driven = {}, set()
    for line in lines:
        match = SOURCE.match(line)
        if match:
            points = [(float(moment), float(level)) for moment, level in POINT.findall(match.group(3))]
            if not points or points[0][0] != 0:
                raise SessionError(f"source {match.group(1)} does not start at 0")
            sources[match.group(1)] = (match.group(2).lower(), points)
        match = DRIVEN.match(line)
        if match:
            driven.add(match.group(1).lower())
    transient = Transient(float(tran.group(1)), float(tran.group(2)), float(tran.group(3)),
                          tuple(wrdata.group(1).split()))
    return Deck(lines, sources, frozenset(driven), transient)


def level_at(points, moment):
    if moment <= points[0][0]:
        return points[0][1]
    for (before, low), (after, high) in zip(points, points[1:]):
        if moment <= after:
            return low + (high - low) * (moment - before) / (after - before)
    return points[-1][1]


def diverge(first, second):
    """The last time up to which two decks' sources are equal, None where they are equal throughout."""
    found = []
    for name, (_, points) in first.sources.items():
        if name not in second.sources:
            raise SessionError(f"source {name} is missing from one of the decks")
        other = second.sources[name][1]
        moments = sorted({moment for moment, _ in points} | {moment for moment, _ in other})
        agreed = 0.0
        for moment in moments:
            if abs(level_at(points, moment) - level_at(other, moment)) > SAME_V:
                found.append(agreed)
                break
            agreed = moment
    return min(found) if found else None


def edges(points):
    """The (start, end) of every ramp of a pwl waveform."""
    return [(before, after) for (before, low), (after, high) in zip(points, points[1:]) if abs(high - low) > SAME_V]


def prefix_end(deck_, differs):
    """The end of the prefix: SETTLE_NS after the last shared ramp, and clear of every ramp near it."""
    ramps = [ramp for _, points in deck_.sources.values() for ramp in edges(points)]
    shared = [end for _, end in ramps if end <= differs - LEAD_NS]
    if not shared:
        # a quiet start is as cheap to simulate as to restart
        return None
    moment = min(max(shared) + SETTLE_NS, differs - LEAD_NS)
    moved = True
    while moved:
        moved = False
        for start, end in ramps:
            if start - LEAD_NS < moment < end + QUIET_NS:
                moment = start - LEAD_NS
                moved = True
    return moment if moment > 0 else None


def cut(points, moment):
    """A waveform from a moment on, with that moment as its zero."""
    found = [(0.0, level_at(points, moment))]
    found += [(time - moment, level) for time, level in points if time > moment + SAME_NS]
    return found


def same_until(first, second, moment):
    return all(abs(level_at(first, time) - level_at(second, time)) <= SAME_V
               for time in sorted({time for time, _ in first + second if time <= moment} | {moment}))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g}n {level:.9g}" for time, level in points) + ")"


def vector_name(name):
    """The name of a saved vector in the library: v(x) is x, i(V1) is v1#branch."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    raise SessionError(f"vector {name} is neither a v() nor an i()")


def written(transient, end, out):
    """The control section of a deck that runs alone, as deck.control writes it."""
    return deck.control(end, transient.step, list(transient.saved), out, transient.largest)


class Session:
    """The ngspice shared library in this process, run in a folder with the kit's .spiceinit."""

    started = False

    def __init__(self, folder):
        # a second start of the library in one process loses the kit's OSDI devices
        if Session.started:
            raise SessionError("ngspice was started in this process already; each session needs a fresh process")
        Session.started = True
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        os.environ.update(PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.folder = folder.resolve()
        path = LIBRARY if Path(LIBRARY).is_file() else ctypes.util.find_library("ngspice")
        if not path:
            raise SessionError(f"no ngspice shared library at {LIBRARY}")
        self.library = ctypes.CDLL(path)
        self.library.ngGet_Vec_Info.restype = POINTER(VectorInfo)
        self.library.ngSpice_AllVecs.restype = POINTER(c_char_p)
        self.library.ngSpice_CurPlot.restype = c_char_p
        self.output = []
        self.exited = None
        self.callbacks = (PRINTER(self.printed), STATUS(lambda *_: 0), EXIT(self.ended))
        # the library reads .spiceinit from the working folder when it starts
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            self.library.ngSpice_Init(*self.callbacks, None, None, None)
        finally:
            os.chdir(here)
        self.circuits = 0
        self.check("starting ngspice")
        # one thread a run, as in a deck's control section
        self.command("set num_threads=1")

    def printed(self, text, *_):
        self.output.append(text.decode(errors="replace"))
        return 0

    def ended(self, status, *_):
        self.exited = status
        return 0

    def check(self, what):
        lines, self.output = self.output, []
        with open(self.folder / "session.log", "a") as log:
            log.write("".join(f"{line}\n" for line in lines))
        if self.exited is not None:
            raise SessionError(f"{what}: ngspice ended with status {self.exited}")
        for line in lines:
            text = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
            if (text.lower().startswith("error") or "fatal" in text.lower() or "cannot recover" in text
                    or "please check line" in text.lower()):
                raise SessionError(f"{what}: {text.strip()}")

    def command(self, text):
        status = self.library.ngSpice_Command(text.encode())
        self.check(text)
        if status:
            raise SessionError(f"{text}: ngspice gave status {status}")

    def load(self, lines):
        """Loads a circuit, which becomes the current one, and gives its number."""
        encoded = [line.encode() for line in lines] + [b".end", None]
        status = self.library.ngSpice_Circ((c_char_p * len(encoded))(*encoded))
        self.check("loading the circuit")
        if status:
            raise SessionError(f"loading the circuit: ngspice gave status {status}")
        self.circuits += 1
        return self.circuits

    def select(self, circuit):
        # setcirc counts the circuits from the newest one
        self.command(f"setcirc {self.circuits - circuit + 1}")

    def names(self):
        plot = self.library.ngSpice_CurPlot()
        listed = self.library.ngSpice_AllVecs(plot)
        found, index = [], 0
        while listed[index]:
            found.append(listed[index].decode())
            index += 1
        return found

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            raise measure.MeasureError(f"no vector {name} in the waveforms")
        return info.contents.real[:info.contents.length]

    def transient(self, transient, end, saved=None):
        """Runs a transient to end, in ns, and gives the saved vectors from its plot."""
        self.command(f"tran {transient.step:.6g}n {end:.9g}n 0 {transient.largest:.6g}n")
        time = self.vector("time")
        if len(time) < 2 or time[-1] < end * 1e-9 - 1e-13:
            raise SessionError(f"the transient stopped at {time[-1] if time else 0:.6g} s")
        if any(later <= earlier for earlier, later in zip(time, time[1:])):
            raise SessionError("time does not increase in the transient")
        columns = {}
        for name in saved if saved is not None else transient.saved:
            values = self.vector(vector_name(name))
            if len(values) != len(time) or not all(math.isfinite(value) for value in values):
                raise measure.MeasureError(f"vector {name} is not a finite waveform")
            columns[name.lower()] = values
        return time, columns

    def state(self, driven):
        """Every circuit node's voltage at the end of the current plot, but the driven ones."""
        found = {}
        for name in self.names():
            if name == "time" or "#" in name or name.lower() in driven:
                continue
            found[name.lower()] = self.vector(name)[-1]
        return found

    def clear(self):
        self.command("destroy all")


class Restart:
    """Runs of one circuit that share their sources up to a moment: the prefix is simulated once, and each
    run restarts from its node voltages in a kept circuit, with only its sources altered."""

    def __init__(self, session, first, differs, name="prefix"):
        self.session = session
        self.name = name
        self.first = first
        self.full = None
        self.moment = prefix_end(first, differs) if differs is not None else None
        self.restart = None
        self.initial = {}

    def start(self, path):
        """Loads the circuit of the first deck, which path holds, and simulates the prefix."""
        try:
            self.full = self.session.load(self.first.lines)
        except SessionError as error:
            raise SessionError(f"{path}: {error}") from None
        if self.moment is None:
            return
        prefix = self.session.folder / f"{self.name}.sp"
        ending = written(self.first.transient, self.moment, f"{self.name}.txt")
        prefix.write_text("\n".join(self.first.lines + tuple(ending)) + "\n")
        try:
            self.session.transient(self.first.transient, self.moment, saved=())
            self.initial = self.session.state(self.first.driven)
            self.session.clear()
            self.restart = self.session.load(self.restarted(self.first))
        except (SessionError, measure.MeasureError) as error:
            raise SessionError(f"{prefix}: {error}") from None

    def restarted(self, deck_):
        lines = []
        for line in deck_.lines:
            match = SOURCE.match(line)
            if match:
                line = f"{match.group(1)} {match.group(2)} 0 {pwl(cut(deck_.sources[match.group(1)][1], self.moment))}"
            lines.append(line)
        nodes = sorted(self.initial)
        for index in range(0, len(nodes), 8):
            lines.append(".ic " + " ".join(f"v({node})={self.initial[node]:.12g}" for node in nodes[index:index + 8]))
        return lines

    def shares(self, deck_):
        return self.moment is not None and all(
            name in self.first.sources and same_until(points, self.first.sources[name][1], self.moment)
            for name, (_, points) in deck_.sources.items())

    def run(self, deck_, folder):
        """One run, from the prefix where it shares it, written to folder/deck.sp as a deck of its own."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "deck.sp"
        if self.full is None:
            path.write_text("\n".join(deck_.lines + tuple(written(deck_.transient, deck_.transient.end, "waves.txt")))
                            + "\n")
            self.start(path)
        restarts = self.shares(deck_)
        shift = self.moment if restarts else 0.0
        lines = self.restarted(deck_) if restarts else list(deck_.lines)
        end = deck_.transient.end - shift
        path.write_text("\n".join(lines + written(deck_.transient, end, "waves.txt")) + "\n")
        try:
            self.session.select(self.restart if restarts else self.full)
            for name, (_, points) in deck_.sources.items():
                points = cut(points, shift) if restarts else points
                values = " ".join(f"{time * 1e-9:.12g} {level:.9g}" for time, level in points)
                self.session.command(f"alter @{name.lower()}[pwl] = [ {values} ]")
            time, columns = self.session.transient(deck_.transient, end)
            self.session.clear()
        except (SessionError, measure.MeasureError) as error:
            raise SessionError(f"{path}: {error}") from None
        return measure.Waves([moment + shift * 1e-9 for moment in time], columns)
