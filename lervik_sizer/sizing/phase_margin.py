import math


def estimate(model, operating):
    """The phase margin in unity-gain feedback from the poles at the folding node and the PMOS cascode's source,
    in degrees."""
    ugf = operating.transconductance / model.load(operating)
    nominal = operating.nominal
    poles = (nominal.cascode_conductance / operating.fold_capacitance, nominal.top_conductance / nominal.top_capacitance)
    return 90 - sum(math.degrees(math.atan(ugf / pole)) for pole in poles)
