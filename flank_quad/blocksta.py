import argparse
import math
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from flank_quad.clocks import BLOCK_CLOCKS, ClockError, block_period_ns

ROOT = Path(__file__).resolve().parents[1]
STA_SCRIPT = ROOT / "block" / "sta.tcl"
CORNERS = ("tt", "ss", "ss_m40")
CLOCKS = ("clk", "p1", "p2", "p3", "p4")

# OpenSTA makes a path group of each capturing clock and one of the reset flops' recovery and removal.
# P1 opens only the non_seq_setup of the type 1 gates, which the runner replaces by its own checks, so
# p1 has no worst line and is left out here.
PATH_GROUPS = ("clk", "p2", "p3", "p4", "asynchronous")
KINDS = ("setup", "hold")
ASYNCHRONOUS_ROLES = {"setup": "recovery", "hold": "removal"}
EDGES = ("^", "v")
FLOW_SPEF = "6_final.spef"

# every input with a non-sequential check, and what drives it
GATE_INPUTS = {
    "gate_a/A": "static",
    "gate_b/A": "static",
    "gate_c/A": "dynamic",
    "gate_nand/A": "dynamic",
    "gate_nand/B": "dynamic",
    "gate_nand/C": "dynamic",
    "gate_back/A": "dynamic",
}

# The summary prints times to 0.1 ps, so sums of printed figures may be off by a few of those.
ROUNDING = 0.0003


class BlockStaError(ValueError):
    pass


@dataclass(frozen=True)
class LaunchBound:
    clock: str
    edge: str
    launch_pin: str
    floor: float

    def text(self):
        return f"{edge_name(self.clock, self.edge)} at {self.launch_pin} down to {self.floor:.2f} ns"


@dataclass(frozen=True)
class ListedMiss:
    """A gate input's failure, excused while every negative launch comes from a listed edge and none is below
    that edge's floor."""
    launches: tuple
    reason: str

    def bound(self):
        return " and ".join(launch.text() for launch in self.launches)


# Checks that fail and stay in, each with its reason and the bound of what it excuses, keyed as failures()
# keys them. They are printed as listed misses and do not fail the run, but one that no longer fails does,
# and so does one past its bound. None stands at present: since fq_ss times w3 from a replica of
# fq_nand3_t2, gate_back/A passes at every corner at the block clock of benches/block_clocks.toml.
LISTED_MISSES = {}


@dataclass(frozen=True)
class Worst:
    slack: float
    role: str
    endpoint: str


@dataclass(frozen=True)
class Clock:
    period: float
    rise: float
    fall: float


@dataclass(frozen=True)
class Reference:
    pin: str
    clock: str
    edge: str
    ideal: float
    arrival: float


@dataclass(frozen=True)
class Launch:
    data: str
    clock: str
    edge: str
    pin: str
    time: float
    arrival: float
    occurrence: float
    constraint: float
    slack: float
    opensta: float


@dataclass(frozen=True)
class GateCheck:
    data: str
    driver_kind: str
    driver: str
    reference_pin: str
    clock: str
    edge: str
    constraint: float
    slack: float
    opensta: float


@dataclass
class CornerReport:
    corner: str = ""
    period: float = None
    libraries: list = field(default_factory=list)
    spef: str = ""
    unannotated: tuple = None
    setup_warnings: int = None
    clocks: dict = field(default_factory=dict)
    # group -> kind -> Worst, or None where the group has no check of that kind
    worst: dict = field(default_factory=dict)
    # (group, kind, role) -> Worst
    roles: dict = field(default_factory=dict)
    # (group, role) -> Worst, OpenSTA's non-sequential checks, which are not used
    opensta: dict = field(default_factory=dict)
    # pin -> Reference, list of Launch, GateCheck
    references: dict = field(default_factory=dict)
    launches: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)

    def column(self, kind, asynchronous=False):
        """Worst slack of a kind over all groups, recovery or removal alone when asynchronous, as (Worst, group)."""
        found = [(worst, group) for (group, k, role), worst in self.roles.items()
                 if k == kind and (role == ASYNCHRONOUS_ROLES[kind]) == asynchronous]
        return min(found, key=lambda item: item[0].slack, default=(None, None))

    def worst_launch(self, pin):
        return min(self.launches[pin], key=lambda launch: launch.slack)


def negative(value):
    """A slack below zero. -0.0000 was negative before rounding, so it counts too."""
    return value < 0 or math.copysign(1.0, value) < 0


