import logging
import os
import re
import time
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


SHUNT = 1e12                # ohm, the last retry's shunt from every node to ground
COUNTERS = {"iterations": "totiter", "points": "accept", "rejected": "rejected"}    # name -> rusage keyword


class Session:
    """One libngspice instance, one thread, one run folder."""

    def __init__(self, folder, osdi):
        from InSpice.Spice.NgSpice.Shared import NgSpiceShared

        logging.getLogger("InSpice").setLevel(logging.CRITICAL)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.ngspice = NgSpiceShared.new_instance()
        self.ngspice.exec_command("set num_threads=1")
        self.ngspice.exec_command(f"osdi {osdi}")
        # NgSpiceShared gives one instance a process, so a new session first removes an earlier one's circuits.
        for _ in range(len(self.circuits())):
            self.ngspice.exec_command("remcirc")
        self.deck = None
        self.loaded = False     # whether ngspice holds a circuit, which the next load removes
        self.log = []
        self.altered = {}       # device and parameter -> the last alter command, to replay on a reload
        self.retry = None       # how the last transient got through, where it needed a retry
        self.statistics = {}    # Newton iterations, time points and seconds of the last transient

    def circuits(self):
        """The circuits that ngspice holds, a line each as setcirc lists them."""
        from InSpice.Spice.NgSpice.Shared import NgSpiceCommandError

        try:
            listing = self.ngspice.exec_command("setcirc")
        except NgSpiceCommandError as error:
            if "aren't any circuits" in self.ngspice.stderr:
                return []
            raise SimulationError(f"ngspice refused 'setcirc': {self.ngspice.stderr.strip()[-400:]}") from error
        return [line for line in listing.splitlines() if line.strip() and "circuits loaded" not in line.lower()]

    def _command(self, command):
        from InSpice.Spice.NgSpice.Shared import NgSpiceCommandError

        try:
            output = self.ngspice.exec_command(command)
        except NgSpiceCommandError as error:
            self.log.append(f"> {command}\n{self.ngspice.stdout}\n{self.ngspice.stderr}")
            raise SimulationError(f"ngspice refused '{command}': {self.ngspice.stderr.strip()[-400:]}") from error
        self.log.append(f"> {command}\n{self.ngspice.stderr}")
        return output

    def load(self, deck):
        if deck == self.deck:
            return
        (self.folder / "deck.sp").write_text(deck)
        self.log = []
        self.altered = {}
        self.ngspice.exec_command("destroy all")
        # ngspice keeps every circuit it was given, about 1.4 MB each for a flip-flop deck, so a worker
        # that runs thousands of decks would run out of memory.
        if self.loaded:
            self.ngspice.exec_command("remcirc")
        self.ngspice.load_circuit(deck)
        self.loaded = True
        errors = self.ngspice.stdout.lower()
        if "error" in errors:
            raise SimulationError(f"ngspice could not load {self.folder / 'deck.sp'}: {errors[-400:]}")
        self.deck = deck

    def alter(self, commands):
        for command in commands:
            self._command(command)
            device, _, assignment = command.partition(" ")[2].partition(" ")
            self.altered[(device, assignment.partition("=")[0])] = command

    def reload(self, text=None):
        """Loads the deck (or text in its place) afresh and replays the alters, so no state of earlier
        runs is left."""
        deck, altered, log = self.deck, dict(self.altered), self.log
        self.deck = None
        self.load(text or deck)
        self.log = log + ["> (deck loaded afresh)"]
        self.alter(altered.values())

    def _counters(self):
        """ngspice's running totals for the loaded circuit, which start again from zero at every load."""
        values = {}
        for name, keyword in COUNTERS.items():
            text = self.ngspice.exec_command(f"rusage {keyword}")
            found = re.search(r"=\s*(\d+)\s*$", text.strip())
            if not found:
                raise SimulationError(f"ngspice gave no count for 'rusage {keyword}': {text.strip()[-200:]!r}")
            values[name] = int(found.group(1))
        return values

    def _tran(self, step, stop, maximum_step=None, gear=False):
        self._command(f"option method={'gear' if gear else 'trap'}")
        extra = f" 0 {maximum_step:.6g}" if maximum_step else ""
        stop = float(f"{stop:.6g}")
        before = self._counters()
        try:
            self._command(f"tran {step:.6g} {stop:.6g}{extra}")
        except SimulationError:
            return None
        finally:
            after = self._counters()
            for name in COUNTERS:
                self.statistics[name] += after[name] - before[name]
        stderr = self.ngspice.stderr.lower()
        plot = self.ngspice.plot(None, self.ngspice.last_plot)
        vectors = {name.lower(): np.real(np.asarray(vector._data, dtype=complex)).astype(float)
                   for name, vector in plot.items()}
        self.ngspice.exec_command("destroy all")
        if "time" not in vectors or vectors["time"][-1] < stop * (1 - 1e-6):
            return None
        if "timestep too small" in stderr or "aborted" in stderr:
            return None
        return vectors

    def tran(self, step, stop, label, maximum_step=None):
        """Runs one transient and, after a failure, tries again from a freshly loaded deck, then with gear
        and a quarter of the largest step, then with a 1 Tohm shunt on every node, then with the deck's .ic
        turned into .nodeset, and then fails with the deck kept. Without maximum_step, ngspice keeps the
        internal step within the print step."""
        self.retry = None
        self.statistics = dict.fromkeys(COUNTERS, 0)
        started = time.perf_counter()
        vectors = self._tran(step, stop, maximum_step)
        if vectors is None:
            self.retry = "reload"
            # The operating point starts from the last run's solution, which can keep it from converging.
            self.reload()
            vectors = self._tran(step, stop, maximum_step)
        if vectors is None:
            self.retry = "gear"
            vectors = self._tran(step, stop, maximum_step=(maximum_step or step) / 4, gear=True)
        if vectors is None:
            self.retry = "shunt"
            # Some Monte Carlo samples leave the operating point singular; 0.7 pA through the shunt at
            # 0.7 V is far below the cell's leakage. The deck is loaded again after, without the shunt.
            self.reload()
            self._command(f"option rshunt={SHUNT:g}")
            vectors = self._tran(step, stop, maximum_step)
            self.reload()
        if vectors is None and "\n.ic " in self.deck:
            self.retry = "nodeset"
            # A few Monte Carlo samples cannot solve the operating point with the storage nodes clamped by
            # .ic. The same levels as .nodeset only seed it, and the set-up capture still writes the state.
            deck = self.deck
            self.reload(deck.replace("\n.ic ", "\n.nodeset "))
            vectors = self._tran(step, stop, maximum_step)
            self.reload(deck)
        self.statistics["seconds"] = time.perf_counter() - started
        if vectors is None:
            (self.folder / "failed.log").write_text("\n".join(self.log))
            (self.folder / "failed_deck.sp").write_text(self.deck or "")
            raise SimulationError(
                f"{label}: transient failed with every retry; deck and log kept in {self.folder}")
        return vectors


_SESSION = None


def worker_session(folder, osdi):
    global _SESSION
    if _SESSION is None:
        _SESSION = Session(Path(folder) / f"worker{os.getpid()}", osdi)
    return _SESSION
