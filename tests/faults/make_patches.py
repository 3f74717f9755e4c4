"""Writes the planted-fault patches that follow the sizing records. Rerun after sicdsize size."""

import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from sicdsize import kits, record  # noqa: E402


def quarter(kit):
    path = kit.record.relative_to(ROOT)
    text = kit.record.read_text()
    entry = record.load(kit.record)["devices"]["MN"]
    width, fingers = entry["w"] / 4, max(1, round(entry["ng"] / 4))
    changed = re.sub(r"(?m)^MN = \{.*\}$", f"MN = {{w = {round(width, 2)}, l = {entry['l']}, ng = {fingers}}}", text)
    lines = difflib.unified_diff(text.splitlines(True), changed.splitlines(True), f"a/{path}", f"b/{path}")
    head = (f"Deliberate test bug: the fault nmos_quarter of the {kit.name} specification.\n"
            f"It sets MN to a quarter of its width in the sizing record; the fault's build regenerates the netlist and layout.\n"
            f"Written by tests/faults/make_patches.py from {path}.\n\n")
    return head + "".join(lines)


def main():
    check = "--check" in sys.argv
    stale = []
    for name in [word for word in sys.argv[1:] if word != "--check"] or sorted(kits.KITS):
        kit = kits.kit(name)
        target = ROOT / "tests/faults" / f"nmos_quarter_{kit.name}.patch"
        if check:
            if not target.exists() or target.read_text() != quarter(kit):
                stale.append(str(target.relative_to(ROOT)))
            continue
        target.write_text(quarter(kit))
        print(f"wrote {target.relative_to(ROOT)}")
    if stale:
        sys.exit(f"stale: {', '.join(stale)}; rerun tests/faults/make_patches.py")


if __name__ == "__main__":
    main()
