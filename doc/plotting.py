"""Reading and figure style shared by the datasheet's plot scripts."""

import io
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

from codes import MeasureError, Parser, read_table, resolve, run  # noqa: E402,F401

WIDTH, HEIGHT, DPI = 6.4, 4.0, 100


def pyplot():
    """pyplot on a file backend. Scripts call it only after their data have been read, so a
    broken input fails the same way with or without matplotlib."""
    try:
        import matplotlib
    except ImportError:
        raise MeasureError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, path):
    path = Path(path)
    if path.suffix != ".png":
        raise MeasureError(f"{path}: the plot must be a .png file")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)

    # A 128-colour palette keeps the file near a quarter of its size, and saving through Pillow
    # leaves out the software tag, so an unchanged plot gives an unchanged file.
    from PIL import Image
    Image.open(buffer).convert("RGB").quantize(128).save(path, optimize=True)
