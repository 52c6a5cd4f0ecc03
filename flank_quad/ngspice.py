import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# The guard only catches a hung simulator and fails the run. No measurement
# is ever cut short by it, so it is set far above the longest bench.
HANG_GUARD_SECONDS = 900

KIT = "ihp-sg13g2"
DEFAULT_WORKERS = 3


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    figures: tuple[str, ...]


@dataclass(frozen=True)
class Outcome:
    name: str
    folder: Path
    figures: dict | None = None
    error: str | None = None

    @property
    def ok(self):
        return self.error is None


def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's .spiceinit cannot be found")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"the kit's .spiceinit is missing at {path}")
    return path


def check_output(output, name):
    for line in output.splitlines():
        if "Error" in line or "error:" in line:
            raise SimulationError(f"{name}: ngspice reported an error: {line.strip()}")
        if "failed" in line:
            raise SimulationError(f"{name}: a measurement failed: {line.strip()}")


def parse_figures(output, names, deck_name="deck"):
    figures = {}
    for figure in names:
        pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
        tokens = pattern.findall(output)
        if not tokens:
            raise SimulationError(f"{deck_name}: figure {figure} is missing from the ngspice output")
        values = set()
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise SimulationError(f"{deck_name}: figure {figure} has an unparsable value {token!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"{deck_name}: figure {figure} is not finite ({token})")
            values.add(value)
        if len(values) > 1:
            raise SimulationError(f"{deck_name}: figure {figure} is printed with different values {sorted(values)}")
        figures[figure] = values.pop()
    return figures


def prepare_folder(deck, workdir):
    folder = Path(workdir) / deck.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # One thread per run, whatever the deck says
    init = kit_spiceinit().read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "deck.spice").write_text(deck.text)
    return folder


def run_deck(deck, workdir, executable="ngspice"):
    folder = prepare_folder(deck, workdir)
    program = shutil.which(executable)
    if program is None:
        raise SimulationError(f"{deck.name}: ngspice executable {executable!r} not found on PATH")

    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
    try:
        result = subprocess.run(
            [program, "-b", "deck.spice"],
            cwd=folder,
            env=environment,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
            text=True,
            errors="replace",
            timeout=HANG_GUARD_SECONDS,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name}: ngspice hung past the {HANG_GUARD_SECONDS} s guard") from None
    except OSError as problem:
        raise SimulationError(f"{deck.name}: ngspice could not be started: {problem}") from None

    (folder / "ngspice.log").write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with status {result.returncode}, see {folder / 'ngspice.log'}")
    check_output(result.stdout, deck.name)
    return parse_figures(result.stdout, deck.figures, deck.name)


def run_one(deck, workdir, executable):
    folder = Path(workdir) / deck.name
    try:
        return Outcome(deck.name, folder, figures=run_deck(deck, workdir, executable))
    except SimulationError as problem:
        return Outcome(deck.name, folder, error=str(problem))


def run_decks(decks, workdir, workers=DEFAULT_WORKERS, executable="ngspice"):
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise ValueError("deck names must be unique, each run has its own folder")
    if workers < 1:
        raise ValueError("at least one worker is needed")
    if not decks:
        return []

    with ProcessPoolExecutor(max_workers=min(workers, len(decks))) as pool:
        futures = [pool.submit(run_one, deck, workdir, executable) for deck in decks]
        return [future.result() for future in futures]
