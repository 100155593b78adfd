"""Structural Verilog and SDC of the routed block, from the cells of the typical Liberty.

Every cell that the Liberty offers for logic must appear in the block, so that the routed
check sees each row cell as drawn. Taps and fills are dont_use in the Liberty and are placed
by the flow. A logic cell that this script does not know how to use stops it.
"""

import argparse
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

DESIGN = "gd8_block"
CHAINS = 12
STAGES = 32
PERIOD_NS = 5.0


class NetlistError(Exception):
    pass


def logic_cells(lib_path):
    try:
        library = parse_liberty(Path(lib_path).read_text())
    except FileNotFoundError:
        raise NetlistError(f"{lib_path}: Liberty file is missing") from None
    except LibertyParserError as error:
        raise NetlistError(f"{lib_path}: cannot parse the Liberty: {error}") from None
    cells = []
    for group in library.get_groups("cell"):
        name = str(group.args[0]).strip('"')
        if str(group.get("dont_use", "false")).lower() != "true":
            cells.append(name)
    if not cells:
        raise NetlistError(f"{lib_path}: no logic cell in the Liberty")
    return sorted(cells)


def inverter_chains(chains, stages):
    """Chains of gd8_inv_1, each from an input port to an output port."""
    inputs, outputs, wires, lines = [], [], [], []
    for chain in range(chains):
        inputs.append(f"in_{chain}")
        outputs.append(f"out_{chain}")
        net = f"in_{chain}"
        for stage in range(stages):
            following = f"out_{chain}" if stage == stages - 1 else f"n_{chain}_{stage}"
            if stage < stages - 1:
                wires.append(following)
            lines.append(f"  gd8_inv_1 chain_{chain}_{stage} (.A({net}), .Y({following}));")
            net = following
    return inputs, outputs, wires, lines


USES = {"gd8_inv_1": inverter_chains}


def verilog(cells):
    unused = [cell for cell in cells if cell not in USES]
    if unused:
        raise NetlistError(f"row cells {', '.join(unused)} have no place in the block yet")
    inputs, outputs, wires, body = [], [], [], []
    for cell in cells:
        parts = USES[cell](CHAINS, STAGES)
        for whole, part in zip((inputs, outputs, wires, body), parts):
            whole += part
    text = ["// written by block/make_netlist.py from the typical Liberty",
            f"module {DESIGN} ({', '.join(inputs + outputs)});"]
    text += [f"  input {port};" for port in inputs]
    text += [f"  output {port};" for port in outputs]
    text += [f"  wire {wire};" for wire in wires]
    text += body
    text.append("endmodule")
    return "\n".join(text) + "\n"


def constraints():
    """A virtual clock times every path from an input port to an output port."""
    return "\n".join([
        "# written by block/make_netlist.py",
        f"current_design {DESIGN}",
        f"create_clock -name virtual_clock -period {PERIOD_NS}",
        f"set_input_delay {PERIOD_NS * 0.2:.2f} -clock virtual_clock [all_inputs]",
        f"set_output_delay {PERIOD_NS * 0.2:.2f} -clock virtual_clock [all_outputs]",
        "set_load 0.005 [all_outputs]",
        "set_input_transition 0.1 [all_inputs]",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block/make_netlist.py")
    parser.add_argument("--lib", default="lib/gd8_tt_1p20V_25C.lib")
    parser.add_argument("--out", default="build/block/design")
    args = parser.parse_args(argv)
    try:
        text = verilog(logic_cells(args.lib))
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{DESIGN}.v").write_text(text)
    (out / f"{DESIGN}.sdc").write_text(constraints())
    print(f"make_netlist: {text.count(' (.')} instances in {out / (DESIGN + '.v')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
