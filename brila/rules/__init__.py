# ==========================================================================
# __init__.py  the project's own layout rules
# ==========================================================================
"""Structure rules read from GDS files with klayout.db."""

from brila.rules.structure import (Finding, Result, StructureError, check, missing_dummies,
                                   missing_rings)

__all__ = ["Finding", "Result", "StructureError", "check", "missing_dummies", "missing_rings"]
