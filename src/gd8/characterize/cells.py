"""What each cell of the library does, in the terms the characteriser and the Liberty need."""

import itertools
import re
from dataclasses import dataclass, field

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class CellError(Exception):
    pass


# Boolean functions in Liberty syntax

def parse_function(text):
    """Parses a Liberty function (! & | ^ and brackets) into a tree of tuples."""
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        name, constant, symbol = match.groups()
        position = match.end()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol and not symbol.isspace():
            if symbol not in "!&|^()*+":
                raise CellError(f"function '{text}': unknown symbol '{symbol}'")
            tokens.append(("op", {"*": "&", "+": "|"}.get(symbol, symbol)))
    tokens.append(("end", None))
    index = [0]

    def peek():
        return tokens[index[0]]

    def take():
        token = tokens[index[0]]
        index[0] += 1
        return token

    def expression(level):
        operators = ("|", "^", "&")
        if level == len(operators):
            return unary()
        left = expression(level + 1)
        while peek() == ("op", operators[level]):
            take()
            left = (operators[level], left, expression(level + 1))
        return left

    def unary():
        kind, value = take()
        if (kind, value) == ("op", "!"):
            return ("!", unary())
        if (kind, value) == ("op", "("):
            inner = expression(0)
            if take() != ("op", ")"):
                raise CellError(f"function '{text}': unbalanced brackets")
            return inner
        if kind in ("name", "const"):
            return (kind, value)
        raise CellError(f"function '{text}': unexpected {value!r}")

    tree = expression(0)
    if peek()[0] != "end":
        raise CellError(f"function '{text}': unexpected {peek()[1]!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in values:
            raise CellError(f"no value for {tree[1]}")
        return int(bool(values[tree[1]]))
    if kind == "const":
        return tree[1]
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def names_in(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names_in(branch) for branch in tree[1:]))


# Cell kinds

@dataclass(frozen=True)
class Arc:
    """One input to one output, with the side inputs held so that the output follows it."""
    pin: str
    output: str
    side: dict
    sense: str


@dataclass(frozen=True)
class Combinational:
    inputs: tuple
    outputs: dict

    def __post_init__(self):
        for output, function in self.outputs.items():
            unknown = names_in(parse_function(function)) - set(self.inputs)
            if unknown:
                raise CellError(f"output {output} reads {', '.join(sorted(unknown))}, which is no input")

    def states(self):
        """Every input vector, as dicts, in binary order with the first input as the high bit."""
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def output_levels(self, state):
        return {output: evaluate(parse_function(function), state) for output, function in self.outputs.items()}

    def arcs(self):
        """Arcs of every input to every output it moves, one per sensitizing side state."""
        result = []
        for output, function in self.outputs.items():
            tree = parse_function(function)
            for pin in self.inputs:
                others = [name for name in self.inputs if name != pin]
                senses = []
                for bits in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, bits))
                    low, high = evaluate(tree, {**side, pin: 0}), evaluate(tree, {**side, pin: 1})
                    if low != high:
                        senses.append((side, "positive_unate" if high else "negative_unate"))
                kinds = {sense for _, sense in senses}
                sense = kinds.pop() if len(kinds) == 1 else "non_unate"
                if sense == "non_unate":
                    raise CellError(f"{pin} to {output} is not unate; such arcs need one table per side state")
                result += [Arc(pin, output, side, sense) for side, _ in senses]
        return result


@dataclass(frozen=True)
class Physical:
    role: str
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)

    def states(self):
        return [{}]

    def output_levels(self, state):
        return {}

    def arcs(self):
        return []


@dataclass(frozen=True)
class Flop:
    """A rising-edge flip-flop with an active-low clear, as its Liberty ff group gives it."""
    clock: str
    data: str
    clear: str
    outputs: dict
    inputs: tuple = ()

    def __post_init__(self):
        if not self.inputs:
            object.__setattr__(self, "inputs", (self.data, self.clock, self.clear))


LIBRARY = {
    "gd8_inv_1": Combinational(("A",), {"Y": "!A"}),
    "gd8_tap_1": Physical("tap"),
    "gd8_fill_1": Physical("fill"),
    "gd8_fill_2": Physical("fill"),
    "gd8_dffr_1": Flop(clock="CLK", data="D", clear="RESET_B", outputs={"Q": "IQ", "Q_N": "IQN"}),
}


def lookup(name):
    if name not in LIBRARY:
        raise CellError(f"{name} is not a cell of the library")
    return LIBRARY[name]
