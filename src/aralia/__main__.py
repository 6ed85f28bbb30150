import argparse
import sys
from pathlib import Path

from .blocks import BLOCKS
from .kit import KitError, RuleError, load_kit
from .lef import AbstractError, block_abstract
from .symbol import SymbolError, block_symbol


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="aralia", description="write the Magic Tcl, SPICE schematic, xschem symbol "
                                     "or LEF script of a block")
    parser.add_argument("view", choices=["layout", "netlist", "symbol", "abstract"])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        unknown = [c for c in args.cells if c not in BLOCKS]
        if unknown:
            raise KitError(f"unknown cell {', '.join(unknown)}; known cells: {', '.join(sorted(BLOCKS))}")
        written = {}
        for cell in args.cells:
            block = BLOCKS[cell]()
            if args.view == "layout":
                written[args.out / "tcl" / f"{cell}.tcl"] = block.tcl(kit)
            elif args.view == "symbol":
                written[args.out / "sym" / f"{cell}.sym"] = block_symbol(block)
            elif args.view == "abstract":
                written[args.out / "lef" / f"{cell}.tcl"] = block_abstract(block, kit)
            else:
                written[args.out / "spice" / f"{cell}.spice"] = block.spice(kit)
    except (KitError, RuleError, SymbolError, AbstractError) as error:
        print(f"aralia: {error}", file=sys.stderr)
        return 2
    for path, text in written.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
