import argparse
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .levels import CONFIG, LevelError, stated_swing

LIMITS = Path("signoff/fq.limits.toml")

# fq_rot8_y is a type 1 block whose Y leaves the macro, so it is a dynamic net of the block too.
DYNAMIC_CELLS = ("fq_inv_t1", "fq_inv_t2", "fq_inv_t3", "fq_inv_t4", "fq_nand3_t2", "fq_aoi22_t3", "fq_rot8_y")
DYNAMIC_PIN = "Y"
SUPPLY_NETS = ("VDD", "VSS")
CAPACITANCE_UNITS = {"FF": 1.0, "PF": 1e3, "NF": 1e6, "UF": 1e9}
HEADER_KEYWORDS = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
                   "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
VERILOG_KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "supply0", "supply1",
                    "reg", "tri", "parameter", "localparam", "timescale"}


class CouplingError(ValueError):
    pass


@dataclass(frozen=True)
class ListedMiss:
    design: str
    nets: tuple
    reason: str


# The block's dynamic nets as fq_block's RTL names them. The listing excuses only an undecided net.
LISTED_MISSES = (
    ListedMiss(
        "fq_block",
        ("dyn_a", "dyn_nand", "dyn_back"),
        "The platform's OpenRCX rules give no coupling from 0.42 um on, and these nets keep twice the minimum "
        "spacing, so the extraction cannot give them any coupling to a signal net (pending row block:coupling_rules).",
    ),
)


@dataclass(frozen=True)
class Limit:
    share: float
    binding: str
    budgets: dict


@dataclass
class Parasitics:
    ground: dict = field(default_factory=dict)
    coupling: dict = field(default_factory=dict)
    supplies: set = field(default_factory=set)
    design: str = ""


@dataclass(frozen=True)
class Share:
    net: str
    driver: str
    total: float
    coupled: float
    aggressor: str
    aggressor_coupled: float
    decided: bool = True

    @property
    def share(self):
        return self.coupled / self.total


@dataclass(frozen=True)
class Verdict:
    share: Share
    result: str
    note: str


def _load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"limits not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CouplingError(f"{path}: {error}") from None


def coupling_limit(config=CONFIG, limits=LIMITS):
    """Largest share of a dynamic net's capacitance that may couple to full-swing nets, and the budget that sets it."""
    highest_0, _ = stated_swing(config)
    table = _load_toml(limits)
    supplies = {c.get("name"): c.get("vdd") for c in table.get("corner", [])}
    if not supplies or not all(isinstance(v, (int, float)) and v > 0 for v in supplies.values()):
        raise CouplingError(f"{limits}: every corner needs a positive vdd, got {supplies}")
    rows = [s for s in table.get("spec", []) if s.get("name") == "chain_margin"]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise CouplingError(f"{limits}: no single chain_margin row with a min")
    scale = {"mV": 1e-3, "V": 1.0}.get(rows[0].get("unit", "V"))
    if scale is None:
        raise CouplingError(f"{limits}: chain_margin unit {rows[0]['unit']!r} is not mV or V")
    margin = rows[0]["min"] * scale
    fast = max(supplies, key=supplies.get)
    slow = min(supplies, key=supplies.get)

    # A held 0 at 0 V rises by the share times the aggressor's swing, so its budget is set at the highest
    # supply. The held 1 is closest to the chain margin at the slow corner, where the aggressors swing the
    # slow supply.
    budgets = {
        "held 0": (highest_0 / supplies[fast],
                   f"the highest 0 of {highest_0:g} V over the {supplies[fast]:g} V of {fast}"),
        "held 1": (margin / supplies[slow],
                   f"the {margin * 1e3:g} mV chain margin over the {supplies[slow]:g} V of {slow}"),
    }
    binding = min(budgets, key=lambda name: budgets[name][0])
    return Limit(budgets[binding][0], binding, budgets)


# SPEF

def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def split_node(text, delimiter):
    """A node's net or instance part and its index or pin, split at the last delimiter that is not escaped."""
    for position in range(len(text) - 1, 0, -1):
        if text[position] == delimiter and text[position - 1] != "\\":
            return text[:position], text[position + 1:]
    return text, None


def read_value(token, scale, where):
    try:
        value = float(token)
    except ValueError:
        raise CouplingError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise CouplingError(f"{where}: {token!r} is not a capacitance")
    return value * scale


