"""Bench decks with their includes laid in, so that one included netlist can be swapped."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "spice/bluewell_sampler.spice"


def laid_in(text, folder, channel=None):
    """`text` with every .include laid in, relative to `folder`, and $ROOT set as signoff sets it.

    The channel netlist becomes `channel` where given."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = (Path(folder) / words[1]).resolve()
            if channel is not None and target == CHANNEL:
                lines.append(channel)
            else:
                lines.append(laid_in(target.read_text(), target.parent, channel))
        else:
            lines.append(line)
    return "\n".join(lines)
