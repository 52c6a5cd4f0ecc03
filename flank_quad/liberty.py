import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(
    r"""
    (?P<continuation>\\[ \t\r]*\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punctuation>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/]|/(?!\*))+)
  | (?P<space>\s+)
    """,
    re.VERBOSE | re.DOTALL,
)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TIME_UNITS_NS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
LOAD_UNITS_PF = {"pf": 1.0, "ff": 0.001}
TEMPLATES = ("lu_table_template", "power_lut_template")


class LibertyError(ValueError):
    def __init__(self, message, source=None, line=None):
        self.message, self.source, self.line = message, source, line
        where = ":".join(str(part) for part in (source, line) if part is not None)
        super().__init__(f"{where}: {message}" if where else message)


@dataclass
class Attribute:
    name: str
    value: object
    line: int


@dataclass(eq=False)
class Group:
    kind: str
    names: tuple
    line: int
    source: str
    parent: object = None
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def __repr__(self):
        return f"Group({self.kind} ({', '.join(self.names)}) at {self.source}:{self.line})"

    @property
    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def attribute(self, name):
        found = [a for a in self.attributes if a.name == name]
        return found[-1] if found else None

    def value(self, name, default=None):
        found = self.attribute(name)
        return default if found is None else found.value

    def subgroups(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or name in g.names)]

    def enclosing(self, kind):
        group = self
        while group is not None and group.kind != kind:
            group = group.parent
        return group

    def error(self, message, line=None):
        return LibertyError(message, self.source, self.line if line is None else line)


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list
    variables: tuple = ()

    def at(self, row, column):
        return self.values[row][column]


# tokens

def _tokens(text, source):
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            character = text[position]
            if text.startswith("/*", position):
                raise LibertyError("comment is not closed", source, line)
            if character == '"':
                raise LibertyError("string is not closed", source, line)
            raise LibertyError(f"unexpected character {character!r}", source, line)
        kind, body = match.lastgroup, match.group()
        if kind == "string":
            yield "string", re.sub(r"\\[ \t\r]*\n", "", body[1:-1]), line
        elif kind == "punctuation":
            yield body, body, line
        elif kind == "word":
            yield "word", body, line
        line += body.count("\n")
        position = match.end()
    yield "end", "", line


class _Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = list(_tokens(text, source))
        self.position = 0

    def next(self):
        token = self.tokens[self.position]
        if token[0] != "end":
            self.position += 1
        return token

    def peek(self):
        return self.tokens[self.position]

    def fail(self, message, line):
        raise LibertyError(message, self.source, line)

    def expect(self, kind, after):
        token = self.next()
        if token[0] != kind:
            self.fail(f"expected '{kind}' after {after}, found {_shown(token)}", token[2])
        return token

    def arguments(self, name):
        arguments = []
        token = self.next()
        if token[0] == ")":
            return arguments
        while True:
            if token[0] not in ("word", "string"):
                self.fail(f"bad argument {_shown(token)} in {name} (...)", token[2])
            arguments.append(token[1])
            token = self.next()
            if token[0] == ")":
                return arguments
            if token[0] != ",":
                self.fail(f"expected ',' or ')' in {name} (...), found {_shown(token)}", token[2])
            token = self.next()

    def library(self):
        kind, text, line = self.next()
        if kind == "end":
            self.fail("no library group", line)
        if (kind, text) != ("word", "library"):
            self.fail(f"the file must start with a library group, found {_shown((kind, text))}", line)
        self.expect("(", "library")
        library = Group("library", tuple(self.arguments("library")), line, self.source)
        self.expect("{", library.title)
        closed = self.body(library)
        token = self.peek()
        if token[0] != "end":
            self.fail(
                f"{_shown(token)} follows the end of {library.title}, which the '}}' at line {closed} closed, "
                "so the braces above do not balance",
                token[2],
            )
        return library

    def body(self, group):
        while True:
            kind, name, line = self.next()
            if kind == "}":
                return line
            if kind == "end":
                self.fail(f"file ends inside {_describe(group) or group.title}, opened at line {group.line}", line)
            if kind != "word":
                self.fail(f"expected an attribute or group in {group.title}, found {_shown((kind, name))}", line)
            token = self.next()
            if token[0] == ":":
                value = self.next()
                if value[0] not in ("word", "string"):
                    self.fail(f"attribute {name} has no value", value[2])
                self.expect(";", f"{name} : {value[1]}")
                group.attributes.append(Attribute(name, value[1], line))
            elif token[0] == "(":
                arguments = tuple(self.arguments(name))
                token = self.next()
                if token[0] == "{":
                    child = Group(name, arguments, line, self.source, group)
                    group.groups.append(child)
                    self.body(child)
                elif token[0] == ";":
                    group.attributes.append(Attribute(name, arguments, line))
                else:
                    self.fail(f"expected ';' or '{{' after {name} (...), found {_shown(token)}", token[2])
            else:
                self.fail(f"expected ':' or '(' after {name}, found {_shown(token)}", token[2])


def _shown(token):
    kind, text = token[0], token[1]
    if kind == "end":
        return "the end of the file"
    if kind == "string":
        return f'"{text}"'
    return f"'{text}'"


# reading

def parse_liberty(text, source="<text>"):
    return _Parser(text, str(source)).library()


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file not found: {path}")
    return parse_liberty(path.read_text(), path.as_posix())


