import argparse
import shutil
import sys
from pathlib import Path

from bulvgen import block, cells, characterise, conditions, gds, lef, paths, power, template, verilog
from bulvgen.errors import InputError

TOOLS = ("ngspice", "magic", "netgen", "klayout", "openroad", "sta", "yosys", "signoff")


def check_tools(names, which=shutil.which):
    missing = [name for name in names if which(name) is None]
    if missing:
        raise InputError(f"required tool not found on PATH: {', '.join(missing)}")


def check_taps(tech, tap, drawn):
    """Tap pitch from the kit's latch-up rules, checked against every cell about to be written."""
    distance = template.latchup_distance(tech)
    pitch = template.tap_pitch(distance, tap.width)
    for cell in drawn:
        template.check_tap_pitch(pitch, distance, tap.width, cell.width, cell.diffusion_spans())
    return pitch


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulvgen")
    parser.add_argument("step", choices=("gds", "lef", "liberty", "verilog", "tools", "tap-pitch", "block-netlist", "block-route", "paths", "power", "sta"))
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--kit", default=None, help="process kit under PDK_ROOT (default: $PDK or sky130A)")
    parser.add_argument("--netlist", default="block/bu_block.v", help="the block's netlist")
    parser.add_argument("--top", default="bu_block", help="the block's top module")
    parser.add_argument("--every-cell", action="store_true",
                        help="require every cell the registry marks for the block, as the library's own block does")
    parser.add_argument("--script", default="block/block.tcl", help="the block's OpenROAD script")
    parser.add_argument("--folder", default="build/block", help="the block's build folder")
    parser.add_argument("--sites", default="", help="core width in sites (default: the library block's)")
    parser.add_argument("--rows", default="", help="core height in rows (default: the library block's)")
    parser.add_argument("--utilisation", default="", help="fraction of the core that the cells fill, instead of sites and rows")
    parser.add_argument("--seed", default="1", help="seed of the detailed router")
    parser.add_argument("--tech-lef", default=None, help="the kit's technology LEF")
    parser.add_argument("--lef", nargs="*", default=[], help="the site and cell LEF files")
    parser.add_argument("--corner", action="append", help="corner to characterise (default: every locked corner)")
    parser.add_argument("--jobs", type=int, default=None, help="characterisation and path workers (default: one per core)")
    args = parser.parse_args(argv)
    try:
        if args.step == "tools":
            check_tools(TOOLS)
            print("tools found: " + ", ".join(TOOLS))
            return 0

        if args.step == "block-netlist":
            block.size_settings(args.sites, args.rows, args.utilisation)
            module = block.read_netlist(args.netlist, args.top, args.folder)
            block.check_netlist(module, args.netlist)
            unused = block.unused_cells(module, args.script)
            if unused and args.every_cell:
                raise InputError(f"the block does not use {', '.join(unused)}: add each to {args.netlist} or to the script's inserted cells")
            print("the block uses every library cell" if not unused else "the block uses library cells only")
            return 0

        if args.step == "block-route":
            size = block.size_settings(args.sites, args.rows, args.utilisation)
            module = block.top_module(Path(args.folder) / "netlist.json", args.top)
            sizes = block.lef_sizes(args.lef)
            shapes = block.shapes_of(block.instances(module), sizes)
            master = block.tap_master(args.script)
            tap = cells.build(master)
            pitch = check_taps(template.tech_file(kit=args.kit), tap, [tap])
            distance = block.tapcell_distance(pitch)
            if size.utilisation:
                plans = block.floorplans(shapes, size.utilisation, distance, sizes[master][0])
            else:
                plans = [block.Floorplan(size.sites, size.rows)]
                block.check_fixed(shapes, plans[0], distance, sizes[master][0])
            if not args.tech_lef:
                raise InputError("block-route needs the kit's technology LEF (--tech-lef)")
            settings = {"TECH_LEF": args.tech_lef, "CELL_LEFS": " ".join(args.lef), "TAP_PITCH": f"{pitch / 1000:.2f}",
                        "BLOCK_SEED": args.seed}
            block.route(args.folder, args.top, plans, settings, args.script)
            return 0

        out = Path(args.out)
        if args.step == "paths":
            results = paths.matrix(tuple(paths.METHODS), out / "paths", out / "lib", out / "extracted", args.corner,
                                   args.jobs)
            heavier = paths.matrix(tuple(paths.METHODS), out / "paths" / "heavier", out / "lib", out / "extracted",
                                   args.corner, args.jobs, heavier=True)
            beside = paths.matrix(tuple(paths.METHODS), out / "paths" / "beside", out / "lib", out / "extracted",
                                  args.corner, args.jobs, arcs=paths.beside_arcs(), middle=True)
            text = "\n".join([paths.report(results), paths.report(heavier, "loads above the limit"),
                              paths.report(beside, "arcs beside a pass device, at the middle slew")])
            print(lef.write_text(out / "paths" / "report.txt", text))
            print(text, end="")
            return 0

        if args.step == "sta":
            print(lef.write_text(out / "sta" / paths.OUTPUTS_TABLE, paths.outputs_table(out / "lib", args.corner)))
            return 0

        if args.step == "power":
            bench = power.run_bench(out / "power", out / "lib", out / "extracted")
            power.check_settled(bench)
            print(power.table(power.figures(bench)), end="")
            return 0

        if args.step == "liberty":
            names = args.cells or cells.logic_cells()
            without = [name for name in names if name not in cells.logic_cells()]
            if without:
                raise InputError(f"{', '.join(without)} {'has' if len(without) == 1 else 'have'} no logic, so no Liberty")
            characterise.characterise_all(names, cells.CELLS, out, args.corner, args.jobs)
            return 0

        if args.step == "verilog":
            typical = conditions.typical()
            names = args.cells or list(cells.CELLS)
            unknown = [name for name in names if name not in cells.CELLS]
            if unknown:
                raise InputError(f"unknown cell {unknown[0]!r}; the library has {', '.join(sorted(cells.CELLS))}")
            for name in names:
                if name in cells.logic_cells():
                    text = verilog.model(name, cells.CELLS[name].functions, out / "lib" / typical / f"{name}.lib")
                else:
                    text = verilog.stub(name, [port.name for port in cells.CELLS[name].ports])
                print(lef.write_text(out / "verilog" / f"{name}.v", text))
            return 0

        names = args.cells or list(cells.CELLS)
        drawn = [cells.build(name) for name in names]
        pitch = check_taps(template.tech_file(kit=args.kit), cells.build("bu_tap"), drawn)
        if args.step == "tap-pitch":
            print(f"{pitch / 1000:.2f}")
            return 0

        out = Path(args.out)
        for cell in drawn:
            if args.step == "gds":
                print(gds.write(cell, out / "gds"))
            else:
                text = lef.library(cell, cells.CELLS[cell.name].kind)
                print(lef.write_text(out / "lef" / f"{cell.name}.lef", text))
        if args.step == "lef":
            print(lef.write_text(out / "lef" / "unitbu.lef", lef.sites()))
    except InputError as error:
        print(f"bulvgen: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
