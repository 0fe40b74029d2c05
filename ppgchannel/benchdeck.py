"""Decks that the project's command benches write for signoff: its header and netlist, then a bench body."""

import os
import re
from pathlib import Path


# Deck parameters that a corner may set through its params. They stand ahead of the header, whose
# .param lines come later and win.
DEFAULTS = {"iref": "10u"}


class BenchDeckError(RuntimeError):
    """The signoff environment is incomplete, or a file that the deck needs is missing."""


def environment(*numbers):
    """The run folder, header and netlist that signoff names, and the named numbers (SIGNOFF_VDD and so on)."""
    try:
        paths = [Path(os.environ[f"SIGNOFF_{name}"]) for name in ("DIR", "HEADER", "NETLIST")]
        values = [float(os.environ[f"SIGNOFF_{name}"]) for name in numbers]
    except (KeyError, ValueError) as error:
        raise BenchDeckError(f"the signoff environment is incomplete ({error})") from None
    return (*paths, *values)


def compose(root, header, netlist, body, folder):
    """Write FOLDER/BODY-STEM.sp: the body's title, the parameter defaults, the header and netlist, then the
    body with the project's includes read in. A co-simulated model's file is linked into the folder and named
    there, because ngspice lowers the case of a path in sim_args."""
    root, folder = Path(root), Path(folder)
    text = Path(body).read_text().replace("$ROOT", str(root))

    def inline(match):
        path = Path(match[1])
        if not path.is_file():
            raise BenchDeckError(f"{path} is missing")
        return path.read_text().replace("$ROOT", str(root))

    project_include = rf"(?m)^\.include ({re.escape(str(root))}/\S+)\s*$"
    while re.search(project_include, text):
        text = re.sub(project_include, inline, text)
    links = []

    def link(match):
        target = Path(match[1])
        if not target.is_file():
            raise BenchDeckError(f"{target} is missing: run make build first")
        place = folder / f"cosim{len(links)}.vvp"
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        links.append(place)
        return f'sim_args=["./{place.name}"]'

    text = re.sub(r'sim_args=\["([^"]+)"\]', link, text)
    title, _, rest = text.partition("\n")
    deck = folder / f"{Path(body).stem}.sp"
    defaults = "".join(f".param {name}={value}\n" for name, value in DEFAULTS.items())
    deck.write_text(f"{title}\n{defaults}.include {header}\n.include {netlist}\n{rest}\n.end\n")
    return deck
