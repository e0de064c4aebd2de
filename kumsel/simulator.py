"""Whole-column simulations at the corner that sign-off set up in the environment.

The kit's MOS models stop some decks with 'timestep too small' where a level
shifter flips (doc/notes/timestep-stops.md). A conversion that stops so is run
again with a tighter reltol, then with a smaller maximum step, then with both;
every rerun is counted and kept in reruns.log, and the fourth stop fails.
"""

import os
import subprocess
import threading

from kumsel import frame

# (factor on the deck's maximum step, options added), in the order tried. The
# tighter reltol comes first: it let the trim's x16 pair at tt run through,
# which had stopped at both 1 and 0.5 ns, and a stop costs the whole run up to it.
NUMERICS = ((1.0, ""), (1.0, " reltol=1e-4"), (0.5, ""), (0.5, " reltol=1e-4"))
STOPPED = "Timestep too small"
RERUN_LOCK = threading.Lock()
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(RuntimeError):
    """A simulation failed or cannot be set up."""


def stopped_on_step(log):
    """True where an ngspice log says the transient stopped on its time step."""
    try:
        with open(log, errors="replace") as handle:
            return STOPPED in handle.read()
    except OSError:
        return False


def nanoseconds(seconds):
    """A time as ngspice reads it, in ns: 5e-10 is 0.5n."""
    if not seconds > 0:
        raise SimulationError(f"maximum step {seconds} is not a positive time")
    return f"{seconds * 1e9:.4g}n"


class Simulator:
    """ngspice runs in sign-off's run folder, with its header and netlist."""

    Error = SimulationError

    def __init__(self, root):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = os.environ["SIGNOFF_DIR"]
        except KeyError as error:
            raise self.Error(f"{error.args[0]} is not set") from error
        self.supply = frame.supply_from_env()
        self.root = root
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise self.Error("PDK_ROOT is not set")
        self.kit_cells = os.path.join(kit, KIT_CELLS)

    def common(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}",
                f".include {self.kit_cells}", f".include {self.root}/circuits/kumsel.sp"]

    def run(self, name, lines):
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n.end\n")
        log = os.path.join(self.folder, f"{name}.log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise self.Error(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
        return log

    def note_rerun(self, text):
        """Keep a rerun in reruns.log of the run folder; the count is printed
        as the figure reruns (signoff takes any error output as a failure)."""
        # the trim runs three conversions side by side, so the count and file take a lock
        with RERUN_LOCK:
            self.reruns = getattr(self, "reruns", 0) + 1
            with open(os.path.join(self.folder, "reruns.log"), "a") as handle:
                handle.write(text + "\n")

    def run_conversion(self, name, lines, max_step=1e-9):
        """Run a conversion deck whose lines hold @MAX_STEP@ and @OPTIONS@; a
        run that stops with 'timestep too small' is repeated with the next
        numerics, and the run's log is returned."""
        for attempt, (factor, options) in enumerate(NUMERICS):
            step = nanoseconds(factor * max_step)
            try:
                return self.run(name, [line.replace("@MAX_STEP@", step).replace("@OPTIONS@", options)
                                       for line in lines])
            except SimulationError:
                log = os.path.join(self.folder, f"{name}.log")
                if attempt + 1 == len(NUMERICS) or not stopped_on_step(log):
                    raise
                kept = os.path.join(self.folder, f"{name}.stopped{attempt + 1}.log")
                os.replace(log, kept)
                factor, options = NUMERICS[attempt + 1]
                self.note_rerun(f"{name} stopped with '{STOPPED}' (log {kept}); "
                                f"run again with maximum step {nanoseconds(factor * max_step)}{options}")
        raise self.Error(f"{name}: no numerics left")
