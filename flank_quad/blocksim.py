import argparse
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from flank_quad.clocks import BLOCK_CLOCKS, ClockError, block_period_ns

BENCH = Path("block/sim/fq_block_tb.v")
TOP = "fq_block_tb"
VIEWS = Path("views/verilog")
KIT = "ihp-sg13g2"
KIT_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")
SIGNALS = ("random", "parity", "dyn_a", "dyn_b", "dyn_c", "dyn_nand", "dyn_back")
BITS = SIGNALS[1:]
LOW_KEYS = tuple(f"{signal}_low" for signal in BITS)
SUMMARY_KEYS = ("cycles", "seed", "period_ps") + SIGNALS + LOW_KEYS + ("x", "result")
DIRECTIONS = ("low", "high")
REPORT = "blocksim.md"

@dataclass(frozen=True)
class ListedMiss:
    reason: str
    seed: int
    cycles: int
    count: int
    direction: str

    @property
    def bound(self):
        return f"{self.count} mismatches at seed {self.seed} in {self.cycles} cycles, every one reading {self.direction}"


# Signals that mismatch and stay in, each with its reason and the bound of what it excuses: the count at
# the bench's own seed and cycle count, and the direction of every mismatch (low reads 0 where 1 is
# expected). Any other mismatch, any unknown value, a listed signal outside its bound and a listed
# signal that matches again all fail. None stands at present.
LISTED_MISSES = {}

# fq_ss delays SS2 only in its specify block, so without -gspecify P1 and P3 never open.
COMPILE_OPTIONS = ("-gspecify",)

# The guard only catches a hung simulator and fails the run. The bench itself ends after a
# count of cycles, which takes well under a second.
HANG_GUARD_SECONDS = 600

COMPILE_WARNING = re.compile(r"(.+?):\d+: (?:warning|sorry)")
SUMMARY = re.compile(r"BLOCKSIM summary (.*)")
MISMATCH = re.compile(r"BLOCKSIM mismatch cycle=(\d+) signal=(\w+) seen=([01xz]+) expected=([01xz]+)")


class BlockSimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mismatch:
    cycle: int
    signal: str
    seen: str
    expected: str


@dataclass(frozen=True)
class Summary:
    cycles: int
    seed: int
    mismatches: dict
    unknown: int
    period_ps: int
    passed: bool
    printed: tuple = ()
    low: dict = field(default_factory=dict)


# inputs

def kit_models(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise BlockSimError("PDK_ROOT is not set, so the kit's Verilog models cannot be found")
    folder = Path(root) / KIT / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / name for name in KIT_MODELS]


def sources(netlist, bench=BENCH, views=VIEWS, kit=None):
    """The bench, the netlist, the cell models and the kit models, each checked to be there."""
    netlist, bench, views = Path(netlist), Path(bench), Path(views)
    if not netlist.is_file():
        raise BlockSimError(f"netlist not found: {netlist}")
    if not bench.is_file():
        raise BlockSimError(f"bench not found: {bench}")
    cells = sorted(views.glob("*.v")) if views.is_dir() else []
    if not cells:
        raise BlockSimError(f"no cell models in {views}")
    models = kit_models() if kit is None else [Path(p) for p in kit]
    missing = [str(p) for p in models if not p.is_file()]
    if missing:
        raise BlockSimError(f"kit model not found: {', '.join(missing)}")
    return bench, netlist, cells, models


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BlockSimError(f"{name} not found on PATH")
    return path


# simulation

def run_tool(command, log, what):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                text=True, timeout=HANG_GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        raise BlockSimError(f"{what} did not finish within the hang guard of {HANG_GUARD_SECONDS} s") from None
    log.write_text(result.stdout)
    return result


def block_period_ps(clocks=BLOCK_CLOCKS):
    """The period of the block clock at tt 25 C, whose delays the cell models carry."""
    try:
        return int(math.ceil(block_period_ns("tt", clocks) * 1e3))
    except ClockError as problem:
        raise BlockSimError(str(problem)) from None


