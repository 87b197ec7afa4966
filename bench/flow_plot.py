#!/usr/bin/env python3
# =============================================================================
# flow_plot.py : writes doc/plots/flow_routed.png of the routed logic
# =============================================================================

# Runs under $PYTHON_EXE, which has the klayout module, after bench/flow.py.

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7"
DEF_PATH = "results/asap7/argent_dq_logic/base/6_final.def"
LEF_FILES = ("lef/asap7_tech_1x_201209.lef", "lef/asap7sc7p5t_28_R_1x_220121a.lef")
LAYER_COLOURS = {"M2": 0x1f77b4, "M3": 0xd62728, "M4": 0x2ca02c, "M5": 0x9467bd,
                 "M6": 0xff7f0e, "M7": 0x17becf}
PIXELS = 640


def main():
    parser = argparse.ArgumentParser(description="Plot of the routed logic from the flow's DEF")
    parser.add_argument("--work", type=Path, default=Path("build/flow"),
                        help="flow work folder, relative to the current directory")
    parser.add_argument("--output", type=Path, default=ROOT / "doc/plots/flow_routed.png")
    arguments = parser.parse_args()

    def_file = arguments.work / DEF_PATH
    if not def_file.is_file():
        print(f"no routed DEF {def_file}: run bench/flow.py first", file=sys.stderr)
        return 1

    # DEF with the kit's LEF
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(PLATFORM / name) for name in LEF_FILES]
    config.read_lef_with_def = False
    config.produce_cell_outlines = True
    layout = db.Layout()
    layout.read(str(def_file), options)

    # View of the routing layers
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()
    for layer in layout.layer_infos():
        if layer.name not in LAYER_COLOURS:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer.layer}/{layer.datatype}@1"
        properties.fill_color = LAYER_COLOURS[layer.name]
        properties.frame_color = LAYER_COLOURS[layer.name]
        properties.dither_pattern = 0
        properties.width = 0
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(arguments.output), PIXELS, PIXELS, 0, 0, 0,
                                 db.DBox(), False)
    print(f"wrote {arguments.output} ({arguments.output.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