def read_number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise BlockStaError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise BlockStaError(f"{where}: {token!r} is not a finite number")
    return value


def read_count(token, where):
    if not token.isdigit():
        raise BlockStaError(f"{where}: {token!r} is not a whole number")
    return int(token)


def read_edge(token, where):
    if token not in EDGES:
        raise BlockStaError(f"{where}: {token!r} is not a clock edge")
    return token


def read_transition(token, where):
    if token not in ("rise", "fall"):
        raise BlockStaError(f"{where}: {token!r} is not a data transition")
    return token


def parse_report(text, name="report"):
    lines = text.splitlines()
    begins = [n for n, line in enumerate(lines) if line.strip() == "blocksta begin"]
    if len(begins) != 1:
        raise BlockStaError(f"{name}: expected one 'blocksta begin' line, found {len(begins)}")
    ends = [n for n, line in enumerate(lines) if line.strip() == "blocksta end"]
    if len(ends) != 1 or ends[0] < begins[0]:
        raise BlockStaError(f"{name}: the summary has no 'blocksta end' after its begin")

    report = CornerReport()
    for number in range(begins[0] + 1, ends[0]):
        where = f"{name}:{number + 1}"
        tokens = lines[number].split()
        if not tokens:
            continue
        keyword, rest = tokens[0], tokens[1:]
        header = {"corner": "corner", "period": "period", "spef": "spef", "unannotated": "unannotated",
                  "check_setup": "setup_warnings"}
        if keyword in header and getattr(report, header[keyword]) not in ("", None):
            raise BlockStaError(f"{where}: a second {keyword} line")

        # header
        if keyword == "corner" and len(rest) == 1:
            if rest[0] not in CORNERS:
                raise BlockStaError(f"{where}: unknown corner {rest[0]!r}")
            report.corner = rest[0]
        elif keyword == "period" and len(rest) == 1:
            report.period = read_number(rest[0], where)
            if report.period <= 0:
                raise BlockStaError(f"{where}: the period must be positive")
        elif keyword == "liberty" and len(rest) == 1:
            report.libraries.append(rest[0])
        elif keyword == "spef" and len(rest) == 1:
            report.spef = rest[0]
        elif keyword == "unannotated" and len(rest) == 2:
            report.unannotated = tuple(read_count(token, where) for token in rest)
        elif keyword == "check_setup" and len(rest) == 1:
            report.setup_warnings = read_count(rest[0], where)
        elif keyword == "clock" and len(rest) == 4:
            if rest[0] in report.clocks:
                raise BlockStaError(f"{where}: a second line for clock {rest[0]}")
            report.clocks[rest[0]] = Clock(*(read_number(token, where) for token in rest[1:]))

        # path groups
        elif keyword == "role" and len(rest) == 5 and rest[1] in KINDS:
            group, kind, role, slack, endpoint = rest
            if role.startswith("non-sequential"):
                raise BlockStaError(f"{where}: OpenSTA's {role} is not one of the checks that count")
            key = (group, kind, role)
            if key in report.roles:
                raise BlockStaError(f"{where}: a second {kind} line for role {role} of group {group}")
            report.roles[key] = Worst(read_number(slack, where), role, endpoint)
        elif keyword == "worst" and len(rest) in (3, 5) and rest[1] in KINDS:
            group, kind = rest[0], rest[1]
            if kind in report.worst.get(group, {}):
                raise BlockStaError(f"{where}: a second worst {kind} line for group {group}")
            if len(rest) == 3:
                if rest[2] != "none":
                    raise BlockStaError(f"{where}: a worst line is a slack, role and endpoint, or none")
                found = None
            else:
                found = Worst(read_number(rest[2], where), rest[3], rest[4])
            report.worst.setdefault(group, {})[kind] = found
        elif keyword == "opensta" and len(rest) == 4:
            group, role, slack, endpoint = rest
            if (group, role) in report.opensta:
                raise BlockStaError(f"{where}: a second OpenSTA {role} line for group {group}")
            report.opensta[(group, role)] = Worst(read_number(slack, where), role, endpoint)

        # dynamic gate inputs
        elif keyword == "reference" and len(rest) == 6:
            pin, reference_pin, clock, edge, ideal, arrival = rest
            if pin in report.references:
                raise BlockStaError(f"{where}: a second reference line for {pin}")
            report.references[pin] = Reference(reference_pin, clock, read_edge(edge, where),
                                               read_number(ideal, where), read_number(arrival, where))
        elif keyword == "launch" and len(rest) == 11:
            pin, data, clock, edge, launch_pin = rest[:5]
            numbers = [read_number(token, where) for token in rest[5:]]
            report.launches.setdefault(pin, []).append(
                Launch(read_transition(data, where), clock, read_edge(edge, where), launch_pin, *numbers))
        elif keyword == "gate" and len(rest) == 10:
            pin, data, kind, driver, reference_pin, clock, edge = rest[:7]
            if pin in report.gates:
                raise BlockStaError(f"{where}: a second gate line for {pin}")
            report.gates[pin] = GateCheck(read_transition(data, where), kind, driver, reference_pin, clock,
                                          read_edge(edge, where),
                                          *(read_number(token, where) for token in rest[7:]))
        else:
            raise BlockStaError(f"{where}: cannot read {lines[number].strip()!r}")

    check_complete(report, name)
    return report