def simulate(netlist, out, bench=BENCH, views=VIEWS, kit=None, cycles=None, seed=None, clocks=BLOCK_CLOCKS):
    """Compile the bench with the netlist and the cell and kit models, run it and read its summary."""
    period_ps = block_period_ps(clocks)
    bench, netlist, cells, models = sources(netlist, bench, views, kit)
    files = [bench, netlist, *cells, *models]
    iverilog, vvp = tool("iverilog"), tool("vvp")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    program = out / "fq_block_tb.vvp"
    program.unlink(missing_ok=True)

    # compile
    command = [iverilog, *COMPILE_OPTIONS, "-s", TOP, "-o", str(program), *map(str, files)]
    result = run_tool(command, out / "compile.txt", "iverilog")
    if result.returncode != 0 or not program.is_file():
        errors = [line for line in result.stdout.splitlines() if "error" in line.lower()]
        shown = "; ".join(errors[:3]) or result.stdout.strip()[-300:]
        raise BlockSimError(f"iverilog failed with exit {result.returncode}: {shown}")

    # The loop's timing rests on the cell models' path delays, so a warning is allowed only on the
    # kit models, whose paths all have zero delay.
    allowed = {str(path) for path in models}
    for line in result.stdout.splitlines():
        match = COMPILE_WARNING.match(line)
        if match and match.group(1) not in allowed:
            raise BlockSimError(f"iverilog warned outside the kit models: {line.strip()}")

    # run
    command = [vvp, "-n", str(program), f"+period_ps={period_ps}"]
    if cycles is not None:
        command.append(f"+cycles={cycles}")
    if seed is not None:
        command.append(f"+seed={seed}")
    result = run_tool(command, out / "simulation.txt", "vvp")
    summary = parse_summary(result.stdout)
    if cycles is not None and summary.cycles != cycles:
        raise BlockSimError(f"the bench checked {summary.cycles} cycles, not the {cycles} asked for")
    if seed is not None and summary.seed != seed:
        raise BlockSimError(f"the bench ran seed {summary.seed}, not the {seed} asked for")
    if summary.period_ps != period_ps:
        raise BlockSimError(f"the bench ran a period of {summary.period_ps} ps, not the {period_ps} ps asked for")
    if summary.passed and result.returncode != 0:
        raise BlockSimError(f"vvp exited with {result.returncode} after a passing summary")
    return summary


def parse_summary(text):
    found = [m for m in map(SUMMARY.fullmatch, text.splitlines()) if m]
    if len(found) != 1:
        raise BlockSimError(f"the simulation printed {len(found)} summary lines, not one")
    fields = {}
    for token in found[0].group(1).split():
        key, equals, value = token.partition("=")
        if not equals or key not in SUMMARY_KEYS or key in fields:
            raise BlockSimError(f"summary field {token!r} is unknown, repeated or has no value")
        fields[key] = value
    missing = [key for key in SUMMARY_KEYS if key not in fields]
    if missing:
        raise BlockSimError(f"summary lacks {', '.join(missing)}")
    counts = {}
    for key in SUMMARY_KEYS[:-1]:
        if not re.fullmatch(r"\d+", fields[key]):
            raise BlockSimError(f"summary field {key}={fields[key]!r} is not a count")
        counts[key] = int(fields[key])
    if fields["result"] not in ("PASS", "FAIL"):
        raise BlockSimError(f"summary result {fields['result']!r} is not PASS or FAIL")
    if counts["cycles"] < 1:
        raise BlockSimError("the summary reports no cycles checked")

    # The result is recounted from the fields, and a line that contradicts itself is not read.
    mismatches = {signal: counts[signal] for signal in SIGNALS}
    low = {signal: counts[f"{signal}_low"] for signal in BITS}
    for signal, count in low.items():
        if count > mismatches[signal]:
            raise BlockSimError(f"summary counts {count} low mismatches of {signal} among {mismatches[signal]}")
    passed = counts["x"] == 0 and not any(mismatches.values())
    if passed != (fields["result"] == "PASS"):
        raise BlockSimError(f"summary result {fields['result']} disagrees with its counts")

    printed = []
    for line in text.splitlines():
        if line.startswith("BLOCKSIM mismatch"):
            match = MISMATCH.fullmatch(line)
            if not match or match.group(2) not in SIGNALS:
                raise BlockSimError(f"cannot read the mismatch line {line!r}")
            printed.append(Mismatch(int(match.group(1)), match.group(2), match.group(3), match.group(4)))
    if printed and passed:
        raise BlockSimError("the simulation printed mismatches under a passing summary")
    return Summary(counts["cycles"], counts["seed"], mismatches, counts["x"], counts["period_ps"], passed,
                   tuple(printed), low)


# verdict

def count_judged(summary, miss):
    return (summary.seed, summary.cycles) == (miss.seed, miss.cycles)


def outside_bound(signal, summary, miss):
    """Why a listed signal's mismatches are outside its bound, or None when they are within it."""
    count = summary.mismatches[signal]
    low = summary.low.get(signal, 0)
    if miss.direction not in DIRECTIONS:
        return f"{signal} is listed with direction {miss.direction!r}, not low or high"
    if miss.direction == "low" and low != count:
        return f"{signal} has {count - low} mismatches that do not read low"
    if miss.direction == "high" and low:
        return f"{signal} has {low} mismatches that read low"
    if count_judged(summary, miss) and count != miss.count:
        return f"{signal} has {count} mismatches where its bound is {miss.count}"
    return None


