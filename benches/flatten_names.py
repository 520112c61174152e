"""Writes a bench deck for the macro extracted in one piece.

The macro's own configuration extracts the whole top flat, so a net inside a
column, xmacro.xcol3.bl in the hierarchical netlists, is xmacro.xcol3_bl there,
also where a control loop names the column by a variable.
"""
import re
import sys

HIERARCHICAL = re.compile(r"\b(xmacro\.xcol(?:\d+|\{\$\w+\}))\.")


def flatten(text):
    return HIERARCHICAL.sub(r"\1_", text)


def main():
    source, target = sys.argv[1], sys.argv[2]
    with open(source) as deck:
        text = deck.read()
    with open(target, "w") as out:
        out.write(flatten(text))
    print(f"flatten_names: {source} to {target}, {len(HIERARCHICAL.findall(text))} names")


if __name__ == "__main__":
    main()
