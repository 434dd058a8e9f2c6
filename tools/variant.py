"""Copy the sign-off configuration with one cell edited, for a recorded design run.

python3 tools/variant.py NAME CELL 'OLD=>NEW' ... writes build/runs/NAME/CELL.spice and
build/runs/NAME/config.toml, and prints the configuration's path. Every OLD must occur exactly
once in the cell, so that a stale edit fails instead of running the unchanged design."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "nextquadmixer.toml"


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    name, cell, edits = argv[1], argv[2], argv[3:]
    source = ROOT / "ip" / f"{cell}.spice"
    text = source.read_text()
    for edit in edits:
        if "=>" not in edit:
            sys.exit(f"variant: {edit!r} is not OLD=>NEW")
        old, new = edit.split("=>", 1)
        count = text.count(old)
        if count != 1:
            sys.exit(f"variant: {old!r} occurs {count} times in {source.name}")
        text = text.replace(old, new)

    folder = ROOT / "build" / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{cell}.spice"
    copy.write_text(text)

    config = CONFIG.read_text()
    pattern = f'schematic = ["ip/{cell}.spice"]'
    if config.count(pattern) != 1:
        sys.exit(f"variant: the configuration does not list {cell} once")
    config = config.replace(pattern, f'schematic = ["{copy.relative_to(ROOT)}"]')
    (folder / "config.toml").write_text(config)
    print((folder / "config.toml").relative_to(ROOT))


if __name__ == "__main__":
    main(sys.argv)