def check_complete(report, name):
    for keyword, attribute in (("corner", "corner"), ("period", "period"), ("spef", "spef"),
                               ("unannotated", "unannotated"), ("check_setup", "setup_warnings")):
        if getattr(report, attribute) in ("", None):
            raise BlockStaError(f"{name}: the summary has no {keyword} line")
    if len(report.libraries) != 2:
        raise BlockStaError(f"{name}: expected the kit's and our Liberty, found {len(report.libraries)} liberty lines")
    if sorted(report.clocks) != sorted(CLOCKS):
        raise BlockStaError(f"{name}: expected clocks {', '.join(CLOCKS)}, found {', '.join(sorted(report.clocks))}")
    for clock, found in report.clocks.items():
        if abs(found.period - report.period) > ROUNDING:
            raise BlockStaError(f"{name}: clock {clock} has period {found.period:g}, "
                                f"not the corner's {report.period:g}")
    check_groups(report, name)
    check_gates(report, name)


def check_groups(report, name):
    if sorted(report.worst) != sorted(PATH_GROUPS):
        found = ", ".join(sorted(report.worst)) or "none"
        raise BlockStaError(f"{name}: expected path groups {', '.join(sorted(PATH_GROUPS))}, found {found}")
    for group, kinds in report.worst.items():
        for kind in KINDS:
            if kind not in kinds:
                raise BlockStaError(f"{name}: group {group} has no worst {kind} line")
            roles = [w for (g, k, _), w in report.roles.items() if (g, k) == (group, kind)]
            found = kinds[kind]
            if found is None:
                if roles:
                    raise BlockStaError(f"{name}: group {group} lists {kind} roles but no worst {kind}")
                continue
            # Roles whose slacks differ only past the printed digits tie here, and either may be the worst.
            lowest = min((w.slack for w in roles), default=None)
            if lowest != found.slack or found not in roles:
                raise BlockStaError(f"{name}: the worst {kind} of group {group} is not the lowest of its roles")
    for (group, kind, role) in report.roles:
        if group not in report.worst:
            raise BlockStaError(f"{name}: role {role} of group {group} has no worst line")
    for kind in KINDS:
        for asynchronous in (False, True):
            if report.column(kind, asynchronous)[0] is None:
                label = ASYNCHRONOUS_ROLES[kind] if asynchronous else kind
                raise BlockStaError(f"{name}: no path group has a {label} check")


