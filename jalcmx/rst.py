"""reST tables for the reports"""


def simple_table(lines):
    """A simple reST table of rows of strings, the first row its header; an empty cell reads '..'."""
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(lines[0], widths)).rstrip(), rule]
    text += ["  ".join((cell or "..").ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines[1:]]
    text.append(rule)
    return "\n".join(text) + "\n"
