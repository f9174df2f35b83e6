# ==========================================================================
# tolerance.py  relative comparison shared by the tests
# ==========================================================================


def within(value, reference, tolerance):
    return abs(value / reference - 1.0) <= tolerance


def assert_held(value, reference, tolerance):
    """Within tolerance, and the same comparison refuses a value just past it or off by 2."""
    assert within(value, reference, tolerance), (value, reference)
    assert not within(value * (1 + 2 * tolerance), reference, tolerance)
    assert not within(value * (1 - 2 * tolerance), reference, tolerance)
    assert not within(value * 2, reference, tolerance)
    assert not within(value / 2, reference, tolerance)
