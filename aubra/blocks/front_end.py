# ==============================================================================
# aubra/blocks/front_end.py
# The lna cell, core and bias block together
# ==============================================================================
from __future__ import annotations

from ..netlist import render
from . import bias, lna

PORTS     = ("rfin", "rfout", "vdd", "vss", "pd") + bias.WORD_BITS
CORE      = "xcore"
BIAS      = "xbias"


def netlist(core: lna.LnaCore, block: bias.BiasBlock) -> str:
    """lna.spice: the core's and the bias block's subcircuits, then lna itself."""
    return render("lna.spice.j2", core_text=lna.netlist(core), bias_text=bias.netlist(block),
                  ports=PORTS, bias_ports=lna.BIAS_PORTS, word_bits=bias.WORD_BITS)
