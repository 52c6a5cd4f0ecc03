import re
import tomllib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

SUFFIX = ".logic.toml"
KEYS = {"slews_ns", "loads_ff", "step_ns", "function", "bias"}
AXIS_LENGTH = 3

# Levels that a bias pin can be held at, by their place in the stated swing
BIAS_LEVELS = {"highest_0": 0, "lowest_1": 1}

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])|(?P<operator>[!&|^()]))")


class LogicError(ValueError):
    pass


# Expressions
#
# Parsed into nested tuples: ("name", pin), ("constant", bit), ("not", a) and
# ("and" | "xor" | "or", a, b), with ! binding tightest, then &, ^ and |.

def _tokens(text):
    tokens, position = [], 0
    while position < len(text):
        if not text[position:].strip():
            break
        match = TOKEN.match(text, position)
        if match is None:
            raise LogicError(f"cannot read {text[position:].strip()!r} in {text!r}")
        tokens.append((match.lastgroup, match.group(match.lastgroup)))
        position = match.end()
    return tokens


class _Parser:
    BINARY = (("or", "|"), ("xor", "^"), ("and", "&"))

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise LogicError("empty function")
        tree = self.binary(0)
        if self.position < len(self.tokens):
            raise LogicError(f"unexpected {self.peek()[1]!r} in {self.text!r}")
        return tree

    def binary(self, level):
        if level == len(self.BINARY):
            return self.unary()
        kind, symbol = self.BINARY[level]
        tree = self.binary(level + 1)
        while self.peek() == ("operator", symbol):
            self.take()
            tree = (kind, tree, self.binary(level + 1))
        return tree

    def unary(self):
        kind, value = self.take()
        if (kind, value) == ("operator", "!"):
            return ("not", self.unary())
        if (kind, value) == ("operator", "("):
            tree = self.binary(0)
            if self.take() != ("operator", ")"):
                raise LogicError(f"unclosed '(' in {self.text!r}")
            return tree
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", int(value))
        shown = "the end" if kind is None else repr(value)
        raise LogicError(f"expected a pin, a constant, '!' or '(' at {shown} in {self.text!r}")


def parse_function(text):
    return _Parser(text).parse()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        return values[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))


def verilog_expression(tree, outer=True):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        return "~" + verilog_expression(tree[1], False)
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    text = f"{verilog_expression(tree[1], False)} {symbol} {verilog_expression(tree[2], False)}"
    return text if outer else f"({text})"


# Cell descriptions

@dataclass(frozen=True)
class Description:
    name: str
    inputs: tuple
    functions: dict
    texts: dict
    slews: tuple
    loads: tuple
    step: float
    bias: dict = field(default_factory=dict)

    @property
    def outputs(self):
        return tuple(self.functions)

    def bias_levels(self, swing):
        """Volts on each bias pin, from the stated (highest 0, lowest 1)."""
        if self.bias and swing is None:
            raise LogicError(f"{self.name}: {', '.join(self.bias)} is held at a stated level, and no stated swing was given")
        return {pin: float(swing[BIAS_LEVELS[level]]) for pin, level in self.bias.items()}


def description_path(folder, name):
    return Path(folder) / name / f"{name}{SUFFIX}"


def _axis(path, table, key, unit):
    values = table.get(key)
    if not isinstance(values, list) or len(values) != AXIS_LENGTH:
        raise LogicError(f"{path}: {key} must list {AXIS_LENGTH} numbers in {unit}")
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
        raise LogicError(f"{path}: {key} holds a value that is not a number")
    if values[0] <= 0 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LogicError(f"{path}: {key} must be positive and rising, got {values}")
    return tuple(float(v) for v in values)


def _bias(path, table):
    written = table.get("bias", {})
    if not isinstance(written, dict):
        raise LogicError(f"{path}: bias must be a table of pins and level names")
    for pin, level in written.items():
        if not isinstance(level, str) or level not in BIAS_LEVELS:
            raise LogicError(f"{path}: bias of {pin} is {level!r}, which is not one of {', '.join(BIAS_LEVELS)}")
    return dict(written)


