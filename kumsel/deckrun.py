"""Run a whole-column deck as a sign-off command bench.

    python3 -m kumsel.deckrun benches/conv.sp benches/post_conv.py

The deck stays a plain ngspice deck whose project includes are relative to
the project's root. Here it is put together with sign-off's header and netlist
of the corner or mismatch sample, its project includes written in, and run in
the run folder as run.sp with its log run.log. A run that stops with
'timestep too small' is run again with a tighter reltol, then with the deck's
maximum step halved, then with both (kumsel/simulator.py), and the figure
reruns counts them. The deck's own printed figures are passed on, then those
of its post script, which reads run.log and the deck's data in the run folder.
"""

import os
import re
import subprocess
import sys

from kumsel import simulator

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class DeckError(simulator.SimulationError):
    """The deck cannot be run as written, or a run or its post script failed."""


def seconds(text):
    """An ngspice time such as 10n, 0.5n or 1e-9, in seconds."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise DeckError(f"'{text}' is not a time")
    return float(match.group(1)) * UNITS[match.group(2)]


def inline(path, root, seen=()):
    """The lines of a project file with its project includes written in and $ROOT set."""
    if path in seen:
        raise DeckError(f"{path} includes itself")
    try:
        with open(path) as handle:
            lines = handle.read().replace("$ROOT", root).splitlines()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}") from error
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            out += [f"* {line.strip()}"] + inline(os.path.join(root, match.group(1)), root, seen + (path,))
        else:
            out.append(line)
    return out


def numerics_tokens(lines):
    """The deck's lines with @MAX_STEP@ on its one tran line and @OPTIONS@ on
    its one option line, and the deck's own maximum step."""
    trans = [i for i, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    options = [i for i, line in enumerate(lines) if line.split()[:1] == ["option"]]
    if len(trans) != 1 or len(options) != 1:
        raise DeckError(f"the deck needs one tran line and one option line, it has {len(trans)} and {len(options)}")
    words = lines[trans[0]].split()
    if len(words) < 5:
        raise DeckError(f"the tran line '{lines[trans[0]]}' gives no maximum step")
    max_step = seconds(words[4])
    out = list(lines)
    out[trans[0]] = " ".join(words[:4] + ["@MAX_STEP@"] + words[5:])
    out[options[0]] = lines[options[0]].rstrip() + "@OPTIONS@"
    return out, max_step


def figures(text):
    """'name = number' lines of an ngspice log or a post script's output."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), match.group(2)))
    return found


class Deck(simulator.Simulator):
    """One deck at the corner that sign-off set up."""

    Error = DeckError

    def lines(self, deck):
        body = inline(os.path.join(self.root, deck), self.root)
        if not body or body[0].lstrip().startswith("."):
            raise DeckError(f"{deck} has no title line")
        title, body = body[0], [line for line in body[1:] if line.strip().lower() != ".end"]
        return [title, f".include {self.header}", f".include {self.netlist}", f".include {self.kit_cells}"] + body

    def run_deck(self, deck, post):
        lines, max_step = numerics_tokens(self.lines(deck))
        log = self.run_conversion("run", lines, max_step)
        with open(log, errors="replace") as handle:
            found = figures(handle.read())
        result = subprocess.run([sys.executable, post], cwd=self.root, capture_output=True, text=True)
        if result.returncode != 0:
            raise DeckError(f"{post} failed (exit {result.returncode}): {result.stderr.strip()}")
        found += figures(result.stdout)
        found.append(("reruns", str(getattr(self, "reruns", 0))))
        return found


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m kumsel.deckrun DECK POST", file=sys.stderr)
        return 2
    try:
        found = Deck(os.getcwd()).run_deck(*argv)
    except simulator.SimulationError as error:
        print(f"deckrun: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
