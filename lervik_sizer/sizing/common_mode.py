import dataclasses
import math


class CommonModeError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Loop:
    """The output common-mode loop of one side in one clock phase. The control node sees the coupling capacitors
    from the outputs against the controlled sinks' gates, and the controlled part turns the node's movement into
    output current through the folded cascode."""

    transconductance: float
    coupling: float
    gate: float
    output: float

    def __post_init__(self):
        for name in ("transconductance", "coupling", "gate", "output"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise CommonModeError(f"the common-mode loop's {name} of {value!r} is not a finite figure of zero "
                                      f"or more")
        if self.coupling <= 0:
            raise CommonModeError("the common-mode loop has no coupling capacitance")

    @property
    def divider(self):
        """The share of an output common-mode step that reaches the control node."""
        return self.coupling / (self.coupling + self.gate)

    @property
    def capacitance(self):
        """The output's capacitance with the coupling capacitors in series with the gates."""
        return self.output + self.coupling * self.gate / (self.coupling + self.gate)

    @property
    def time_constant(self):
        if self.transconductance == 0:
            return math.inf
        return self.capacitance / (self.transconductance * self.divider)


def loop(operating, coupling, output, control=0.0):
    """The loop of one side from the controlled part's operating point: coupling is Cc, with Cr in phase 2, output
    the capacitance on the output besides them, and control what else one side puts on the control node."""
    return Loop(operating.cmfb_gm, coupling, operating.cmfb_cgg + control, output)
