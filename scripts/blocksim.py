#!/usr/bin/env python3
"""Block bench runner."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bessel.limits.toml"


def corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def library_lines(path, section):
    """Yield the model cards of one section of the kit's library, with nested sections written out."""
    body = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)[1]
    for line in body.split("\n"):
        words = line.split()
        if line.startswith(".lib "):
            yield from library_lines(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, mismatch=False, seed=1):
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(library_lines(library, corner["process"] + ("_mm" if mismatch else "")))

    # Swap the passive corner in, since the kit pairs it only with typical devices
    passive = corner.get("res", "typ")
    if passive != "typ":
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    return text + f"\n.option seed={seed}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n"


def main():
    parser = argparse.ArgumentParser(description="Run one block bench at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    parser.add_argument("--seed", type=int, help="draw one mismatch sample with this seed")
    parser.add_argument("--out", default=None, help="run folder (default build/blocks/DECK_CORNER)")
    args = parser.parse_args()

    deck = Path(args.deck).resolve()
    corner = dict(corners()[args.corner])
    if args.temp is not None:
        corner["temp"] = args.temp
    if args.vdd is not None:
        corner["vdd"] = args.vdd
    tag = f"{deck.stem}_{args.corner}" + (f"_s{args.seed}" if args.seed else "")
    folder = Path(args.out or ROOT / "build" / "blocks" / tag).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Put the models after the title line, then the deck with the cells folder on its include path
    lines = deck.read_text().split("\n")
    text = "\n".join([lines[0], header(corner, args.seed is not None, args.seed or 1), *lines[1:]])
    text = text.replace("$ROOT", str(ROOT))
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    print(f"running {deck.name} at {args.corner} in {folder}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    print(done.stdout)
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", done.stdout + done.stderr):
        print(done.stderr, file=sys.stderr)
        print(f"ngspice failed; see {folder / 'run.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
