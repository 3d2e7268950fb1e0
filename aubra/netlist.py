# ==============================================================================
# aubra/netlist.py
# Schematic netlists from the Jinja2 SPICE templates
# ==============================================================================
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def device_view(cell) -> SimpleNamespace:
    """What a device template needs of a drawn rf_nfet cell."""
    p = cell.params
    if p.get("kind") != "rf_nfet":
        raise ValueError(f"{cell.name} is not an rf_nfet cell")
    return SimpleNamespace(name=cell.name, w_um=p["w_um"], l_um=p["l_um"],
                           fingers=p["fingers"], dummies=p["dummies"], model=p["model"],
                           finger_list=p["finger_list"])


def render(template: str, **values) -> str:
    return environment().get_template(template).render(**values).strip() + "\n"


def rf_nfet_netlist(cell) -> str:
    """The primitive alone, as .subckt NAME D G S B."""
    return render("rf_nfet.spice.j2", f=device_view(cell), standalone=True)

