# Kit description

import dataclasses
import math

GRID_NM = 5


@dataclasses.dataclass(frozen=True)
class Rule:
    value: float
    source: str

    @property
    def nm(self):
        return round(self.value * 1000)


@dataclasses.dataclass(frozen=True)
class Cut:
    """A cut layer between two conductors, named by the rules that size it."""

    layer: str
    below: str
    above: str
    size: str
    space: str
    below_enclosure: str
    below_endcap: str
    above_enclosure: str
    above_endcap: str
    array_space: str = ""
    array_limit: int = 0


@dataclasses.dataclass(frozen=True)
class Limit:
    low: float
    high: float
    source: str


@dataclasses.dataclass
class Kit:
    name: str
    short: str
    process: str
    layers: dict
    labels: dict
    pins: dict
    rules: dict
    cuts: list
    devices: dict
    limits: dict
    metals: list
    mos_card: object
    local: str = "metal1"

    @property
    def conductors(self):
        """The layers that carry wiring, from the local interconnect up."""
        return self.metals if self.local in self.metals else [self.local, *self.metals]

    def rule(self, name):
        return self.rules[name].nm

    def area(self, name):
        return round(self.rules[name].value * 1e6)

    def layer(self, name):
        return self.layers[name]

    def cut(self, below, above):
        for cut in self.cuts:
            if cut.below == below and cut.above == above:
                return cut
        raise KeyError(f"{self.name} has no cut from {below} to {above}")

    def route(self, below, above):
        """The cuts that join conductor below to conductor above, from the bottom up."""
        path, layer = [], below
        while layer != above:
            step = next((cut for cut in self.cuts if cut.below == layer), None)
            if step is None:
                raise KeyError(f"{self.name} has no cut from {layer} towards {above}")
            path.append(step)
            layer = step.above
        return path

    def check(self, parameter, value, limit_name):
        limit = self.limits[limit_name]
        if not (limit.low - 1e-9 <= value <= limit.high + 1e-9):
            raise ValueError(f"{parameter} = {value:g} is outside {limit.low:g} to {limit.high:g} on {self.name} ({limit.source})")

    def nm(self, parameter, value):
        """A length in um as an integer count of nm on the kit's grid; an off-grid value raises."""
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{parameter} = {value!r} is not a length in um")
        scaled = value * 1000
        if abs(scaled - round(scaled)) > 1e-6 or round(scaled) % GRID_NM:
            raise ValueError(f"{parameter} = {value:g} um is off the {GRID_NM} nm grid of {self.name}")
        return round(scaled)
