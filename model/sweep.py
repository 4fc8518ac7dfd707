"""SNDR of the loop model against the input amplitude, -80 to 0 dBFS, with one corner's parameters."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

import codes  # noqa: E402
import sndr  # noqa: E402

SAMPLES = 65536
TONE = 1046.875
AMPLITUDES_DBFS = list(range(-80, -10, 5)) + [-10, -8, -6, -4, -3, -2, -1, 0]


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("--parameters", required=True, help="parameter file from the model bench")
    parser.add_argument("--binary", required=True, help="the model built by make model")
    parser.add_argument("--folder", required=True, help="folder for the code records")
    parser.add_argument("--out", required=True, help="CSV to write")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)

    rows = ["amplitude_dbfs,sndr_db"]
    for level in AMPLITUDES_DBFS:
        record = folder / f"codes_{level}.txt"
        amplitude = 10 ** (level / 20)
        result = subprocess.run([options.binary, f"+parameters={options.parameters}", f"+samples={SAMPLES}",
                                 f"+amplitude={amplitude:.9g}", f"+frequency={TONE}", "+noise=all",
                                 f"+codes={record}"], capture_output=True, text=True)
        if result.returncode != 0:
            raise codes.MeasureError(f"model run at {level} dBFS failed: {result.stdout[-200:]}{result.stderr[-200:]}")
        rows.append(f"{level},{sndr.analyse(sndr.read_code_list(record), TONE)['sndr_db']:.3f}")
    Path(options.out).write_text("\n".join(rows) + "\n")
    return {"points": len(rows) - 1}


if __name__ == "__main__":
    codes.run(main)