def read_spef(path):
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"SPEF not found: {path}")
    names, delimiter, scale, design = {}, ":", None, ""
    supplies = set(SUPPLY_NETS)
    pins, ground, entries = {}, {}, []
    section, net = None, None

    def mapped(text):
        return unescape(names.get(text, text))

    def node(text):
        owner, suffix = split_node(text, delimiter)
        return mapped(owner), (unescape(suffix) if suffix is not None else None)

    for number, raw in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        tokens = line.split()
        keyword = tokens[0].upper()

        # header and name map
        if net is None and keyword in HEADER_KEYWORDS:
            if keyword == "*DELIMITER" and len(tokens) == 2:
                delimiter = tokens[1]
            elif keyword == "*DESIGN" and len(tokens) > 1:
                design = line.split(None, 1)[1].strip().strip('"')
            elif keyword == "*C_UNIT":
                if len(tokens) != 3 or tokens[2].upper() not in CAPACITANCE_UNITS:
                    raise CouplingError(f"{where}: *C_UNIT must be a number and one of {sorted(CAPACITANCE_UNITS)}")
                scale = read_value(tokens[1], CAPACITANCE_UNITS[tokens[2].upper()], where)
            continue
        if keyword in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            if net is not None:
                raise CouplingError(f"{where}: {tokens[0]} inside *D_NET {net}")
            section = keyword
            continue
        if keyword == "*R_NET":
            raise CouplingError(f"{where}: reduced nets (*R_NET) are not read")

        # nets
        if keyword == "*D_NET":
            if net is not None:
                raise CouplingError(f"{where}: *D_NET before the *END of {net}")
            if scale is None:
                raise CouplingError(f"{where}: no *C_UNIT before the first *D_NET")
            if len(tokens) != 3:
                raise CouplingError(f"{where}: *D_NET needs a net and a total capacitance")
            read_value(tokens[2], scale, where)
            net = mapped(tokens[1])
            if net in ground:
                raise CouplingError(f"{where}: net {net} has a second *D_NET")
            ground[net] = 0.0
            section = None
            continue
        if keyword == "*END":
            if net is None:
                raise CouplingError(f"{where}: *END outside a *D_NET")
            net, section = None, None
            continue
        if keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
            if net is None:
                raise CouplingError(f"{where}: {tokens[0]} outside a *D_NET")
            section = keyword
            continue

        # entries
        if section == "*NAME_MAP":
            if len(tokens) != 2 or not re.fullmatch(r"\*\d+", tokens[0]):
                raise CouplingError(f"{where}: a name map entry is an index and a name")
            names[tokens[0]] = tokens[1]
        elif section in ("*POWER_NETS", "*GROUND_NETS"):
            supplies.update(mapped(token) for token in tokens)
        elif section == "*PORTS":
            pass
        elif section == "*CONN":
            if keyword not in ("*P", "*I") or len(tokens) < 3:
                raise CouplingError(f"{where}: a connection is *P or *I with a node and a direction")
            pins[node(tokens[1])] = net
        elif section == "*CAP":
            if len(tokens) not in (3, 4):
                raise CouplingError(f"{where}: a *CAP entry is an index, one or two nodes and a value")
            if not re.fullmatch(r"[-+.\deE]+", tokens[-1]):
                raise CouplingError(f"{where}: the *CAP entry has no value, {tokens[-1]!r} is not a number")
            value = read_value(tokens[-1], scale, where)
            if len(tokens) == 3:
                ground[net] += value
            else:
                entries.append((net, node(tokens[1]), node(tokens[2]), value, where))
        elif section in ("*RES", "*INDUC"):
            if len(tokens) != 4:
                raise CouplingError(f"{where}: a {section} entry is an index, two nodes and a value")
        else:
            raise CouplingError(f"{where}: {tokens[0]!r} outside any section")
    if net is not None:
        raise CouplingError(f"{path}: *D_NET {net} has no *END")
    if not ground:
        raise CouplingError(f"{path}: no *D_NET")

    def owner(key):
        if key in pins:
            return pins[key]
        if key[0] in ground or key[0] in supplies:
            return key[0]
        return None

    # coupling, once per pair of nodes
    listed = {}
    for net, first, second, value, where in entries:
        nets = (owner(first), owner(second))
        for key, found in zip((first, second), nets):
            if found is None:
                raise CouplingError(f"{where}: node {':'.join(filter(None, key))} belongs to no net")
        if net not in nets or nets[0] == nets[1]:
            raise CouplingError(f"{where}: a coupling in {net} must join {net} to another net, not {nets}")
        pair = frozenset((first, second))
        sections = listed.setdefault(pair, {"nets": nets, "values": {}})["values"]
        sections[net] = sections.get(net, 0.0) + value
    coupling = {}
    for pair, entry in listed.items():
        values = list(entry["values"].values())
        if not all(math.isclose(v, values[0], rel_tol=1e-3, abs_tol=1e-9) for v in values):
            raise CouplingError(f"coupling between {' and '.join(entry['nets'])} differs between their sections: "
                                f"{entry['values']} fF")
        coupling[pair] = (entry["nets"], values[0])
    return Parasitics(ground, coupling, supplies, design)