def check_gates(report, name):
    """The summary's own arithmetic, done again from its printed figures."""
    for pin, kind in GATE_INPUTS.items():
        if pin not in report.gates:
            raise BlockStaError(f"{name}: {pin} has no non-sequential check")
        if report.gates[pin].driver_kind != kind:
            raise BlockStaError(f"{name}: {pin} has a {report.gates[pin].driver_kind} driver, expected {kind}")
    for pin in report.gates:
        if pin not in GATE_INPUTS:
            raise BlockStaError(f"{name}: {pin} has a non-sequential check that the runner does not expect")
    for pin in set(report.references) | set(report.launches):
        if pin not in report.gates:
            raise BlockStaError(f"{name}: {pin} has reference or launch lines but no gate line")

    for pin, gate in report.gates.items():
        reference = report.references.get(pin)
        launches = report.launches.get(pin)
        if reference is None or not launches:
            raise BlockStaError(f"{name}: {pin} has no reference line or no launch lines")
        if (reference.pin, reference.clock, reference.edge) != (gate.reference_pin, gate.clock, gate.edge):
            raise BlockStaError(f"{name}: the reference line of {pin} does not match its gate line")
        period = report.clocks[reference.clock].period
        ideal = report.clocks[reference.clock].rise if reference.edge == "^" else report.clocks[reference.clock].fall
        if abs(reference.ideal - ideal) > ROUNDING:
            raise BlockStaError(f"{name}: the reference edge of {pin} is not at its clock's ideal time {ideal:g}")
        for launch in launches:
            where = f"{name}: {pin} launched by {launch.clock} {launch.edge} at {launch.pin}"
            cycles = (launch.occurrence - reference.arrival) / period
            if abs(cycles - round(cycles)) * period > ROUNDING:
                raise BlockStaError(f"{where}: {launch.occurrence:.4f} is not an occurrence of the reference edge")
            if not launch.occurrence - period - ROUNDING <= launch.time < launch.occurrence + ROUNDING:
                raise BlockStaError(f"{where}: {launch.occurrence:.4f} is not the first reference edge after "
                                    f"the launch at {launch.time:.4f}")
            if launch.data != gate.data or abs(launch.constraint - gate.constraint) > ROUNDING:
                raise BlockStaError(f"{where}: the transition or constraint is not the gate line's")
            if abs(launch.occurrence - launch.constraint - launch.arrival - launch.slack) > ROUNDING:
                raise BlockStaError(f"{where}: the slack {launch.slack:.4f} is not the reference edge less the "
                                    f"constraint less the arrival")
        if gate.slack != min(launch.slack for launch in launches):
            raise BlockStaError(f"{name}: the slack of {pin} is not the lowest of its launches")
        if gate.opensta != min(launch.opensta for launch in launches):
            raise BlockStaError(f"{name}: OpenSTA's figure at {pin} is not the lowest of its launches")


def read_report(path, corner):
    path = Path(path)
    if not path.is_file():
        raise BlockStaError(f"report not found: {path}")
    report = parse_report(path.read_text(), str(path))
    if report.corner != corner:
        raise BlockStaError(f"{path}: the summary is for corner {report.corner}, expected {corner}")
    return report


def failures(report):
    """Each failing check as a key, which LISTED_MISSES uses, and a message."""
    corner = report.corner
    found = {}
    if report.unannotated != (0, 0):
        found[f"{corner} parasitics"] = (f"{report.unannotated[0]} drivers without parasitics and "
                                         f"{report.unannotated[1]} partly without")
    if report.setup_warnings:
        found[f"{corner} check_setup"] = f"check_setup reports {report.setup_warnings} lines"
    for (group, kind, role), worst in report.roles.items():
        if negative(worst.slack):
            found[f"{corner} {group} {role}"] = (f"{role_name(role)} slack {worst.slack:.4f} ns in group {group} "
                                                 f"at {worst.endpoint}")
    for pin, gate in report.gates.items():
        if negative(gate.slack):
            launch = report.worst_launch(pin)
            found[f"{corner} {pin}"] = (f"non-sequential slack {gate.slack:.4f} ns at {pin}, data launched by "
                                        f"{launch.clock} {launch.edge}")
    return found


def beyond_bound(report, pin, miss):
    """What a failing gate input shows beyond the bound of its listed miss, one line each."""
    floors = {(bound.clock, bound.edge, bound.launch_pin): bound.floor for bound in miss.launches}
    found = []
    for launch in report.launches[pin]:
        if not negative(launch.slack):
            continue
        where = f"{pin} has slack {launch.slack:.4f} ns from {edge_name(launch.clock, launch.edge)} at {launch.pin}"
        floor = floors.get((launch.clock, launch.edge, launch.pin))
        if floor is None:
            found.append(f"{where}, which is not a listed edge")
        elif launch.slack < floor:
            found.append(f"{where}, below its floor of {floor:.2f} ns")
    return found


def check_listed_misses(misses):
    for key, miss in misses.items():
        words = key.split()
        if len(words) != 2 or words[0] not in CORNERS or words[1] not in GATE_INPUTS:
            raise BlockStaError(f"listed miss '{key}' does not name a corner and a gate input")
        if not isinstance(miss, ListedMiss) or not miss.launches:
            raise BlockStaError(f"listed miss '{key}' has no bound")
        edges = set()
        for bound in miss.launches:
            if not isinstance(bound, LaunchBound):
                raise BlockStaError(f"listed miss '{key}' has a bound that is not a launching edge and floor")
            if bound.clock not in CLOCKS or bound.edge not in EDGES or not bound.launch_pin:
                raise BlockStaError(f"listed miss '{key}' does not name a launching clock edge and pin")
            if not (math.isfinite(bound.floor) and bound.floor < 0):
                raise BlockStaError(f"listed miss '{key}' has a floor of {bound.floor}, not a negative slack")
            if (bound.clock, bound.edge, bound.launch_pin) in edges:
                raise BlockStaError(f"listed miss '{key}' bounds {bound.clock} {bound.edge} twice")
            edges.add((bound.clock, bound.edge, bound.launch_pin))
        if not miss.reason.strip():
            raise BlockStaError(f"listed miss '{key}' gives no reason")


