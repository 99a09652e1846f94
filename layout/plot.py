import os
import subprocess
import sys
import tempfile
from collections import deque

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawing layers worth seeing at block scale; implants and markers stay hidden
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (66, 13), (69, 16)}

# placement of the routed logic, coloured by the module that each instance name gives
MODULES = [("u_sequencer", "sequencer"), ("u_tracker", "tracker"), ("u_meter", "meter"),
           ("u_word_stage", "word stage"), ("u_registers", "registers")]
REST = "rest"
COLOURS = {"sequencer": "#1f77b4", "tracker": "#d62728", "meter": "#2ca02c", "word stage": "#9467bd",
           "registers": "#ff7f0e", REST: "#8c8c8c"}
PHYSICAL = ("sky130_fd_sc_hd__fill", "sky130_fd_sc_hd__tap", "sky130_fd_sc_hd__decap")

DUMP = """read_db {odb}
set block [ord::get_db_block]
set out [open {table} w]
set core [$block getCoreArea]
puts $out "core [$block getDefUnits] [$core xMin] [$core yMin] [$core xMax] [$core yMax]"
foreach inst [$block getInsts] {{
  set box [$inst getBBox]
  puts $out "cell [$inst getName] [[$inst getMaster] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}}
foreach net [$block getNets] {{
  if {{[$net getSigType] ne "SIGNAL"}} continue
  set drivers {{}}
  set sinks {{}}
  foreach term [$net getITerms] {{
    if {{[$term isOutputSignal]}} {{ lappend drivers [[$term getInst] getName] }}
    if {{[$term isInputSignal]}} {{ lappend sinks [[$term getInst] getName] }}
  }}
  foreach driver $drivers {{ puts $out "net $driver [join $sinks]" }}
}}
close $out
"""


def layout(gds, png, width=1600):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(PROPERTIES)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height})")


def read_placement(odb):
    """core box in um, {instance: (master, box in um)} and {instance: drivers of its inputs}"""
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "dump.tcl")
        table = os.path.join(folder, "placement.txt")
        with open(script, "w") as handle:
            handle.write(DUMP.format(odb=odb, table=table))
        completed = subprocess.run(["openroad", "-no_init", "-exit", script], capture_output=True, text=True)
        if completed.returncode != 0 or not os.path.isfile(table):
            sys.exit(f"plot: openroad could not read {odb}:\n{completed.stdout[-2000:]}{completed.stderr[-2000:]}")
        with open(table) as handle:
            lines = handle.read().splitlines()
    units = core = None
    cells = {}
    drivers = {}
    for line in lines:
        fields = line.split()
        if fields[0] == "core":
            units = float(fields[1])
            core = [int(value) / units for value in fields[2:6]]
        elif fields[0] == "cell":
            cells[fields[1]] = (fields[2], [int(value) / units for value in fields[3:7]])
        elif fields[0] == "net":
            for sink in fields[2:]:
                drivers.setdefault(sink, []).append(fields[1])
    if core is None or not cells:
        sys.exit(f"plot: no core or no instances in {odb}")
    return core, cells, drivers


def modules(cells, drivers):
    """module of every logic cell: its own name's, else that of the nearest named cell that it feeds"""
    found = {}
    for name in sorted(cells):
        for prefix, module in MODULES:
            if name.startswith(prefix + "."):
                found[name] = module
    queue = deque(sorted(found))
    while queue:
        name = queue.popleft()
        for driver in drivers.get(name, ()):
            if driver not in found and not cells[driver][0].startswith(PHYSICAL):
                found[driver] = found[name]
                queue.append(driver)
    return {name: found.get(name, REST) for name, (master, _) in cells.items() if not master.startswith(PHYSICAL)}


def placement(odb, png, width=800):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch, Rectangle

    core, cells, drivers = read_placement(odb)
    owner = modules(cells, drivers)
    core_width, core_height = core[2] - core[0], core[3] - core[1]
    figure, axes = plt.subplots(figsize=(width / 100, width / 100 * core_height / core_width + 0.9), dpi=100)
    for module, colour in COLOURS.items():
        boxes = [cells[name][1] for name, found in owner.items() if found == module]
        polygons = [[(x0, y0), (x1, y0), (x1, y1), (x0, y1)] for x0, y0, x1, y1 in boxes]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none"))
    axes.add_patch(Rectangle((core[0], core[1]), core_width, core_height, fill=False, edgecolor="black", lw=0.8))
    counts = {module: sum(1 for found in owner.values() if found == module) for module in COLOURS}
    axes.legend(handles=[Patch(color=colour, label=f"{module} ({counts[module]})") for module, colour in COLOURS.items()],
                loc="upper center", bbox_to_anchor=(0.5, -0.04), ncol=3, frameon=False, fontsize=8)
    axes.set_title(f"routed logic, core {core_width:.0f} x {core_height:.0f} um, {len(owner)} cells", fontsize=9)
    axes.set_xlim(core[0], core[2])
    axes.set_ylim(core[1], core[3])
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=8)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    print(f"wrote {png}")


def main(path, png, width=None):
    if not os.path.isfile(path):
        sys.exit(f"plot: no layout at {path}")
    if path.endswith(".odb"):
        placement(path, png, width or 800)
    else:
        layout(path, png, width or 1600)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot.py LAYOUT.gds|PLACEMENT.odb IMAGE.png [WIDTH]")
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