# lookups

def find_cell(library, name):
    cells = library.subgroups("cell", name)
    if not cells:
        raise library.error(f"no cell {name} in {library.title}")
    if len(cells) > 1:
        raise cells[1].error(f"cell {name} is defined twice")
    return cells[0]


def find_pin(cell, name):
    pins = cell.subgroups("pin", name)
    if not pins:
        raise cell.error(f"cell {cell.names[0]} has no pin {name}")
    return pins[0]


def _arc(related_pin, timing_type, timing_sense):
    words = [f"related_pin {related_pin}"]
    if timing_type is not None:
        words.append(f"timing_type {timing_type}")
    if timing_sense is not None:
        words.append(f"timing_sense {timing_sense}")
    return ", ".join(words)


def timing_groups(pin, related_pin=None, timing_type=None, timing_sense=None):
    # A timing group without timing_type is combinational, so asking for "combinational" finds both.
    found = []
    for group in pin.subgroups("timing"):
        related = str(group.value("related_pin", "")).split()
        kind = group.value("timing_type", "combinational")
        if related_pin is not None and related_pin not in related:
            continue
        if timing_type is not None and kind != timing_type:
            continue
        if timing_sense is not None and group.value("timing_sense") != timing_sense:
            continue
        found.append(group)
    return found


def find_timing(pin, related_pin, timing_type=None, timing_sense=None):
    cell = pin.enclosing("cell")
    where = f"cell {cell.names[0] if cell else '?'} pin {pin.names[0]}"
    found = timing_groups(pin, related_pin, timing_type, timing_sense)
    if not found:
        raise pin.error(f"{where} has no timing group with {_arc(related_pin, timing_type, timing_sense)}")
    if len(found) > 1:
        raise found[1].error(f"{where} has {len(found)} timing groups with {_arc(related_pin, timing_type, timing_sense)}")
    return found[0]


def _numbers(attribute, group):
    texts = [part.strip() for argument in attribute.value for part in str(argument).split(",")]
    numbers = []
    for text in texts:
        if not NUMBER.fullmatch(text):
            raise group.error(f"{_describe(group)}: {attribute.name} holds {text!r}, which is not a number", attribute.line)
        numbers.append(float(text))
    return numbers


def _template(table):
    library = table.enclosing("library")
    name = table.names[0] if table.names else ""
    for kind in TEMPLATES:
        found = library.subgroups(kind, name) if library else []
        if found:
            return found[0]
    raise table.error(f"{_describe(table)} uses template {name!r}, which the library does not define")


def _describe(group):
    words = []
    while group is not None and group.kind != "library":
        if group.kind in ("cell", "pin"):
            words.append(f"{group.kind} {group.names[0]}")
        elif group.kind == "timing":
            words.append(f"timing ({_arc(group.value('related_pin', '?'), group.value('timing_type'), group.value('timing_sense'))})")
        else:
            words.append(group.title)
        group = group.parent
    return " ".join(reversed(words))


def read_table(group, name):
    tables = group.subgroups(name)
    if not tables:
        raise group.error(f"{_describe(group)} has no {name} table")
    if len(tables) > 1:
        raise tables[1].error(f"{_describe(group)} has {len(tables)} {name} tables")
    table = tables[0]
    where = _describe(table)

    values = table.attribute("values")
    if values is None:
        raise table.error(f"{where} has no values")
    if table.names == ("scalar",):
        numbers = _numbers(values, table)
        if len(numbers) != 1:
            raise table.error(f"{where} is scalar but has {len(numbers)} values", values.line)
        return Table([], [], [numbers])

    # per-table indexes override the template's
    template = _template(table)
    indexes = []
    for index in ("index_1", "index_2"):
        attribute = table.attribute(index) or template.attribute(index)
        if attribute is None:
            raise table.error(f"{where} has no {index}, and neither has {template.title}")
        indexes.append(_numbers(attribute, table))
    rows = [_numbers(Attribute("values", (row,), values.line), table) for row in values.value]
    if len(rows) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in rows):
        counts = ", ".join(str(len(row)) for row in rows)
        raise table.error(
            f"{where} has rows of {counts} values, but its indexes need {len(indexes[0])} rows of {len(indexes[1])}",
            values.line,
        )
    variables = tuple(template.value(variable) for variable in ("variable_1", "variable_2"))
    return Table(indexes[0], indexes[1], rows, variables)


# units

def time_unit_ns(library):
    unit = str(library.value("time_unit", "")).replace(" ", "").lower()
    if unit not in TIME_UNITS_NS:
        raise library.error(f"time_unit {unit or 'missing'} is not one of {', '.join(TIME_UNITS_NS)}")
    return TIME_UNITS_NS[unit]


def load_unit_pf(library):
    attribute = library.attribute("capacitive_load_unit")
    if attribute is None or len(attribute.value) != 2 or str(attribute.value[1]).lower() not in LOAD_UNITS_PF:
        raise library.error("capacitive_load_unit must be given in pf or ff")
    scale, unit = attribute.value
    if not NUMBER.fullmatch(str(scale)):
        raise library.error(f"capacitive_load_unit scale {scale!r} is not a number", attribute.line)
    return float(scale) * LOAD_UNITS_PF[str(unit).lower()]
