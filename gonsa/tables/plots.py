import math
from pathlib import Path

from gonsa import kit
from gonsa.tables.lookup import load

# the curves are drawn at half the supply across the device and no body bias
PLOT_VDS = 0.9
PLOT_VSB = 0.0
KINDS = {
    "gm_id": ("ID/W (A/um)", "gm/ID (1/V)"),
    "gm_gds": ("gm/ID (1/V)", "gm/gds"),
    "ft": ("gm/ID (1/V)", "fT (Hz)"),
}


def curves(table):
    for length in table.lengths:
        values = table.sweep(length, PLOT_VDS, PLOT_VSB, table.vgs)
        current = values["id"]

        # below 1 nA a unit is in leakage, where gm/ID means nothing
        keep = current > 1e-9
        yield length, {
            "id_w": current[keep] / table.width,
            "gm_id": values["gm"][keep] / current[keep],
            "gm_gds": values["gm"][keep] / values["gds"][keep],
            "ft": values["gm"][keep] / (2 * math.pi * values["cgg"][keep]),
        }


def plot_table(table, out_dir):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    paths = []
    data = list(curves(table))
    for kind, (x_label, y_label) in KINDS.items():
        figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
        for length, values in data:
            x = values["id_w"] if kind == "gm_id" else values["gm_id"]
            y = values[kind]
            axes.plot(x, y, label=f"L = {length:g} um", linewidth=1)
        if kind == "gm_id":
            axes.set_xscale("log")
        else:
            axes.set_yscale("log")
        axes.set_xlabel(x_label)
        axes.set_ylabel(y_label)
        axes.set_title(f"{table.device}, {table.corner}, |VDS| = {PLOT_VDS:g} V, |VSB| = {PLOT_VSB:g} V", fontsize=9)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=6, ncol=2)
        figure.tight_layout()
        path = Path(out_dir) / f"{table.device}__{table.corner}__{kind}.png"
        figure.savefig(path, metadata={"Software": "gonsa tables --plot"})
        pyplot.close(figure)
        paths.append(path)
    return paths


def plot_tables(root, devices=None, corners=None, kit_name=kit.KIT):
    out_dir = Path(root) / "plots"
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for device in devices or kit.DEVICES:
        for corner in corners or kit.CORNERS:
            paths += plot_table(load(device, corner, str(root), kit_name), out_dir)
    return paths
