"""Verilog models of the library's cells, one file per cell, from a Liberty file.

The logic comes from the output pins' functions and, for a flip-flop, from its ff group. Every
path delay and timing check in the specify block is the entry at the middle of its Liberty
table, so that it lies inside the range that signoff compares it with.
"""

from pathlib import Path

import numpy
from liberty.parser import LibertyParserError, parse_liberty

from gd8.characterize.cells import CellError, names_in, parse_function

TIMESCALE = "`timescale 1ns/1ps"
BINDING = {"|": 0, "^": 1, "&": 2}
UNMODELLED = ("latch", "statetable", "ff_bank", "bus")
CLOCK_EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
CHECK_EDGES = {"rising": "posedge", "falling": "negedge"}

# opening and closing check, then the task for both, for the opening alone, for the closing alone
CHECK_PAIRS = (("setup", "hold", "$setuphold", "$setup", "$hold"),
               ("recovery", "removal", "$recrem", "$recovery", "$removal"))


class VerilogError(Exception):
    pass


# Liberty values

def text_of(value):
    return getattr(value, "value", value)


def pin_name(group, cell):
    if len(group.args) != 1 or not isinstance(text_of(group.args[0]), str):
        raise VerilogError(f"{cell}: pin {group.args} is not one plain name")
    return text_of(group.args[0])


