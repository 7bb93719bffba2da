# ---------------------------------------------------------------------------
# ixw_block.py -- netlist generator of the ixw test block
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

BITS = 64

BANNER = """\
// ---------------------------------------------------------------------------
// ixw_block.v -- routed test block of the ixw row cells
// ---------------------------------------------------------------------------
// Written by block/ixw_block.py.
"""


def shift_register(name, master, bits):
    lines = [f"  // {master} chain"]
    for bit in range(bits):
        data = f"{name}_in" if bit == 0 else f"{name}_q[{bit - 1}]"
        output = f"{name}_out" if bit == bits - 1 else f"{name}_q[{bit}]"
        lines.append(f"  {master} {name}_{bit} (.D({data}), .CLK(clk), .Q({output}));")
    return lines


def netlist(bits):
    ports = ["clk", "fb_in", "dice_in", "fb_out", "dice_out", "hi_out", "lo_out"]
    lines = [BANNER.rstrip("\n"), f"module ixw_block ({', '.join(ports)});"]
    lines += ["  input  clk;", "  input  fb_in;", "  input  dice_in;"]
    lines += ["  output fb_out;", "  output dice_out;", "  output hi_out;", "  output lo_out;", ""]
    lines += [f"  wire [{bits - 2}:0] fb_q;", f"  wire [{bits - 2}:0] dice_q;", ""]
    lines += shift_register("fb", "ixw_dff_fb", bits) + [""]
    lines += shift_register("dice", "ixw_dff_dice", bits) + [""]
    lines += ["  // constant outputs", "  ixw_tiehi tie_high (.HI(hi_out));", "  ixw_tielo tie_low  (.LO(lo_out));"]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the netlist of the ixw test block")
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--out", default="block/ixw_block.v")
    args = parser.parse_args()
    Path(args.out).write_text(netlist(args.bits))


if __name__ == "__main__":
    main()