# Verilog

def verilog_name(text):
    text = text.strip()
    if text.startswith("\\"):
        return text[1:].split()[0]
    return re.sub(r"\s+", "", text)


def dynamic_nets(path, cells=DYNAMIC_CELLS):
    """The net on Y of every four-phase gate in a flat structural netlist, with the gate that drives it."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"netlist not found: {path}")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\(\*\s[^*]*\*\)", " ", text)
    identifier = r"(\\\S+|[A-Za-z_][\w$]*)"
    statement = re.compile(rf"^\s*{identifier}\s+(?:#\s*\(.*?\)\s*)?{identifier}\s*\((.*)\)\s*$", re.S)
    drivers = {}
    for body in text.split(";"):
        body = body.strip()
        if not body or body.split()[0].lstrip("`") in VERILOG_KEYWORDS:
            continue
        match = statement.match(body)
        if not match:
            if "(" in body and any(re.match(rf"\s*{cell}\b", body) for cell in cells):
                raise CouplingError(f"{path}: cannot read the instance {' '.join(body.split())[:80]!r}")
            continue
        cell, instance, connections = match.groups()
        if cell not in cells:
            continue
        instance = verilog_name(instance)
        ports = dict(re.findall(r"\.\s*(\w+)\s*\(((?:\\\S+\s|[^()])*)\)", connections))
        if not ports:
            raise CouplingError(f"{path}: {cell} {instance} is connected by position, not by name")
        net = verilog_name(ports.get(DYNAMIC_PIN, ""))
        if not net:
            raise CouplingError(f"{path}: {cell} {instance} has no net on {DYNAMIC_PIN}")
        if net in drivers:
            raise CouplingError(f"{path}: net {net} is driven by {drivers[net]} and {cell} {instance}")
        drivers[net] = f"{cell} {instance}"
    if not drivers:
        raise CouplingError(f"{path}: no instance of {', '.join(cells)}")
    return drivers


# shares

def shares(parasitics, drivers):
    """Every dynamic net's total capacitance and the part that couples to signal nets, worst share first."""
    missing = sorted(net for net in drivers if net not in parasitics.ground)
    if missing:
        raise CouplingError(f"dynamic nets missing from the SPEF: {', '.join(missing)}")
    per_net = {net: {} for net in drivers}
    for nets, value in parasitics.coupling.values():
        for victim, aggressor in (nets, nets[::-1]):
            if victim in per_net:
                per_net[victim][aggressor] = per_net[victim].get(aggressor, 0.0) + value

    # Other dynamic nets swing only to about half of VDD but are counted at full swing. Pin capacitance is
    # not in an OpenRCX SPEF (PIN_CAP NONE), so every share is somewhat higher than the real one.
    results = []
    for net, driver in drivers.items():
        aggressors = {a: c for a, c in per_net[net].items() if a not in parasitics.supplies}
        total = parasitics.ground[net] + sum(per_net[net].values())
        if total <= 0:
            raise CouplingError(f"dynamic net {net} has no capacitance in the SPEF")
        largest = max((a for a, c in aggressors.items() if c > 0), key=aggressors.get, default="")

        # OpenRCX writes an entry of exactly 0 for a neighbour that its rules price at nothing, so such an
        # entry decides no more than a missing one.
        decided = any(c > 0 for c in aggressors.values())
        results.append(Share(net, driver, total, sum(aggressors.values()), largest, aggressors.get(largest, 0.0),
                             decided))
    return sorted(results, key=lambda r: (r.decided, -r.share, r.net))


# verdicts

def listed_for(design, misses=LISTED_MISSES):
    return [miss for miss in misses if miss.design == design]


def judge(results, limit, misses=()):
    """A verdict on every dynamic net, and the listed nets that the netlist does not drive."""
    listed = {net: miss for miss in misses for net in miss.nets}
    verdicts = []
    for r in results:
        if not r.decided:
            verdicts.append(Verdict(r, "listed miss" if r.net in listed else "FAIL", "undecided"))
        elif r.share > limit.share:
            verdicts.append(Verdict(r, "FAIL", "stale listing" if r.net in listed else ""))
        elif r.net in listed:
            verdicts.append(Verdict(r, "FAIL", "stale listing"))
        else:
            verdicts.append(Verdict(r, "pass", ""))
    driven = {r.net for r in results}
    return verdicts, sorted(net for net in listed if net not in driven)


def failures(results, limit, misses=()):
    verdicts, _ = judge(results, limit, misses)
    return [v.share for v in verdicts if v.result == "FAIL"]