def role_name(role):
    return role.replace("_", " ")


# running

def find_spef(results):
    """The flow's SPEF of the routed block."""
    flow_spef = results / FLOW_SPEF
    if not flow_spef.is_file():
        raise BlockStaError(f"{flow_spef} not found")
    return flow_spef


def run_corners(corners, results, spef, out, clocks=BLOCK_CLOCKS):
    try:
        periods = {corner: block_period_ns(corner, clocks) for corner in corners}
    except ClockError as problem:
        raise BlockStaError(str(problem)) from None
    sta = shutil.which("sta")
    if sta is None:
        raise BlockStaError("sta not found on PATH")
    if not (results / "6_final.v").is_file():
        raise BlockStaError(f"{results / '6_final.v'} not found")

    # one process per corner, all at once
    running = []
    for corner in corners:
        path = out / f"sta_{corner}.txt"
        path.unlink(missing_ok=True)
        env = dict(os.environ, BLOCKSTA_CORNER=corner, BLOCKSTA_RESULTS=str(results), BLOCKSTA_SPEF=str(spef),
                   BLOCKSTA_PERIOD=f"{periods[corner]:.4f}")
        stream = path.open("w")
        process = subprocess.Popen([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)],
                                   env=env, stdout=stream, stderr=subprocess.STDOUT)
        running.append((corner, path, process, stream))
    statuses = {}
    for corner, path, process, stream in running:
        statuses[corner] = (process.wait(), path)
        stream.close()
    return statuses


def collect(corners, statuses, misses=LISTED_MISSES):
    """Readable reports, the problems that fail the run and the listed misses that were seen within their bounds."""
    check_listed_misses(misses)
    reports, problems, seen, failing = {}, [], {}, set()
    for corner in corners:
        status, path = statuses[corner]
        if status != 0:
            problems.append(f"{corner}: sta exited with status {status}, see {path}")
            continue
        try:
            reports[corner] = read_report(path, corner)
        except BlockStaError as problem:
            problems.append(f"{corner}: {problem}")
            continue
        for key, message in failures(reports[corner]).items():
            failing.add(key)
            miss = misses.get(key)
            if miss is None:
                problems.append(f"{corner}: {message}")
                continue
            beyond = beyond_bound(reports[corner], key.split()[1], miss)
            if not beyond:
                seen[key] = message
            for line in beyond:
                problems.append(f"{corner}: {line}, so listed miss '{key}' ({miss.bound()}) does not excuse it")
    for key in misses:
        if key.split()[0] in reports and key not in failing:
            problems.append(f"listed miss '{key}' no longer fails, so it comes off the list")
    return reports, problems, seen


# report

def slack_cell(worst, group):
    if worst is None:
        return "none"
    return f"{worst.slack:.4f} ({group}, {role_name(worst.role)} at {worst.endpoint})"


def edge_name(clock, edge):
    return f"{clock.upper()} {'rising' if edge == '^' else 'falling'}"


