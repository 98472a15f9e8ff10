# Picture of the drawn LNA core
import argparse
from pathlib import Path

import gdstk
import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Drawn layers, bottom first: GDS layer and datatype, colour, opacity
LAYERS = [
    ("nwell", (64, 20), "#90a4ae", 0.3),
    ("tap", (65, 44), "#2e7d32", 0.5),
    ("diff", (65, 20), "#66bb6a", 0.5),
    ("poly", (66, 20), "#d32f2f", 0.6),
    ("rpm", (86, 20), "#f48fb1", 0.25),
    ("met1", (68, 20), "#1e88e5", 0.3),
    ("met2", (69, 20), "#8e24aa", 0.3),
    ("met3", (70, 20), "#00897b", 0.3),
    ("capm", (89, 44), "#fbc02d", 0.45),
    ("met4", (71, 20), "#ef6c00", 0.25),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build/gds/lna_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/img/lna_core_layout.png"))
    parser.add_argument("--cell", default="lna_core")
    args = parser.parse_args()

    # Read the top cell and flatten its drawn layers
    print("reading", args.gds)
    library = gdstk.read_gds(args.gds)
    top = next(cell for cell in library.cells if cell.name == args.cell)
    (x0, y0), (x1, y1) = top.bounding_box()
    width = 4.2
    figure, axes = plt.subplots(figsize=(width + 1.7, width * (y1 - y0) / (x1 - x0) + 0.9), dpi=140)
    for name, (layer, datatype), colour, alpha in LAYERS:
        shapes = top.get_polygons(layer=layer, datatype=datatype)
        if shapes:
            axes.add_collection(PolyCollection([shape.points for shape in shapes], facecolors=colour,
                                               edgecolors="none", alpha=alpha, label=name))
        print(f"  {name}: {len(shapes)} shapes")

    # Name every placed piece at its centre
    for reference in top.references:
        (rx0, ry0), (rx1, ry1) = reference.bounding_box()
        axes.text((rx0 + rx1) / 2, (ry0 + ry1) / 2, reference.cell.name, ha="center", va="center",
                  fontsize=6.5, color="black", bbox=dict(facecolor="white", alpha=0.7, pad=1, edgecolor="none"))

    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)

    # Store the picture with a 64-colour palette, which keeps it near a third of its size
    picture = Image.open(args.out).convert("RGB")
    picture.quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(args.out, optimize=True)
    print("wrote", args.out, f"({Path(args.out).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
