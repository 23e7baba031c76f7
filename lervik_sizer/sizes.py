import dataclasses
import math

GRID_NM = 5
GRID_UM = GRID_NM / 1000
SMALLEST_FINGER_UM = 0.42
SHORTEST_UM = 0.15
# every switch takes the shortest length
SWITCH_LENGTH_UM = SHORTEST_UM


class SizeError(ValueError):
    pass


class MissingGroup(KeyError):
    def __str__(self):
        return f"the sizes hold no group {self.args[0]}"


def nanometres(value_um):
    return round(value_um * 1000)


def snap_nearest(value_um):
    """The grid point nearest value_um."""
    return round(value_um / GRID_UM) * GRID_UM


def snap_up(width_um):
    """The width on the grid at or above width_um, and at least the smallest finger."""
    return max(round(math.ceil(width_um / GRID_UM - 1e-6) * GRID_UM, 3), SMALLEST_FINGER_UM)


def snap_down_nm(value_nm):
    """The grid point at or below value_nm, in whole nanometres, the layout's database unit."""
    return int(value_nm) // GRID_NM * GRID_NM


def _on_grid(value_um):
    return abs(value_um * 1000 - nanometres(value_um)) < 1e-6 and nanometres(value_um) % GRID_NM == 0


@dataclasses.dataclass(frozen=True)
class Transistor:
    """One device of a group, drawn as units repeated instances of equal fingers; width and length in um."""

    group: str
    device: str
    width: float
    length: float
    fingers: int
    units: int
    current: float = 0.0
    dummy_for: str | None = None

    def __post_init__(self):
        name = self.group
        if self.device not in ("nfet_01v8", "pfet_01v8"):
            raise SizeError(f"{name}: {self.device} is not a device of this block")
        if not (isinstance(self.fingers, int) and isinstance(self.units, int)) or self.fingers < 1 or self.units < 1:
            raise SizeError(f"{name}: fingers and units must be whole numbers of at least 1")
        if self.fingers % self.units:
            raise SizeError(f"{name}: {self.fingers} fingers do not divide into {self.units} units")
        if not self.width > 0 or not self.length > 0:
            raise SizeError(f"{name}: width and length must be positive")
        if not _on_grid(self.width / self.fingers):
            raise SizeError(f"{name}: a width of {self.width:g} um does not divide into {self.fingers} fingers "
                            f"on the {GRID_NM} nm grid")
        if self.finger_width < SMALLEST_FINGER_UM:
            raise SizeError(f"{name}: a finger of {self.finger_width:g} um is narrower than {SMALLEST_FINGER_UM} um")
        if not _on_grid(self.length) or self.length < SHORTEST_UM:
            raise SizeError(f"{name}: a length of {self.length:g} um is under {SHORTEST_UM} um or off the grid")

    @property
    def finger_width(self):
        return nanometres(self.width / self.fingers) / 1000

    @property
    def unit_fingers(self):
        return self.fingers // self.units

    @property
    def unit_width(self):
        return nanometres(self.finger_width * self.unit_fingers) / 1000


@dataclasses.dataclass(frozen=True)
class Capacitor:
    """A capacitor of a group, drawn as units repeated MiM units of one size; width and length in um."""

    group: str
    units: int
    width: float
    length: float

    def __post_init__(self):
        if not isinstance(self.units, int) or self.units < 1:
            raise SizeError(f"{self.group}: a capacitor is a whole number of at least 1 unit")
        for side in (self.width, self.length):
            if not side > 0 or not _on_grid(side):
                raise SizeError(f"{self.group}: a MiM unit side of {side:g} um is not on the {GRID_NM} nm grid")


@dataclasses.dataclass(frozen=True)
class Sizes:
    transistors: tuple[Transistor, ...]
    capacitors: tuple[Capacitor, ...] = ()

    def __post_init__(self):
        names = [one.group for one in self.transistors + self.capacitors]
        if len(set(names)) != len(names):
            raise SizeError(f"a group is given twice in {', '.join(names)}")
        for one in self.transistors:
            if one.dummy_for is not None:
                parent = self[one.dummy_for]
                if (parent.device, parent.length) != (one.device, one.length) or one.unit_fingers != 1:
                    raise SizeError(f"{one.group}: a dummy is one finger of the device and length of {parent.group}")

    def __getitem__(self, group):
        for one in self.transistors:
            if one.group == group:
                return one
        for one in self.capacitors:
            if one.group == group:
                return one
        raise MissingGroup(group)

    def without(self, group):
        return dataclasses.replace(self, transistors=tuple(one for one in self.transistors if one.group != group),
                                   capacitors=tuple(one for one in self.capacitors if one.group != group))

    def replaced(self, group, **changes):
        return dataclasses.replace(self, transistors=tuple(dataclasses.replace(one, **changes) if one.group == group else one
                                                           for one in self.transistors))


def check_choice(sizes, choice):
    """Lines on each group whose device or length lies outside the device choice."""
    lines = []
    for one in sizes.transistors:
        if one.group not in choice and one.dummy_for is None:
            lines.append(f"{one.group} has no device choice")
            continue
        wanted = choice[one.dummy_for or one.group]
        if one.device != wanted.device:
            lines.append(f"{one.group} is a {one.device}, and the choice is {wanted.device}")
        low, high = wanted.length
        if not low <= one.length <= high:
            lines.append(f"{one.group} has L = {one.length:g} um, outside {low:g} to {high:g} um")
    return lines
