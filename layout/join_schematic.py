import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bif_pole1", "bif_gm", "bif_damp", "bif_cmfb"]
OUT = ROOT / "build" / "lvs" / "bif_pole1.sp"


def main():
    # The estimated wire loads are ideal capacitors, which LVS refuses, and the layout carries the real ones.
    lines = [f"* bif_pole1 with the blocks it uses, joined from ip/ by layout/join_schematic.py"]
    for block in BLOCKS:
        text = (ROOT / "ip" / f"{block}.sp").read_text()
        kept = [line for line in text.splitlines() if not line.lower().startswith("cwire")]
        if not any(line.lower().startswith(f".subckt {block} ") for line in kept):
            raise SystemExit(f"ip/{block}.sp has no .subckt {block}")
        lines += [""] + kept
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(lines) + "\n")
    print(OUT.relative_to(ROOT))


if __name__ == "__main__":
    sys.exit(main())
