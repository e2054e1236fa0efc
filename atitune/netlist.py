# ======================================================================
# netlist.py   SPICE subcircuits of the PD12T bitcell and pair
# ======================================================================

from pathlib import Path
from types import SimpleNamespace

import jinja2

from atitune import ROOT
from atitune import sizing as sizes

SEED = "sizing/pd12t.toml"

# Template and own devices of each cell
CELLS = {
    "pd12t":      ("pd12t.spice.j2",      sizes.DEVICE_ORDER),
    "pd12t_pair": ("pd12t_pair.spice.j2", sizes.FOOT_ORDER),
}


def um(nanometres):
    text = f"{nanometres / 1000:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def command_of(cell, parametric):
    words = ["atitune netlist"]
    if cell != "pd12t":
        words.append(f"--cell {cell}")
    if parametric:
        words.append("--params")
    return " ".join(words)


def render(sizing, parametric=False, source=SEED, cell="pd12t"):
    if cell not in CELLS:
        raise ValueError(f"unknown cell {cell}, expected one of {', '.join(CELLS)}")
    template, order = CELLS[cell]

    fets = {}
    for device, size in sizes.devices(sizing, order).items():
        group = sizes.group_of(device)
        if parametric:
            w, l = f"{{w_{group}}}", f"{{l_{group}}}"
        else:
            w, l = um(size.w_nm), um(size.l_nm)
        fets[device] = SimpleNamespace(model=size.model, w=w, l=l)

    params = []
    if parametric:
        params = [(group, um(sizing[group].w_nm), um(sizing[group].l_nm))
                  for group in sizes.cell_groups(order)]

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(ROOT / "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(template).render(
        command=command_of(cell, parametric),
        source=source,
        fets=fets,
        params=params,
        model_width=max(len("sky130_fd_pr__" + fet.model) for fet in fets.values()),
        w_width=max(len(fet.w) for fet in fets.values()),
        param_width=max((len(f"{group}={w}") for group, w, _ in params), default=0),
    )


def write_netlist(sizing_path, out_path, parametric=False, cell="pd12t"):
    sizing = sizes.load(sizing_path)
    text = render(sizing, parametric, source=sizes.display_path(sizing_path), cell=cell)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path
