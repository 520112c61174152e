"""Writes the macro's bench views of its top and of its decks.

flatten: the macro's own configuration extracts the whole top flat, so a net
inside a column, xmacro.xcol3.bl in the hierarchical netlists, is
xmacro.xcol3_bl there, also where a control loop names the column by a
variable.

probe: the top with an ammeter in each block's supply. Each ammeter is a 0 V
source between the top's supply net and a net of the block's own, so the
circuit is the same and the power bench can tell where the energy goes. The
header's VDD feeds VDDP, which the timing block, the decoder and the columns'
periphery share with the decap. The cell array takes VDD directly.
"""
import re
import sys

HIERARCHICAL = re.compile(r"\b(xmacro\.xcol(?:\d+|\{\$\w+\}))\.")

# ammeters: instance name, supply net, label
PROBES = [
    (r"xheader", "VDD", "header"),
    (r"xcol\d+", "VDD", "array"),
    (r"xtiming", "VDDP", "timing"),
    (r"xdecoder", "VDDP", "decoder"),
    (r"xcol\d+", "VDDP", "columns"),
]


def instances(lines):
    """Yields (first index, last index) of each card, continuation lines joined."""
    start = None
    for index, line in enumerate(lines):
        if line.startswith("+"):
            continue
        if start is not None:
            yield start, index - 1
        start = index
    if start is not None:
        yield start, len(lines) - 1


def probe(text):
    lines = text.splitlines()
    top = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt horam "))
    end = next(i for i in range(top, len(lines)) if lines[i].lower().startswith(".ends"))
    body = lines[top + 1:end]

    # move each probed block's supply pin onto its own net
    probed = set()
    for first, last in instances(body):
        name = body[first].split()[0] if body[first].strip() else ""
        for pattern, net, label in PROBES:
            if not re.fullmatch(pattern, name):
                continue
            own = f"{net}_{label.upper()}"
            for index in range(first, last + 1):
                body[index] = re.sub(rf"(?<=\s){net}(?=\s|$)", own, body[index])
            probed.add(label)

    missing = [label for _, _, label in PROBES if label not in probed]
    if missing:
        raise SystemExit(f"macro_views: no instance for {', '.join(missing)}")

    # add the ammeters
    ammeters = ["", "* supply ammeters"]
    ammeters += [f"vprobe_{label} {net} {net}_{label.upper()} 0" for _, net, label in PROBES]
    return "\n".join(lines[:top + 1] + body + ammeters + lines[end:]) + "\n"


def flatten(text):
    return HIERARCHICAL.sub(r"\1_", text)


VIEWS = {"flatten": flatten, "probe": probe}


def main():
    view, source, target = sys.argv[1], sys.argv[2], sys.argv[3]
    with open(source) as deck:
        text = deck.read()
    with open(target, "w") as out:
        out.write(VIEWS[view](text))
    print(f"macro_views: {view} {source} to {target}")


if __name__ == "__main__":
    main()