def read_description(path, name=None):
    """Output functions and table axes of a static cell."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"logic description not found: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LogicError(f"{path}: {error}") from None
    name = name or path.name.removesuffix(SUFFIX)

    unknown = sorted(set(table) - KEYS)
    if unknown:
        raise LogicError(f"{path}: unknown key {', '.join(unknown)}")
    step = table.get("step_ns")
    if not isinstance(step, (int, float)) or isinstance(step, bool) or step <= 0:
        raise LogicError(f"{path}: step_ns must be a positive number")
    written = table.get("function")
    if not isinstance(written, dict) or not written:
        raise LogicError(f"{path}: no [function] table of outputs")

    functions, texts = {}, {}
    for output, text in written.items():
        if not isinstance(text, str):
            raise LogicError(f"{path}: function of {output} is not a string")
        try:
            functions[output] = parse_function(text)
        except LogicError as error:
            raise LogicError(f"{path}: function of {output}: {error}") from None
        texts[output] = text.strip()
    used = set().union(*(names(tree) for tree in functions.values()))
    looped = sorted(used & set(functions))
    if looped:
        raise LogicError(f"{path}: {', '.join(looped)} is an output and also an input of a function")
    if not used:
        raise LogicError(f"{path}: no function depends on an input")
    bias = _bias(path, table)
    for pin in bias:
        if pin in functions:
            raise LogicError(f"{path}: {pin} is a bias and also an output")
        if pin in used:
            raise LogicError(f"{path}: {pin} is a bias and also an input of a function")
    return Description(name, tuple(sorted(used)), functions, texts,
                       _axis(path, table, "slews_ns", "ns"), _axis(path, table, "loads_ff", "fF"), float(step), bias)


def with_port_order(description, ports):
    """The description with its inputs in the netlist's port order, once every pin is a port."""
    pins = set(description.inputs) | set(description.outputs) | set(description.bias)
    missing = sorted(pins - set(ports))
    if missing:
        raise LogicError(f"{description.name}: the netlist has no port {', '.join(missing)} of the logic description")
    spare = [p for p in ports if p not in pins and p not in ("VDD", "VSS")]
    if spare:
        raise LogicError(f"{description.name}: port {', '.join(spare)} is no input, output or bias of the logic description")
    inputs = tuple(p for p in ports if p in description.inputs)
    functions = {p: description.functions[p] for p in ports if p in description.functions}
    texts = {p: description.texts[p] for p in functions}
    bias = {p: description.bias[p] for p in ports if p in description.bias}
    return Description(description.name, inputs, functions, texts, description.slews, description.loads, description.step, bias)


# Arcs

@dataclass(frozen=True)
class Case:
    edge: str
    output_edge: str
    side: tuple

    @property
    def side_text(self):
        return " ".join(f"{pin}={value}" for pin, value in self.side) or "none"


@dataclass(frozen=True)
class StaticArc:
    pin: str
    output: str
    sense: str
    cases: tuple

    def cases_for(self, output_edge):
        return [case for case in self.cases if case.output_edge == output_edge]


def side_states(inputs, pin):
    others = [p for p in inputs if p != pin]
    return [tuple(zip(others, bits)) for bits in product((0, 1), repeat=len(others))]


def static_arcs(description):
    """One arc for each input that an output's function depends on, with the side states that let it through."""
    arcs = []
    for output, tree in description.functions.items():
        for pin in description.inputs:
            if pin not in names(tree):
                continue
            cases = []
            for side in side_states(description.inputs, pin):
                values = dict(side)
                low = evaluate(tree, dict(values, **{pin: 0}))
                high = evaluate(tree, dict(values, **{pin: 1}))
                if low == high:
                    continue
                rising = "rise" if high > low else "fall"
                falling = "fall" if high > low else "rise"
                cases += [Case("rise", rising, side), Case("fall", falling, side)]
            if not cases:
                continue
            senses = {case.output_edge for case in cases if case.edge == "rise"}
            sense = "non_unate" if len(senses) > 1 else ("positive_unate" if senses == {"rise"} else "negative_unate")
            arcs.append(StaticArc(pin, output, sense, tuple(cases)))
    return arcs


def input_states(inputs):
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]
