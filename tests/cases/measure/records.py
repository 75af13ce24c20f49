# ==============================================================================
# tests/cases/measure/records.py : short buffer records for the reduction tests
# ==============================================================================
"""Writes the committed records of this folder from the project's own ngspice runs.

Run from the repository root after `make extract`:
    .venv/bin/python tests/cases/measure/records.py
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from lustick.charlib import ngspice                                  # noqa: E402

HERE       = Path(__file__).resolve().parent
LIMITS     = ROOT / "signoff" / "lustick.limits.toml"
CELLS      = [ROOT / "build" / "extracted" / "lustick_dycml_buf_1.spice",
              ROOT / "build" / "extracted" / "sg13g2_inv_1.spice"]
RUNS       = ROOT / "build" / "records"

# first two cycles of buf.sp, A = 1 then A = 0, ending before the third CLK rise at 5.01 ns
KEEP_S     = (0.9e-9, 4.9e-9)
CORNERS    = ("typ_1p20V_25C", "slow_0p90V_125C")


def banner(what):
    return [f"* {what}",
            "* Written by tests/cases/measure/records.py from build/extracted/lustick_dycml_buf_1.spice;",
            "* rerun it after the buffer's layout changes."]


def trimmed_record(source, target, what):
    lines = source.read_text().splitlines()
    kept = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if fields and KEEP_S[0] <= float(fields[0]) <= KEEP_S[1]:
            kept.append(line)
    target.write_text("\n".join(banner(what) + kept) + "\n")


def main():
    corners = {corner.name: corner for corner in ngspice.read_corners(LIMITS)}
    for name in CORNERS:
        folder = RUNS / f"buf_{name}"
        ngspice.run((ROOT / "benches" / "buf.sp").read_text(), folder, corners[name], CELLS, ROOT)
        trimmed_record(folder / "buf.txt", HERE / f"buf_{name}.txt",
                       f"benches/buf.sp at {name}, 0.9 to 4.9 ns, wrdata at a 5 ps step")

    name = "typ_1p20V_25C"
    check = ngspice.run((ROOT / "benches" / "buf_check.sp").read_text(), RUNS / "buf_check", corners[name],
                        CELLS, ROOT)
    lines = banner(f"benches/buf_check.sp at {name}, .meas readings at a 1 ps step")
    lines += [f"{key} = {value:.7e}" for key, value in sorted(check.values.items())
              if key not in ("vhalf", "vswing")]
    (HERE / f"buf_check_{name}.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
