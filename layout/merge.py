"""Merged core netlist"""

# Reads the flat netlist that Magic extracted from the core and writes one in
# which the parallel fingers of each device are one instance: ng counts the
# fingers, and w and the junction areas and perimeters are summed. Every
# capacitor, resistor and other line is kept as extracted.
#
# Magic writes pre_layout=0, which tells the kit's model that the extractor
# supplies the gate-to-contact capacitance, and the model then shortens its
# overlap and charge lengths. Magic supplies only about 2 fF of it for a
# 60 um switch, so the merged devices keep the kit's estimate (pre_layout=1).
# tests/test_gate_capacitance.py compares one merged switch with the schematic.

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def value(text):
    """Read a SPICE number with an SI suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if match is None:
        sys.exit(f"merge: cannot read the number {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def main():
    source, output = sys.argv[1], sys.argv[2]
    with open(source) as handle:
        lines = handle.read().splitlines()

    # Sort the lines into MOS fingers and the rest
    header, kept, groups, order = [], [], {}, []
    for line in lines:
        fields = line.split()
        if line.startswith("+"):
            sys.exit("merge: continuation lines are not expected in Magic's netlist")
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS:
            name, drain, gate, source_net, bulk, model = fields[:6]
            parameters = dict(field.split("=", 1) for field in fields[6:])
            ng = int(value(parameters.get("ng", "1")))
            width = value(parameters["w"]) / ng

            # Parallel fingers share gate, bulk, length, finger width and the
            # pair of source and drain nets in either order
            ends = tuple(sorted((drain, source_net)))
            key = (model, gate, bulk, ends, parameters["l"], round(width * 1e9))
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source_net, "w": 0.0, "ng": 0,
                               "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0, "extra": parameters}
                order.append(key)
            group = groups[key]
            swapped = drain != group["drain"]
            group["w"] += value(parameters["w"])
            group["ng"] += ng
            group["ad" if not swapped else "as"] += value(parameters.get("ad", "0"))
            group["as" if not swapped else "ad"] += value(parameters.get("as", "0"))
            group["pd" if not swapped else "ps"] += value(parameters.get("pd", "0"))
            group["ps" if not swapped else "pd"] += value(parameters.get("ps", "0"))
        elif line.startswith(".subckt") or line.startswith("*"):
            header.append(line)
        else:
            kept.append(line)

    # Write the merged devices ahead of everything else that was extracted
    merged = []
    for key in order:
        group = groups[key]
        model, gate, bulk = key[0], key[1], key[2]
        extra = dict(group["extra"])
        extra["pre_layout"] = "1"
        extra = " ".join(f"{k}={v}" for k, v in extra.items() if k not in ("w", "l", "ng", "as", "ad", "ps", "pd"))
        merged.append(
            f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
            f"w={group['w'] * 1e6:.6g}u l={group['extra']['l']} ng={group['ng']} "
            f"ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
            f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u {extra}".rstrip()
        )
    fingers = sum(groups[key]["ng"] for key in order)
    with open(output, "w") as handle:
        handle.write("* Core with merged fingers, written by layout/merge.py from Magic's extraction\n")
        handle.write("\n".join(header[1:] if header and header[0].startswith("*") else header) + "\n")
        handle.write("\n".join(merged + kept) + "\n")
    capacitors = sum(1 for line in kept if line[:1] in "Cc")
    print(f"merge: {fingers} fingers in {len(merged)} MOS instances, {capacitors} capacitors kept, wrote {output}")


if __name__ == "__main__":
    main()
