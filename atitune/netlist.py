# ======================================================================
# netlist.py   SPICE subcircuit of the PD12T bitcell
# ======================================================================

from pathlib import Path
from types import SimpleNamespace

import jinja2

from atitune import ROOT
from atitune import sizing as sizes

TEMPLATE = "pd12t.spice.j2"
SEED     = "sizing/pd12t.toml"


def um(nanometres):
    text = f"{nanometres / 1000:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def render(sizing, parametric=False, source=SEED):
    fets = {}
    for device, size in sizes.devices(sizing).items():
        group = sizes.group_of(device)
        if parametric:
            w, l = f"{{w_{group}}}", f"{{l_{group}}}"
        else:
            w, l = um(size.w_nm), um(size.l_nm)
        fets[device] = SimpleNamespace(model=size.model, w=w, l=l)

    params = []
    if parametric:
        params = [(group, um(size.w_nm), um(size.l_nm))
                  for group, size in sizing.items()]

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(ROOT / "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    command = "atitune netlist --params" if parametric else "atitune netlist"
    return environment.get_template(TEMPLATE).render(
        command=command,
        source=source,
        fets=fets,
        params=params,
        model_width=max(len("sky130_fd_pr__" + fet.model) for fet in fets.values()),
        w_width=max(len(fet.w) for fet in fets.values()),
        param_width=max((len(f"{group}={w}") for group, w, _ in params), default=0),
    )


def write_netlist(sizing_path, out_path, parametric=False):
    sizing = sizes.load(sizing_path)
    text = render(sizing, parametric, source=sizes.display_path(sizing_path))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path
