# Kit description

import dataclasses
import math

from ..draw import GRID_NM, snap_down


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
class Wide:
    """A space that holds between lines of a metal where one is wider than width over a parallel run longer than run."""

    width: float
    run: float
    space: float
    source: str

    @property
    def nm(self):
        return round(self.width * 1000), round(self.run * 1000), round(self.space * 1000)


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
    wide: dict = dataclasses.field(default_factory=dict)
    resistor_card: object = None
    resistor_widths: tuple = ()
    resistor_head: str = ""
    resistor_slots: dict = dataclasses.field(default_factory=dict)
    capacitor_card: object = None

    @property
    def conductors(self):
        """The layers that carry wiring, from the local interconnect up."""
        return self.metals if self.local in self.metals else [self.local, *self.metals]

    def rule(self, name):
        return self.rules[name].nm

    def area(self, name):
        return round(self.rules[name].value * 1e6)

    def space(self, layer, width=0, run=0):
        """The least space in nm beside a line of layer width nm wide over a parallel run of run nm."""
        plain = f"{layer}_space" if f"{layer}_space" in self.rules else "metal_space"
        space = self.rule(plain)
        for rule in self.wide.get(layer, ()):
            least, length, wide_space = rule.nm
            if width > least and run > length:
                space = max(space, wide_space)
        return space

    def narrow(self, layer):
        """The widest line of layer in nm that no wide-metal rule reaches."""
        return min((rule.nm[0] for rule in self.wide.get(layer, ())), default=None)

    def broad(self, layer):
        """The widest line of layer in nm below its last wide-metal width, or None where it has no wide-metal rule."""
        return max((rule.nm[0] for rule in self.wide.get(layer, ())), default=None)

    def wide_space(self, layer):
        """The space beside a line of layer just past its first wide-metal width, over any run."""
        least = self.narrow(layer)
        return self.space(layer) if least is None else self.space(layer, least + 10, 10**9)

    def widest(self, layer, pitch, run):
        """The widest of equal lines of layer on a pitch in nm that keeps the space for their width over run."""
        candidates = [pitch - self.space(layer)]
        for rule in self.wide.get(layer, ()):
            least, length, wide_space = rule.nm
            candidates += [least, pitch - wide_space]
        fits = [snap_down(width, 2 * GRID_NM) for width in candidates if width > 0]
        fits = [width for width in fits if width + self.space(layer, width, run) <= pitch]
        if not fits:
            raise ValueError(f"no {layer} line fits on a {pitch / 1000:g} um pitch on {self.name}")
        return max(fits)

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
