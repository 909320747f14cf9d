"""Design plots of the sweep archives, gm/ID against ID/W and gm/Cgg against gm/ID."""
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import LogFormatter

from .tables import Table, TableError

TEMPERATURE = 27.0
VSB = 0.0

# The thin devices' vgs axis ends at 1.25 V, and they are plotted at vds 0.6 V. The native and 5 V devices
# go to 2.6 V and are plotted at 1.2 V.
THIN_VGS_END = 1.25
THIN_VDS = 0.6
THICK_VDS = 1.2


def archives(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"{folder}: no tables folder, run make tables first")
    found = sorted(path for path in folder.glob("*.npz") if not path.name.startswith("mismatch_"))
    if not found:
        raise TableError(f"{folder}: no sweep archives to plot, run make tables first")
    return found


def plot_vds(table):
    return THIN_VDS if np.isclose(table.axes["vgs"][-1], THIN_VGS_END) else THICK_VDS


def draw(table, output):
    vds = plot_vds(table)
    vgs = table.axes["vgs"]

    # A fixed layout, plain log labels and one legend for both panels, because constrained layout, mathtext
    # tick labels and legends cost more CPU than the curves
    figure = Figure(figsize=(8, 3.2), dpi=100)
    figure.subplots_adjust(left=0.08, right=0.98, bottom=0.15, top=0.9, wspace=0.25)
    FigureCanvasAgg(figure)
    efficiency, speed = figure.subplots(1, 2)

    for length in table.axes["length"]:
        gm_id = table.lookup("gm_id", length, vgs, vds, VSB, TEMPERATURE)
        id_w = table.lookup("id_w", length, vgs, vds, VSB, TEMPERATURE)
        gm_cgg = table.lookup("gm_cgg", length, vgs, vds, VSB, TEMPERATURE)
        label = f"L {length:g} um"
        efficiency.plot(np.where(id_w > 0, id_w, np.nan), gm_id, label=label)
        speed.plot(gm_id, gm_cgg / 1e9, label=label)

    efficiency.set_xscale("log")
    efficiency.xaxis.set_major_formatter(LogFormatter())
    efficiency.set_xlabel("ID/W (A/um)")
    efficiency.set_ylabel("gm/ID (1/V)")
    speed.set_xlabel("gm/ID (1/V)")
    speed.set_ylabel("gm/Cgg (Grad/s)")
    speed.legend(fontsize="small")
    for axes in (efficiency, speed):
        axes.grid(True, alpha=0.3)
    figure.suptitle(f"{table.device} {table.corner}, {TEMPERATURE:g} C, vsb {VSB:g} V, vds {vds:g} V",
                    fontsize="medium")
    figure.savefig(output)


def write(tables_folder, plots_folder):
    """Write one PNG per sweep archive and return their paths."""
    plots_folder = Path(plots_folder)
    written = []
    for path in archives(tables_folder):
        table = Table.load(path)
        plots_folder.mkdir(parents=True, exist_ok=True)
        output = plots_folder / f"{table.device}_{table.corner}.png"
        draw(table, output)
        written.append(output)
    return written
