import argparse
import random
import re
import sys
import tomllib
from itertools import product
from pathlib import Path

from .characterise import CharacteriseError, parse_vector, read_gate, walk
from .netlist import NetlistError

CONFIG = Path("signoff/fq.toml")
CELLS = Path("cells")
SEED = 1
LINE_WIDTH = 110
WRITER = "# Written by python -m flank_quad.vectors"
MARK = f"{WRITER}, the arc sequence first and then every input combination."

# Each sequence shows every arc once, in the order of the clocking where it can. For types 1 and 3 that
# is the control phase opening the evaluate while the top phase is low, a precharge with the input and
# the control phase high, the top phase opening the evaluate, and the input rising while the gate
# evaluates. A second precharge with the input high sets up the last evaluate, so that every precharge
# in the sequence starts from the same state. The type 2 NAND3 takes its inputs while P2 precharges,
# as the outputs of type 1 gates move, and B also rises while the gate evaluates.
ARC_SEQUENCES = {
    "fq_inv_t1": ["? P1=1 P2=1", "P1=0", "P2=0", "A=1", "P2=1", "P1=1", "P1=0", "P1=1", "A=0", "P1=0", "A=1",
                  "P2=0"],
    "fq_inv_t3": ["? P3=1 P4=1", "P3=0", "P4=0", "A=1", "P4=1", "P3=1", "P3=0", "P3=1", "A=0", "P3=0", "A=1",
                  "P4=0"],
    "fq_nand3_t2": ["? P2=1 P3=0", "P2=0", "P3=1", "P3=0", "P2=1", "A=1 B=1", "C=1", "P2=0", "P3=1", "P3=0",
                    "P2=1", "B=0", "P2=0", "P3=1", "B=1", "P3=0", "P2=1"],
}


class VectorError(ValueError):
    pass


def combinations(gate):
    return [dict(zip(gate.inputs, bits)) for bits in product((0, 1), repeat=len(gate.inputs))]


def cycle_steps(gate, inputs):
    """One clock cycle in the order of the phases, with the inputs moving while the gate precharges."""
    if gate.control_at_output:
        return [{gate.control: 1}, {gate.top: 1}, inputs, {gate.top: 0}, {gate.control: 0}]
    return [{gate.top: 1}, inputs, {gate.top: 0}, {gate.control: 1}, {gate.control: 0}]


def text_of(values):
    return " ".join(f"{pin}={value}" for pin, value in values.items())


def combination_tail(gate, arcs, seed=SEED):
    """Every input combination at an evaluate, in a fixed-seed random order, from the state the arcs leave."""
    states, _ = walk(gate, [parse_vector(text, gate.name) for text in arcs])
    state = dict(states[-1])
    order = combinations(gate)
    random.Random(seed).shuffle(order)
    tail = []
    for inputs in order:
        for step in cycle_steps(gate, inputs):
            moved = {pin: value for pin, value in step.items() if state[pin] != value}
            if moved:
                tail.append(text_of(moved))
                state.update(moved)
    return tail


def evaluated_combinations(gate, vectors):
    """Input combinations at which a judged vector leaves the evaluate open."""
    parsed = [parse_vector(text, gate.name) for text in vectors]
    states, _ = walk(gate, parsed)
    found = set()
    for (judged, _), state in zip(parsed, states):
        if judged and not state[gate.top] and state[gate.control]:
            found.add(tuple(state[pin] for pin in gate.inputs))
    return found


def missing_combinations(gate, vectors):
    every = {tuple(c[pin] for pin in gate.inputs) for c in combinations(gate)}
    return sorted(every - evaluated_combinations(gate, vectors))


# configuration

def dynamic_cells(config):
    table = tomllib.loads(Path(config).read_text())
    return [(entry["name"], entry["precharge"]) for entry in table.get("cell", []) if "precharge" in entry]


def vectors_for(name, precharge, cells=CELLS, seed=SEED):
    if name not in ARC_SEQUENCES:
        raise VectorError(f"{name} has no arc sequence")
    try:
        gate = read_gate(Path(cells) / name / f"{name}.spice", precharge, name)
    except (CharacteriseError, NetlistError) as problem:
        raise VectorError(str(problem)) from None
    arcs = ARC_SEQUENCES[name]
    return arcs + combination_tail(gate, arcs, seed)


def toml_array(values, indent="    "):
    lines, line = [], indent
    for value in values:
        item = f'"{value}",'
        if line.strip() and len(line) + 1 + len(item) > LINE_WIDTH:
            lines.append(line.rstrip())
            line = indent
        line += item if not line.strip() else f" {item}"
    lines.append(line.rstrip())
    return "[\n" + "\n".join(lines) + "\n]"


def rewrite(text, name, vectors):
    """The configuration with the cell's vectors replaced and marked as written here."""
    start = re.search(rf'^\[\[cell\]\]\nname = "{re.escape(name)}"\n', text, re.M)
    if start is None:
        raise VectorError(f"no [[cell]] entry named {name}")
    end = text.find("\n[", start.end())
    end = len(text) if end < 0 else end
    block = text[start.start():end]
    found = re.search(rf"^(?:{re.escape(WRITER)}[^\n]*\n)?vectors = \[[^\]]*\]", block, re.M)
    if found is None:
        raise VectorError(f"the [[cell]] entry of {name} has no vectors")
    block = block[:found.start()] + f"{MARK}\nvectors = {toml_array(vectors)}" + block[found.end():]
    return text[:start.start()] + block + text[end:]


def generate(config=CONFIG, cells=CELLS, seed=SEED):
    text = Path(config).read_text()
    for name, precharge in dynamic_cells(config):
        text = rewrite(text, name, vectors_for(name, precharge, cells, seed))

    # the rewritten configuration must still read
    tomllib.loads(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic vectors of the dynamic gates in the sign-off configuration")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--cells", type=Path, default=CELLS)
    parser.add_argument("--check", action="store_true", help="fail if the configuration differs from a fresh copy")
    args = parser.parse_args(argv)
    try:
        text = generate(args.config, args.cells)
    except (VectorError, OSError, tomllib.TOMLDecodeError) as problem:
        sys.exit(f"vectors: {problem}")
    if args.check:
        if text != args.config.read_text():
            sys.exit(f"vectors: {args.config} differs from the vectors written here; run python -m flank_quad.vectors")
        return
    args.config.write_text(text)


if __name__ == "__main__":
    main()
