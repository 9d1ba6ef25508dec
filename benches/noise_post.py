"""OCAB noise integration"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))
from ocabmeas import io, noise  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    data = io.read_wrdata(Path(folder) / "noise.txt")
    freq, density = io.require(data, "frequency", "onoise_spectrum")
    print(f"vn_uvrms = {noise.integrate_uvrms(freq.real, density.real, 10e3, 14e3):.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