def middle(table, cell, where):
    """The entry at the middle of both indices; an even count takes the lower of its two middles."""
    try:
        values = table.get_array("values")
    except (AssertionError, AttributeError, TypeError, ValueError):
        raise VerilogError(f"{cell}: {table.group_name} of {where} has no readable values") from None
    if values.ndim != 2 or not values.size or not numpy.isfinite(values).all():
        raise VerilogError(f"{cell}: {table.group_name} of {where} is not a full table")
    rows, columns = values.shape
    return float(values[(rows - 1) // 2, (columns - 1) // 2])


def ns(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def number_of(group, key, cell):
    value = group.get(key)
    if value is None:
        return None
    try:
        return float(text_of(value))
    except (TypeError, ValueError):
        raise VerilogError(f"{cell}: {key} {value} is not a number") from None


# Functions

def expression(tree):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "!":
        inner = expression(tree[1])
        return f"~{inner}" if tree[1][0] in ("name", "const", "!") else f"~({inner})"
    left, right = expression(tree[1]), expression(tree[2])
    if tree[1][0] in BINDING and BINDING[tree[1][0]] < BINDING[kind]:
        left = f"({left})"
    if tree[2][0] in BINDING and BINDING[tree[2][0]] <= BINDING[kind]:
        right = f"({right})"
    return f"{left} {kind} {right}"


def function_tree(text, names, cell, where):
    try:
        tree = parse_function(text)
    except CellError as error:
        raise VerilogError(f"{cell}: {where} cannot be translated: {error}") from None
    unknown = names_in(tree) - set(names)
    if unknown:
        raise VerilogError(f"{cell}: {where} '{text}' reads {', '.join(sorted(unknown))}, which is not an input")
    return tree


def translate(value, names, cell, where):
    return expression(function_tree(text_of(value), names, cell, where))


def edge_of(value, names, cell, where):
    """The sensitivity edge and the asserted test of a clock or clear that is one pin, plain or negated."""
    tree = function_tree(text_of(value), names, cell, where)
    if tree[0] == "name":
        return "posedge", tree[1], tree[1]
    if tree[0] == "!" and tree[1][0] == "name":
        return "negedge", tree[1][1], f"!{tree[1][1]}"
    raise VerilogError(f"{cell}: {where} '{text_of(value)}' is not one pin")


# Cell contents

class Cell:
    def __init__(self, group, ports):
        if len(group.args) != 1 or not isinstance(text_of(group.args[0]), str):
            raise VerilogError(f"cell {group.args} has no plain name")
        self.name = text_of(group.args[0])
        self.ports = tuple(ports)

        # pins against the port order
        self.pins = {}
        for pin in group.get_groups("pin"):
            name = pin_name(pin, self.name)
            if name in self.pins:
                raise VerilogError(f"{self.name}: pin {name} appears twice")
            self.pins[name] = pin

        if len(set(self.ports)) != len(self.ports):
            raise VerilogError(f"{self.name}: port order {self.ports} repeats a port")
        lacking = [port for port in self.ports if port not in self.pins]
        if lacking:
            raise VerilogError(f"{self.name}: the Liberty has no pin {', '.join(lacking)}")
        unlisted = [name for name in self.pins if name not in self.ports]
        if unlisted:
            raise VerilogError(f"{self.name}: pin {', '.join(unlisted)} is not in the port order {self.ports}")

        # directions
        self.directions = {}
        for name, pin in self.pins.items():
            direction = text_of(pin.get("direction"))
            if direction not in ("input", "output"):
                raise VerilogError(f"{self.name}: pin {name} has direction {direction}, not input or output")
            if direction == "output" and "three_state" in pin:
                raise VerilogError(f"{self.name}: three-state output {name} is not modelled")
            self.directions[name] = direction
        self.inputs = [port for port in self.ports if self.directions[port] == "input"]
        self.outputs = [port for port in self.ports if self.directions[port] == "output"]

        # storage
        unsupported = [g.group_name for g in group.groups if g.group_name in UNMODELLED]
        if unsupported:
            raise VerilogError(f"{self.name}: {unsupported[0]} groups are not modelled")
        flops = group.get_groups("ff")
        if len(flops) > 1:
            raise VerilogError(f"{self.name}: more than one ff group")
        self.flop = Flop(flops[0], self) if flops else None

    def timings(self, pin):
        for timing in self.pins[pin].get_groups("timing"):
            related = text_of(timing.get("related_pin"))
            if not isinstance(related, str) or not related.split():
                raise VerilogError(f"{self.name}: a timing group of {pin} has no related_pin")
            for name in related.split():
                if self.directions.get(name) != "input":
                    raise VerilogError(f"{self.name}: timing of {pin} is related to {name}, which is not an input")
                yield name, str(text_of(timing.get("timing_type", "combinational"))), timing

    def delays(self, timing, where):
        """Rise and fall delays of an arc; an arc with one table takes it for both."""
        found = {}
        for edge in ("rise", "fall"):
            tables = timing.get_groups(f"cell_{edge}")
            if tables:
                found[edge] = middle(tables[0], self.name, where)
        if not found:
            return None
        rise, fall = found.get("rise", found.get("fall")), found.get("fall", found.get("rise"))

        # A delay that rounds to zero reads as no delay at all in signoff's comparison, so
        # refuse it here rather than let the model pass with a missing path.
        for value in (rise, fall):
            if float(ns(value)) <= 0:
                raise VerilogError(f"{self.name}: {where} has a delay of {value:g} ns")
        return f"({ns(rise)}, {ns(fall)})"

    def module(self):
        if not self.pins:
            return [f"module {self.name} (); endmodule"]
        lines = [f"module {self.name} ({', '.join(self.ports)});"]
        for port in self.ports:
            kind = self.directions[port]
            if self.flop and port == self.flop.stored:
                kind = "output reg"
            lines.append(f"  {kind} {port};")
        lines.append("")
        lines += self.flop.logic() if self.flop else self.logic()
        specify = self.paths() + self.checks()
        if specify:
            lines += ["", "  specify", *(f"    {line}" for line in specify), "  endspecify"]
        lines.append("endmodule")
        return lines

    def logic(self):
        lines = []
        for output in self.outputs:
            function = self.pins[output].get("function")
            if function is None:
                raise VerilogError(f"{self.name}: output {output} has no function")
            logic = translate(function, self.inputs, self.name, f"function of {output}")
            lines.append(f"  assign {output} = {logic};")
        return lines

    def paths(self):
        lines = []
        for output in self.outputs:
            for related, kind, timing in self.timings(output):
                where = f"{related} to {output}"
                delays = self.delays(timing, where)
                if delays is None:
                    continue
                if self.flop:
                    path = self.flop.path(output, related, kind, where)
                elif kind == "combinational":
                    path = f"({related} => {output})"
                else:
                    raise VerilogError(f"{self.name}: {where} is {kind}, which a cell without storage cannot have")
                when = timing.get("when")
                if when is not None:
                    path = f"if ({translate(when, self.inputs, self.name, f'when of {where}')}) {path}"
                lines.append(f"{path} = {delays};")
        return lines

    def limits(self):
        """Each check's value by kind, constrained pin, related pin and edge."""
        limits = {}
        for pin in self.inputs:
            for related, kind, timing in self.timings(pin):
                check, _, edge = kind.partition("_")
                if edge not in CHECK_EDGES or not any(check in pair[:2] for pair in CHECK_PAIRS):
                    raise VerilogError(f"{self.name}: {kind} of {pin} is not a timing check this writer knows")
                values = [middle(table, self.name, f"{kind} of {pin}")
                          for name in ("rise_constraint", "fall_constraint") for table in timing.get_groups(name)]

                # Verilog checks here carry no condition, so a check stated under several
                # `when`s takes the greatest of them.
                key = check, pin, related, CHECK_EDGES[edge]
                if values:
                    limits[key] = max(values + [limits.get(key, values[0])])
        return limits

    def checks(self):
        limits = self.limits()
        lines = []
        for first, second, both, alone, other in CHECK_PAIRS:
            keys = dict.fromkeys(key[1:] for key in limits if key[0] in (first, second))
            for pin, related, edge in keys:
                reference = f"{edge} {related}"
                if first == "recovery":
                    if not self.flop or self.flop.clear is None or pin != self.flop.clear[1]:
                        raise VerilogError(f"{self.name}: recovery and removal of {pin}, "
                                           "which is not the clear of the ff group")
                    reference, data = f"{self.flop.clear_release} {pin}", reference
                else:
                    data = pin
                opening, closing = limits.get((first, pin, related, edge)), limits.get((second, pin, related, edge))
                if opening is not None and closing is not None:
                    lines.append(f"{both}({reference}, {data}, {ns(opening)}, {ns(closing)});")
                elif opening is not None and first == "setup":
                    lines.append(f"{alone}({data}, {reference}, {ns(opening)});")
                elif opening is not None:
                    lines.append(f"{alone}({reference}, {data}, {ns(opening)});")
                else:
                    lines.append(f"{other}({reference}, {data}, {ns(closing)});")

        for pin in self.inputs:
            for key, edge in (("min_pulse_width_high", "posedge"), ("min_pulse_width_low", "negedge")):
                width = number_of(self.pins[pin], key, self.name)
                if width is not None:
                    lines.append(f"$width({edge} {pin}, {ns(width)});")
        return lines


class Flop:
    """A flip-flop's ff group: one clock edge, an optional clear, and outputs of IQ or IQN alone."""

    def __init__(self, group, cell):
        self.cell = cell
        name = cell.name
        if len(group.args) != 2:
            raise VerilogError(f"{name}: ff group needs its two state names, not {group.args}")
        self.state, self.inverse = (text_of(arg) for arg in group.args)
        extra = [a.name for a in group.attributes if a.name not in ("next_state", "clocked_on", "clear")]
        if extra:
            raise VerilogError(f"{name}: ff attribute {extra[0]} is not modelled")
        for key in ("next_state", "clocked_on"):
            if group.get(key) is None:
                raise VerilogError(f"{name}: ff group has no {key}")
        self.data = translate(group.get("next_state"), cell.inputs, name, "next_state")
        self.clock = edge_of(group.get("clocked_on"), cell.inputs, name, "clocked_on")
        self.clear = None
        if group.get("clear") is not None:
            self.clear = edge_of(group.get("clear"), cell.inputs, name, "clear")
        self.clear_release = {"negedge": "posedge", "posedge": "negedge"}[self.clear[0]] if self.clear else None

        self.functions = {}
        for output in cell.outputs:
            function = text_of(cell.pins[output].get("function"))
            self.functions[output] = function.strip() if isinstance(function, str) else function
            if self.functions[output] not in (self.state, self.inverse):
                raise VerilogError(f"{name}: output {output} has function {function}, not {self.state} "
                                   f"or {self.inverse}")
        stored = [output for output in cell.outputs if self.functions[output] == self.state]
        if len(stored) != 1:
            raise VerilogError(f"{name}: {len(stored)} outputs have the function {self.state}, not one")
        self.stored = stored[0]

    def logic(self):
        clock_edge, clock, _ = self.clock
        lines = [f"  assign {output} = ~{self.stored};" for output in self.cell.outputs if output != self.stored]
        if lines:
            lines.append("")
        if self.clear:
            clear_edge, clear, asserted = self.clear
            lines += [f"  always @({clock_edge} {clock} or {clear_edge} {clear})", f"    if ({asserted})",
                      f"      {self.stored} <= 1'b0;", "    else", f"      {self.stored} <= {self.data};"]
        else:
            lines += [f"  always @({clock_edge} {clock})", f"    {self.stored} <= {self.data};"]
        return lines

    def path(self, output, related, kind, where):
        polarity = "+" if output == self.stored else "-"
        if CLOCK_EDGES.get(kind) == self.clock[0] and related == self.clock[1]:
            return f"({self.clock[0]} {related} => ({output} {polarity}: {self.data}))"
        if kind == "clear" and self.clear and related == self.clear[1]:
            return f"({self.clear[0]} {related} => ({output} {polarity}: 1'b0))"
        raise VerilogError(f"{self.cell.name}: {where} is {kind}, which does not fit the ff group")


# Files

def module_text(cell_group, ports, source_name):
    lines = [f"// Generated by gd8.characterize.verilog from {source_name}; do not edit", TIMESCALE]
    return "\n".join(lines + Cell(cell_group, ports).module()) + "\n"


def write_library(lib_path, out_dir, ports):
    lib_path, out_dir = Path(lib_path), Path(out_dir)
    try:
        text = lib_path.read_text()
    except OSError as error:
        raise VerilogError(f"{lib_path}: {error.strerror or error}") from None
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise VerilogError(f"{lib_path}: not a readable Liberty: {error}") from None
    if library.group_name != "library":
        raise VerilogError(f"{lib_path}: the top group is {library.group_name}, not library")

    groups = library.get_groups("cell")
    if not groups:
        raise VerilogError(f"{lib_path}: no cells")
    names = [text_of(group.args[0]) if group.args else None for group in groups]
    if None in names or len(set(names)) != len(names):
        raise VerilogError(f"{lib_path}: a cell has no name or appears twice")
    missing = [name for name in names if name not in ports]
    if missing:
        raise VerilogError(f"{lib_path}: no port order for {', '.join(missing)}")

    # Build every model before writing any, so that one bad cell leaves no files behind.
    texts = {name: module_text(group, ports[name], lib_path.name) for name, group in zip(names, groups)}
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, model in texts.items():
        path = out_dir / f"{name}.v"
        path.write_text(model)
        paths.append(path)
    return paths
