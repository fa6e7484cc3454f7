# ------------------------------------------------------------------------------
# spice_lines.py    device lines for the netlist scripts
# ------------------------------------------------------------------------------

# drain and source extension of a single-finger device, in um
DIFFUSION = 0.29


def annotate(line, note, column=104):
    """The line with its note after a semicolon, aligned at column."""
    return f"{line:<{column}}; {note}" if note else line


def mos(name, drain, gate, source, body, model, w, l, note="", column=104):
    """A sky130_fd_pr MOSFET with its junction areas and perimeters."""
    area = round(w * DIFFUSION, 4)
    perimeter = round(2 * (w + DIFFUSION), 4)
    line = (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"w={w:g} l={l:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    return annotate(line, note, column)