def problems(results, limit, misses=()):
    """The reasons the run fails, one clause each, or none."""
    verdicts, absent = judge(results, limit, misses)
    above = [v.share.net for v in verdicts if v.share.decided and v.share.share > limit.share]
    undecided = [v.share.net for v in verdicts if v.result == "FAIL" and v.note == "undecided"]
    stale = [v.share.net for v in verdicts if v.note == "stale listing"]
    clauses = []
    if above:
        clauses.append(f"{len(above)} of {len(results)} dynamic nets above {limit.share:.2%}: {', '.join(above)}")
    if undecided:
        clauses.append(f"{len(undecided)} of {len(results)} dynamic nets undecided, with no coupling entry to a "
                       f"signal net: {', '.join(undecided)}")
    if stale:
        clauses.append(f"listed but decided, so the listing is stale: {', '.join(stale)}")
    if absent:
        clauses.append(f"listed but not a dynamic net of the netlist: {', '.join(absent)}")
    return clauses


def report(results, limit, misses=()):
    value, reason = limit.budgets[limit.binding]
    other = next(name for name in limit.budgets if name != limit.binding)
    lines = [
        "# Coupling of dynamic nets",
        "",
        f"A dynamic net may couple at most {value:.2%} of its capacitance to full-swing nets. The limit is the "
        f"{limit.binding} budget, which is {reason}. The {other} budget, which is {limit.budgets[other][1]}, "
        f"would allow {limit.budgets[other][0]:.2%}.",
        "",
        "A dynamic net with no coupling entry to another signal net is undecided and fails, because the SPEF then "
        "cannot tell a net without neighbours from one whose neighbours the extraction prices at nothing. "
        "Coupling to a supply and entries of exactly 0 fF do not decide a net.",
        "",
        "| net | driver | total fF | coupled fF | share | largest aggressor | result |",
        "|---|---|---|---|---|---|---|",
    ]
    verdicts, absent = judge(results, limit, misses)
    for v in verdicts:
        r = v.share
        aggressor = f"{r.aggressor} ({r.aggressor_coupled:.4f} fF)" if r.aggressor else "none"
        share = f"{r.share:.2%}" if r.decided else "undecided"
        result = f"{v.result}, {v.note}" if v.note else v.result
        lines.append(f"| {r.net} | {r.driver} | {r.total:.4f} | {r.coupled:.4f} | {share} | {aggressor} | {result} |")

    # listed misses
    if misses:
        lines += [
            "",
            "## Listed misses",
            "",
            "A listed miss excuses only an undecided result on the nets it names, in the design it names. A listed "
            "net above the limit still fails, and a listed net that is decided fails as a stale listing, so the "
            "listing must then be narrowed.",
            "",
            "| design | nets | excuses | reason |",
            "|---|---|---|---|",
        ]
        lines += [f"| {m.design} | {', '.join(m.nets)} | undecided | {m.reason} |" for m in misses]

    # summary
    excused = [v.share.net for v in verdicts if v.result == "listed miss"]
    measured = [v.share for v in verdicts if v.share.decided]
    failed = [v for v in verdicts if v.result == "FAIL"]
    summary = []
    if excused:
        subject, pronoun = ("It passes", "its") if len(excused) == 1 else ("They pass", "their")
        summary.append(f"The check has not measured coupling on {len(excused)} of {len(results)} dynamic nets "
                       f"({', '.join(excused)}). {subject} only as a listed miss, and while the miss stands this run "
                       f"says nothing about {pronoun} coupling.")
    if failed or absent:
        summary.append(f"{len(failed)} of {len(results)} dynamic nets fail.")
        if absent:
            summary.append(f"The listing names {', '.join(absent)}, which no dynamic gate of the netlist drives, "
                           f"so the run fails on a stale listing.")
    elif not excused:
        summary.append(f"All {len(results)} dynamic nets are within the limit; the worst is {results[0].net} at "
                       f"{results[0].share:.2%}.")
    elif measured:
        summary.append(f"The measured dynamic nets are within the limit; the worst is {measured[0].net} at "
                       f"{measured[0].share:.2%}.")
    lines += ["", " ".join(summary)]
    return "\n".join(lines) + "\n"


def main(argv=None, misses=LISTED_MISSES):
    parser = argparse.ArgumentParser(description="Share of each dynamic net's capacitance coupled to full-swing nets")
    parser.add_argument("--spef", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", default=LIMITS)
    args = parser.parse_args(argv)
    try:
        limit = coupling_limit(args.config, args.limits)
        parasitics = read_spef(args.spef)
        results = shares(parasitics, dynamic_nets(args.netlist))
    except (CouplingError, LevelError) as problem:
        raise SystemExit(f"coupling: {problem}")
    misses = listed_for(parasitics.design, misses)
    text = report(results, limit, misses)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    clauses = problems(results, limit, misses)
    if clauses:
        raise SystemExit("coupling: " + "; ".join(clauses))


if __name__ == "__main__":
    main()
