# ==========================================================================
# test_kit_inductors.py  Greenhouse sum against the kit's stated inductances
# ==========================================================================
import math

import klayout.db as db
import pytest

from brila import magnetics, pcell, windings

# The kit's PCell code states these for its default inductor2 and inductor3.
KIT_INDUCTOR2 = 33.303e-12      # H, LA to LB
KIT_INDUCTOR3 = 221.5e-12       # H, LA to LB with LC open
TOLERANCE     = 0.10


def kit_device(kind):
    layout = pcell.new_layout()
    top = layout.create_cell("kit_" + kind)
    top.insert(db.CellInstArray(pcell.pcell(layout, kind, {}).cell_index(), db.Trans()))
    devices = windings.trace(layout, top)
    assert len(devices) == 1
    return devices[0]


def series(l1, l2, k, sense):
    """LA to LB with LC open. Current into LA leaves by LB, so in the
    project's sense of k (currents into both hot ports) the mutual term
    subtracts."""
    return l1 + l2 - sense * 2 * k * math.sqrt(l1 * l2)


# --------------------------------------------------------------------------
# Stated inductances
# --------------------------------------------------------------------------

def test_kit_inductor2_within_ten_percent():
    device = kit_device("inductor2")
    found = magnetics.inductance(device.windings["primary"])
    assert abs(found / KIT_INDUCTOR2 - 1) <= TOLERANCE, found


def test_kit_inductor3_within_ten_percent():
    device = kit_device("inductor3")
    l1, l2, k = magnetics.coupling(device.windings["primary"], device.windings["secondary"])
    found = series(l1, l2, k, +1)
    assert abs(found / KIT_INDUCTOR3 - 1) <= TOLERANCE, found


# --------------------------------------------------------------------------
# Sign of k
# --------------------------------------------------------------------------

def test_sign_of_k_against_the_kit_inductor3():
    """The kit's inductor3 is one centre-tapped coil, so the halves add their
    flux for a current from LA to LB and oppose for currents entering both
    ends: k must come out negative. The series inductance with the project's
    sign lies near the stated figure, and with the other sign far from it."""
    device = kit_device("inductor3")
    l1, l2, k = magnetics.coupling(device.windings["primary"], device.windings["secondary"])
    assert k < -0.1
    right = series(l1, l2, k, +1) / KIT_INDUCTOR3 - 1
    wrong = series(l1, l2, k, -1) / KIT_INDUCTOR3 - 1
    assert abs(right) <= 0.15, right
    assert abs(wrong) >= 0.40, wrong