def verdict(signal, summary, misses=LISTED_MISSES):
    count = summary.mismatches[signal]
    if signal not in misses:
        return "FAIL" if count else "pass"
    if not count:
        return "FAIL, listed but matches"
    if outside_bound(signal, summary, misses[signal]):
        return "FAIL, outside its bound"
    return "listed miss"


def failures(summary, misses=LISTED_MISSES):
    """Everything that fails the run, in words. An empty list is a pass."""
    problems = []
    unknown_names = sorted(set(misses) - set(BITS))
    if unknown_names:
        problems.append(f"listed signals {', '.join(unknown_names)} are not one-bit signals checked by the bench")
    unlisted = [s for s in SIGNALS if summary.mismatches[s] and s not in misses]
    if unlisted:
        counts = ", ".join(f"{s} {summary.mismatches[s]}" for s in unlisted)
        problems.append(f"mismatches outside the listed misses: {counts}")
    stale = [s for s in BITS if s in misses and not summary.mismatches[s]]
    if stale:
        problems.append(f"listed misses that no longer mismatch: {', '.join(stale)}")
    for signal in BITS:
        if signal in misses and summary.mismatches[signal]:
            problem = outside_bound(signal, summary, misses[signal])
            if problem:
                problems.append(f"listed miss outside its bound: {problem}")
    if summary.unknown:
        problems.append(f"{summary.unknown} unknown values")
    return problems


# report

def report(netlist, summary=None, error=None, views=VIEWS, misses=LISTED_MISSES):
    lines = ["# Gate-level simulation of fq_block", ""]
    if summary is None:
        lines += [f"The simulation of `{netlist}` could not be read, so it does not pass.", "", f"Reason: {error}"]
        return "\n".join(lines) + "\n"
    total = sum(summary.mismatches.values())
    problems = failures(summary, misses)
    listed = [s for s in SIGNALS if s in misses]
    if problems:
        result = "FAIL"
    elif any(summary.mismatches[s] for s in listed):
        result = "pass with listed misses"
    else:
        result = "pass"
    lines += [
        "| item | value |",
        "|---|---|",
        f"| netlist | `{netlist}` |",
        f"| cell models | `{views}` |",
        f"| cycles checked | {summary.cycles} |",
        f"| seed | {summary.seed} |",
        f"| CLK period | {summary.period_ps / 1e3:g} ns, the block clock at tt 25 C |",
        f"| mismatches | {total} |",
        f"| unknown values | {summary.unknown} |",
        f"| result | {result} |",
        "",
    ]
    if problems:
        lines += ["## Failures", ""]
        lines += [f"- {problem[0].upper()}{problem[1:]}." for problem in problems]
        lines += [""]
    lines += ["## Mismatches per signal", "", "| signal | mismatches | reading low | result |", "|---|---|---|---|"]
    for signal, count in summary.mismatches.items():
        low = summary.low.get(signal, "")
        lines.append(f"| {signal} | {count} | {low} | {verdict(signal, summary, misses)} |")
    if listed:
        lines += ["", "## Listed misses", "", "| signal | mismatches | bound | reason |", "|---|---|---|---|"]
        for signal in listed:
            miss = misses[signal]
            bound = miss.bound if count_judged(summary, miss) else (
                f"{miss.bound}; at seed {summary.seed} in {summary.cycles} cycles only the direction is judged")
            lines.append(f"| {signal} | {summary.mismatches[signal]} | {bound} | {miss.reason} |")
    if summary.printed:
        lines += ["", "## First mismatches", "", "| cycle | signal | seen | expected |", "|---|---|---|---|"]
        lines += [f"| {m.cycle} | {m.signal} | {m.seen} | {m.expected} |" for m in summary.printed]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate-level simulation of fq_block against the bench's reference")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--bench", default=BENCH)
    parser.add_argument("--views", default=VIEWS)
    parser.add_argument("--kit-model", action="append", dest="kit", help="kit Verilog file, once for each")
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)
    if args.cycles is not None and args.cycles < 1:
        parser.error("--cycles must be at least 1")
    if args.seed is not None and args.seed < 0:
        parser.error("--seed must not be negative")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        summary = simulate(args.netlist, out, args.bench, args.views, args.kit, args.cycles, args.seed)
    except BlockSimError as problem:
        (out / REPORT).write_text(report(args.netlist, error=problem))
        raise SystemExit(f"blocksim: {problem}")
    text = report(args.netlist, summary, views=args.views)
    (out / REPORT).write_text(text)
    print(text, end="")
    problems = failures(summary)
    if problems:
        raise SystemExit(f"blocksim: {'; '.join(problems)} in {summary.cycles} cycles")


if __name__ == "__main__":
    main()
