"""Gain trim code from the reference pair's DC run"""

from sadie.density import REFERENCE, MeasureError


def drift_pct(source, sink, target=REFERENCE):
    """Mean of source and sink against the target, signed, in %"""
    return 100.0 * (0.5 * (source + sink) - target) / target


def choose(currents, target=REFERENCE):
    """Code whose mean of source and sink currents lies nearest the target

    currents maps each code to (source, sink) in amperes, both positive.
    """
    if not currents:
        raise MeasureError("no trim codes")
    for code, (source, sink) in currents.items():
        if source <= 0 or sink <= 0:
            raise MeasureError(f"code {code}: currents must be positive")
    return min(currents, key=lambda code: (abs(sum(currents[code]) / 2 - target), code))
