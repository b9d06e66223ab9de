def disagreement(first, second, share):
    """What is wrong with a figure against a second opinion of it, or None where it lies within share of it."""
    if not (first > 0 and second > 0):
        return f"{first!r} against {second!r}: not two positive figures"
    off = first / second - 1
    if abs(off) > share:
        return f"{first:.5g} is {off:+.2%} from the second opinion's {second:.5g}, beyond {share:.0%}"
    return None
