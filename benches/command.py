"""Shared steps of the command benches"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import netlist  # noqa: E402

# Blocks of the mixer in the order the top needs them
BLOCKS = ("rf_gm", "quad", "if_load", "lo_buffer", "bias", "if_buffer", "core", "mixer")
CORE_BLOCKS = ("core", "rf_gm", "quad", "if_load")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class Run:
    """The run folder, the corner's header and the configuration's netlist."""

    def __init__(self, bench):
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(key):
                sys.exit(f"{key} is not set; run the bench through signoff")
        self.bench = bench
        self.folder = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        with open(os.environ["SIGNOFF_NETLIST"]) as stream:
            self.text = stream.read()
        print(f"{bench} run in {self.folder}", flush=True)

    def path(self, name):
        return os.path.join(self.folder, name)

    def write(self, name, text):
        with open(self.path(name), "w") as stream:
            stream.write(text)

    def mixer_with_flat_core(self, core_text):
        """Netlist text of every block but the core, the given core text and the levels above it."""
        subcircuits = netlist.read_subcircuits(self.text)

        # Drop the netlist's own core and its schematic children
        pieces = []
        cursor = 0
        for name in sorted(subcircuits, key=lambda key: subcircuits[key].span[0]):
            start, end = subcircuits[name].span
            if name in CORE_BLOCKS:
                pieces.append(self.text[cursor:start])
                cursor = end
        pieces.append(self.text[cursor:])

        # Take every other block the netlist lacks from cells/
        parts = ["".join(pieces), core_text]
        for block in ("lo_buffer", "bias", "if_buffer", "mixer"):
            if block not in subcircuits:
                print(f"taking {block} from cells/{block}.spice", flush=True)
                with open(os.path.join(ROOT, "cells", f"{block}.spice")) as stream:
                    parts.append(stream.read())
        return "\n".join(parts)

    def ngspice(self, deck_name, deck):
        """Run one deck on one thread and return its figures in order; exit on any simulator error."""
        self.write(deck_name, deck)

        # Load the kit's OSDI models
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        with open(self.path(".spiceinit"), "w") as init:
            init.write("set num_threads=1\nset ng_nomodcheck\n")
            for model in ("psp103", "r3_cmc"):
                init.write(f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{model}.osdi\n")

        # Run, keeping the log beside the deck
        log_name = deck_name.rsplit(".", 1)[0] + ".log"
        print(f"running ngspice on {deck_name}", flush=True)
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=self.folder, capture_output=True, text=True)
        self.write(log_name, result.stdout + result.stderr)

        # Fail on any error or a missing figure
        errors = [
            line
            for line in (result.stdout + result.stderr).splitlines()
            if re.search(r"error|fatal|no such vector|timestep too small", line, re.I)
        ]
        if result.returncode != 0 or errors:
            print("\n".join(errors[:10]))
            sys.exit(f"ngspice failed (exit {result.returncode}); see {self.path(log_name)}")
        figures = []
        for line in result.stdout.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures.append((match.group(1), float(match.group(2))))
        return figures


def core(run):
    """The flat core of the run's netlist with its fingers grouped by role."""
    try:
        flat, _ = netlist.flat_core(run.text, os.path.join(ROOT, "cells"))
        groups = netlist.core_groups(flat)
    except (netlist.NetlistError, OSError) as error:
        sys.exit(f"cannot read the core: {error}")
    counts = ", ".join(f"{len(devices)} {role}" for role, devices in groups.items())
    print(f"core has {len(flat.elements)} elements: {counts}", flush=True)
    return flat, groups


def schematic_copies(blocks, suffix):
    """Text of the schematic blocks from cells/, each renamed with the suffix, as are their uses."""
    subcircuits = {}
    for block in blocks:
        with open(os.path.join(ROOT, "cells", f"{block}.spice")) as stream:
            subcircuits.update(netlist.read_subcircuits(stream.read()))
    missing = [block for block in blocks if block not in subcircuits]
    if missing:
        sys.exit(f"cells/ does not define {', '.join(missing)}")

    # Rename each definition and every instance of one
    texts = []
    for block in blocks:
        cell = subcircuits[block]
        for element in cell.elements:
            if element.nets is not None and element.model in blocks:
                element.model = f"{element.model}{suffix}"
        cell.name = f"{block}{suffix}"
        texts.append(netlist.write_subcircuit(cell))
    print(f"copied {', '.join(blocks)} from cells/ as *{suffix}", flush=True)
    return "\n".join(texts)


def mixer_text(run):
    """The configuration's blocks followed by the mixer top from cells/ if they lack it."""
    parts = [run.text]
    if "mixer" not in netlist.read_subcircuits(run.text):
        print("taking mixer from cells/mixer.spice", flush=True)
        with open(os.path.join(ROOT, "cells", "mixer.spice")) as stream:
            parts.append(stream.read())
    return "\n".join(parts)


# Mixer with its baseband filter load and the LO at 0 dBm from 100 ohm
MIXER_INSTANCE = """xdut rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer
vdd vdd 0 {vdd}
ibias vdd ibias 50u
rload if_p if_n 10k
cload if_p if_n 1p
vlo_p lo_source_p 0 sin(0 0.4472 2.4g)
vlo_n lo_source_n 0 sin(0 -0.4472 2.4g)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50
"""
