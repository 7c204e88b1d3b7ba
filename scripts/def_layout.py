"""DEF layout reader"""
import os
import sys
import tempfile

import klayout.db as db

# Parts of a DEF that a placement-only reader leaves out.
WIRES = ("routing", "special_routing", "via_geometry", "pins", "lef_pins", "obstructions",
         "blockages", "labels", "lef_labels", "cell_outlines", "regions", "fills",
         "placement_blockages")


class DefLayoutError(Exception):
    """The DEF or a cell's GDS cannot be read as written."""


def one_line(error):
    return " ".join(str(error).split())


def fill_cell(layout, cell, gds_dir):
    """Copy the cell's own GDS into its ghost cell."""
    path = os.path.join(gds_dir, cell.name + ".gds")
    if not os.path.isfile(path):
        raise DefLayoutError(f"cell {cell.name} has no GDS {path}")
    source = db.Layout()
    try:
        source.read(path)
    except RuntimeError as e:
        raise DefLayoutError(f"cannot read {path}: {one_line(e)}")
    tops = [c.name for c in source.top_cells()]
    if tops != [cell.name]:
        raise DefLayoutError(f"{path} has top cell(s) {', '.join(sorted(tops)) or 'none'}, "
                             f"not {cell.name}")
    if abs(source.dbu - layout.dbu) > 1e-12:
        raise DefLayoutError(f"{path} has database unit {source.dbu}, not {layout.dbu}")
    cell.copy_tree(source.top_cell())
    cell.ghost_cell = False


def read(def_path, lefs, gds_dir, layer_map=None, names=False, wires=True):
    """(layout, macro names, reader warnings) of the DEF; each macro holds its own GDS."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    # Give whole paths: the reader takes others from the DEF's folder.
    config.lef_files = [os.path.abspath(lef) for lef in lefs]
    if layer_map:
        config.map_file = os.path.abspath(layer_map)
    # Read only the LEFs named, not every LEF beside the DEF.
    config.read_lef_with_def = False
    # Take no LEF geometry for a macro: each becomes a ghost cell for its GDS.
    config.macro_resolution_mode = 2
    config.dbu = 0.001
    if names:
        config.instance_property_name = "name"
    if not wires:
        for item in WIRES:
            setattr(config, "produce_" + item, False)
    options.lefdef_config = config
    layout = db.Layout()

    # Catch the reader's warnings
    # KLayout prints them on standard output, and only warns where it drops a layer
    # that the map lacks or an unplaced component.
    sys.stdout.flush()
    with tempfile.TemporaryFile(mode="w+") as log:
        saved = os.dup(1)
        os.dup2(log.fileno(), 1)
        try:
            layout.read(def_path, options)
        except RuntimeError as e:
            raise DefLayoutError(f"cannot read {def_path}: {one_line(e)}")
        finally:
            sys.stdout.flush()
            os.dup2(saved, 1)
            os.close(saved)
        log.seek(0)
        warnings = log.read().splitlines()

    # Replace each macro by its GDS
    macros = sorted((c for c in layout.each_cell() if c.is_ghost_cell()), key=lambda c: c.name)
    for cell in macros:
        fill_cell(layout, cell, gds_dir)
    return layout, [c.name for c in macros], warnings
