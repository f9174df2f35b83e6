# ==========================================================================
# netcheck.py  net check of device-free cells such as rings
# ==========================================================================
"""Stand-in for LVS on a cell that holds no device.

Signoff's lvs needs at least one device in the schematic, so a lone guard
ring is traced here instead: every shape must belong to one net, and that
net must carry exactly the expected labels.
"""

import sys
from pathlib import Path

import klayout.db as db

from brila import tech
from brila.gds import GdsError, read as read_gds


class NetCheckError(RuntimeError):
    """The layout cannot be read or traced."""


def nets(gds: Path, cell: str = None) -> dict:
    """Map each traced net to its set of labels, over Activ to Metal5."""
    try:
        layout, top = read_gds(gds, cell)
    except GdsError as error:
        raise NetCheckError(str(error)) from None

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return extractor.make_layer(layout.layer(*tech.layer(name)), name)

    def text(name):
        return extractor.make_text_layer(layout.layer(*tech.layer(name)), name)

    tie = layer("Activ") & layer("pSD")
    extractor.register(tie, "tie")
    stack = [tie, layer("Cont")]
    labels = []
    for index, metal in enumerate(tech.METALS[:5]):
        stack.append(layer(metal))
        labels.append((stack[-1], text(f"{metal}.text")))
        if index < 4:
            stack.append(layer(tech.VIAS[index]))
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(stack[-1])
    for metal, label in labels:
        extractor.connect(metal, label)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    traced = {}
    for net in circuit.each_net():
        names = set()
        for metal, label in labels:
            for shape in extractor.shapes_of_net(net, label, True).each():
                names.add(shape.string)
        traced[net.expanded_name()] = names
    return traced


def check(gds: Path, labels: list, cell: str = None) -> list:
    """Findings; an empty list means one net carrying exactly `labels`."""
    traced = nets(gds, cell)
    findings = []
    if len(traced) != 1:
        findings.append(f"{len(traced)} nets where one was expected: {sorted(traced)}")
    found = set().union(*traced.values()) if traced else set()
    if found != set(labels):
        findings.append(f"labels {sorted(found)} where {sorted(labels)} were expected")
    return findings


def main(arguments: list) -> int:
    if len(arguments) < 2:
        print("usage: python3 -m brila.netcheck GDS LABEL [LABEL ...]", file=sys.stderr)
        return 2
    try:
        findings = check(Path(arguments[0]), arguments[1:])
    except NetCheckError as error:
        print(f"netcheck: {error}", file=sys.stderr)
        return 1
    for finding in findings:
        print(f"netcheck: {finding}", file=sys.stderr)
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
