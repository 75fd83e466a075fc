"""Kit standard cells copied into a deck that the signoff netlist lacks."""


class KitCellError(Exception):
    pass


def kit_cells(library, names, netlist):
    """The kit cells among names that the netlist does not define already."""
    with open(netlist) as handle:
        defined = {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt")}
    with open(library) as handle:
        text = handle.read().splitlines()

    blocks = []
    for name in names:
        if name.lower() in defined:
            continue
        starts = [i for i, line in enumerate(text)
                  if line.lower().startswith(".subckt") and line.split()[1].lower() == name.lower()]
        if not starts:
            raise KitCellError(f"the kit has no cell {name}")
        end = next(i for i in range(starts[0], len(text)) if text[i].lower().startswith(".ends"))
        blocks.extend(text[starts[0]:end + 1])
    return "\n".join(blocks) + "\n"
