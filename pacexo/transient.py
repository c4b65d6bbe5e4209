"""Liveness of the macro's operating point, shared by the Python benches."""

from pacexo import spice

CORE = "i(v.xtop.vcore)"
# The rail is up, and the operating point live, above these; the decks regloop, rneg and
# bufloop hold the same values in ngspice.
LIVE_RAIL_V = 1.0
LIVE_BIAS_NA = 10.0


def require_live(vreg, ibias, name):
    """Fail unless the rail and the core's start-up bias of an operating point are up."""
    if vreg < LIVE_RAIL_V or ibias < LIVE_BIAS_NA:
        raise spice.SimulationError("%s: the operating point is not live (vreg %.3f V, start-up "
                                    "bias %.3g nA)" % (name, vreg, ibias))