def markdown(corners, reports, problems, seen, spef_note, results, misses=LISTED_MISSES):
    lines = [
        "# Static timing of fq_block",
        "",
        f"OpenSTA times the routed netlist in {results} with the parasitics of {spef_note}. The block's own "
        "constraints are read at each corner's clock period, and each phase line is a clock generated at its "
        "fq_cs_x1 pin, so every phase edge reaches the gates through its real path with propagated latency. "
        "Each corner reads the kit's Liberty and ours. The kit has no slow Liberty at -40 C, so ss_m40 pairs "
        "our slow -40 C Liberty with the kit's slow 125 C one. Slacks are in ns.",
        "",
        "## Summary",
        "",
        "| corner | period | Liberty | worst setup | worst hold | recovery | removal | result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        report = reports.get(corner)
        if report is None:
            lines.append(f"| {corner} | | | | | | | FAIL: no readable report |")
            continue
        libraries = ", ".join(Path(p).stem for p in report.libraries)
        cells = [slack_cell(*report.column(kind, asynchronous)) for asynchronous in (False, True) for kind in KINDS]
        keys = failures(report)
        verdict = "FAIL" if any(key not in seen for key in keys) else "listed misses" if keys else "pass"
        lines.append(f"| {corner} | {report.period:g} | {libraries} | {' | '.join(cells)} | {verdict} |")
    lines += ["", "Setup and hold take in every path group's checks, latch setup among them, except OpenSTA's "
              "non-sequential checks, which are replaced by the checks of the next section. Recovery and removal "
              "are the reset flops' checks of rst_n. A latch setup slack of zero means that the data came after "
              "the latch opened and borrowed time, which fails only when it needs more than the enable leaves "
              "before its setup to the closing edge."]

    lines += ["", "## Path groups", "", "| corner | group | kind | check | worst slack | endpoint |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        report = reports.get(corner)
        if report is None:
            continue
        for (group, kind, role), worst in sorted(report.roles.items(), key=lambda item: (item[0][0], item[0][1],
                                                                                          item[1].slack)):
            lines.append(f"| {corner} | {group} | {kind} | {role_name(role)} | {worst.slack:.4f} | {worst.endpoint} |")

    lines += [
        "", "## Inputs of the dynamic gates", "",
        "A gate cannot recover from an input that falls once its evaluate is open, so each input has a "
        "non_seq_setup to the edge that opens the evaluate. We take the data at the input from each clock "
        "edge that launches it and check it against the first occurrence of the opening edge after the "
        "launching edge, with the clock waveform and the propagated latency of both. The slack is that "
        "occurrence, less the Liberty constraint, which is negative for these cells, less the arrival. "
        "Clock reconvergence pessimism is not credited, which here costs under 1 ps.",
        "",
        "OpenSTA's own non-sequential figure is listed beside ours and not used. OpenSTA 3.1.0 puts the "
        "reference edge of such a check at time 0 plus its latency, wherever the edge lies in the waveform, "
        "and never moves it to a later cycle, so for P3 it measures against an edge half a period early and "
        "for data launched late in the cycle against the opening edge that came before the launch.",
        "",
        "| corner | input | driver | opening edge | launched by | launch | arrival | opening edge at | constraint "
        "| slack | OpenSTA, not used |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        report = reports.get(corner)
        if report is None:
            continue
        for pin in GATE_INPUTS:
            gate = report.gates[pin]
            launch = report.worst_launch(pin)
            verdict = "" if not negative(gate.slack) else " (listed miss)" if f"{corner} {pin}" in seen else " (FAIL)"
            lines.append(f"| {corner} | {pin} | {gate.driver_kind}, {gate.driver} | {edge_name(gate.clock, gate.edge)} "
                         f"at {gate.reference_pin} | {edge_name(launch.clock, launch.edge)} at {launch.pin} | "
                         f"{launch.time:.4f} | {launch.arrival:.4f} | {launch.occurrence:.4f} | "
                         f"{gate.constraint:.4f} | {gate.slack:.4f}{verdict} | {gate.opensta:.4f} |")
    lines += ["", "Each row is the input's worst launch. All launches are in the sta_CORNER.txt summaries."]

    lines += ["", "## Result", ""]
    if seen:
        lines += ["| listed miss | result | bound | reason |", "|---|---|---|---|"]
        for key, message in seen.items():
            lines.append(f"| {key} | {message} | {misses[key].bound()} | {misses[key].reason} |")
        lines.append("")
    if problems:
        lines += [f"{len(problems)} problems:", ""] + [f"- {problem}" for problem in problems]
    else:
        passed = "pass" if not seen else "pass apart from the listed misses"
        lines.append(f"All {len(corners)} corners {passed}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Static timing of the routed fq_block at each corner")
    parser.add_argument("--results", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    args = parser.parse_args(argv)
    results = args.results.resolve()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        check_listed_misses(LISTED_MISSES)
        spef = find_spef(results)
        statuses = run_corners(args.corners, results, spef, out)
    except BlockStaError as problem:
        raise SystemExit(f"blocksta: {problem}")
    reports, problems, seen = collect(args.corners, statuses, LISTED_MISSES)
    shown = args.results if not args.results.is_absolute() else results
    text = markdown(args.corners, reports, problems, seen, f"the flow's {FLOW_SPEF}", shown, LISTED_MISSES)
    (out / "blocksta.md").write_text(text)
    print(text, end="")
    if problems:
        raise SystemExit(f"blocksta: {len(problems)} problems, see {out / 'blocksta.md'}")


if __name__ == "__main__":
    main()
