import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The drawn pole loses its estimated wire loads, which are ideal capacitors that LVS refuses; the layout
# carries the real ones. An undrawn pole keeps them, since its schematic is what the sign-off simulates.
POLES = {
    "bif_pole1": ("build/lvs", False),
    "bif_pole2": ("build/schematic", True),
    "bif_pole3": ("build/schematic", True),
}
USED = ["bif_gm", "bif_damp", "bif_cmfb"]


def join(pole, folder, wires):
    lines = [f"* {pole} with the blocks it uses, joined from ip/ by layout/join_schematic.py"]
    for block in [pole] + USED:
        text = (ROOT / "ip" / f"{block}.sp").read_text()
        kept = [line for line in text.splitlines() if wires or not line.lower().startswith("cwire")]
        if not any(line.lower().startswith(f".subckt {block} ") for line in kept):
            raise SystemExit(f"ip/{block}.sp has no .subckt {block}")
        lines += [""] + kept
    out = ROOT / folder / f"{pole}.sp"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(out.relative_to(ROOT))


def main():
    for pole, (folder, wires) in POLES.items():
        join(pole, folder, wires)


if __name__ == "__main__":
    sys.exit(main())
