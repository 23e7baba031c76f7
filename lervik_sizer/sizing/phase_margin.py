import math


STEPS = 60


def poles(operating):
    """The poles at the folding node and the PMOS cascode's source, in rad/s."""
    nominal = operating.nominal
    return (nominal.cascode_conductance / operating.fold_capacitance, nominal.top_conductance / nominal.top_capacitance)


def margin(ugf, found):
    return 90 - sum(math.degrees(math.atan(ugf / pole)) for pole in found)


def estimate(model, operating):
    """The phase margin in unity-gain feedback from the poles at the folding node and the PMOS cascode's source,
    in degrees."""
    return margin(operating.transconductance / model.load(operating), poles(operating))


def needed_load(model, operating, target):
    """The load on each output at which the estimate reaches target degrees at this point's gm and poles, found by
    halving the unity-gain frequency's interval a fixed number of times."""
    found = poles(operating)
    if margin(0.0, found) <= target:
        return math.inf
    low, high = 0.0, operating.transconductance / model.load(operating)
    if margin(high, found) >= target:
        return model.load(operating)
    for _ in range(STEPS):
        middle = (low + high) / 2
        low, high = (middle, high) if margin(middle, found) > target else (low, middle)
    return operating.transconductance / low
