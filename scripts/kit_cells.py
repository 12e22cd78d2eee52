#!/usr/bin/env python3
"""Copy the named subcircuits out of a kit's SPICE library, with the library's licence header."""

import argparse
import re
import sys


def cut(text, names):
    """Return the licence header and the .subckt ... .ends block of each name, in the order asked."""
    header = []
    for line in text.splitlines():
        if not line.startswith("*"):
            break
        header.append(line)

    blocks = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*", text):
        blocks.setdefault(match[1].lower(), match[0])

    missing = [name for name in names if name.lower() not in blocks]
    if missing:
        raise KeyError(", ".join(missing))
    return header, [blocks[name.lower()] for name in names]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("library", help="the kit's SPICE file")
    parser.add_argument("cells", nargs="+", help="subcircuit names")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    with open(args.library) as handle:
        text = handle.read()
    try:
        header, blocks = cut(text, args.cells)
    except KeyError as error:
        sys.exit(f"{args.library}: no subcircuit {error.args[0]}")

    with open(args.output, "w") as handle:
        handle.write(f"* kit cells from {args.library}\n")
        handle.write("\n".join(header) + "\n\n")
        handle.write("\n\n".join(blocks) + "\n")


if __name__ == "__main__":
    main()
