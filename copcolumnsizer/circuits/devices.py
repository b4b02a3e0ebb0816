# ==============================================================================
# devices.py : kit MOS devices for the project's circuits
# ==============================================================================

import copy

import hdl21 as h
from hdl21.prefix import p, µ

# The kit's MOS modules in ihp-hdl21 take only w, l, ng and m, so the project writes its own, where
# drawn junctions can be given. Hdl21 reads a bare number as metres, so every size carries its prefix.
_MODULES = {
    kind: h.ExternalModule(domain="sg13g2", name=f"sg13_lv_{kind}", port_list=copy.deepcopy(h.Mos.port_list), paramtype=dict)
    for kind in ("nmos", "pmos")
}


def mos(kind, size, junction=None, fingers=1):
    """A kit MOS of size (w, the total width, and l in um), with as, ad, ps and pd from a floorplan Junction if given."""
    params = {"w": size.w * µ, "l": size.l * µ, "ng": fingers, "m": 1}

    # The kit's model takes as, ad, ps and pd only together, once as is non-zero
    if junction is not None:
        figures = junction.params
        params.update({"as": figures["as"] * p, "ad": figures["ad"] * p, "ps": figures["ps"] * µ, "pd": figures["pd"] * µ})
    return _MODULES[kind](params)
