import math
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .models import MISMATCH_PARAMETER, ModelInclude
from .netlists import Subckt
from .runner import Deck
from .worker import PROTOCOL

TEMPLATES = Path(__file__).resolve().parent.parent / "decks"
START = 20e-12        # input holds its first level this long
STEP = 1e-12
MAX_STEP = 5e-12      # within 0.63 ps in delay and 0.53 ps in slew of a 0.05 ps step
# statistical decks step at most this share of the point's nominal output transition
STEP_SHARE = 0.04
SETTLE = 0.5e-9
SETTLE_PER_LOAD = 3e-9  # at the grid's largest load, per unit of load over that load
# ngspice's first time step is min(stop / 100, step) / 10, so a stop time of at least 100 steps keeps it
STOP_FLOOR = 100 * STEP
STOP_MARGIN = 1.0     # a rendered point runs to its nominal far crossing plus this share of the time to it
STOP_TAIL = 20e-12


@dataclass(frozen=True)
class Point:
    name: str
    pin: str                      # switching input
    input_edge: str               # rise or fall
    levels: tuple[tuple[str, int], ...]  # the other inputs
    slew: float                   # 20 to 80 % input transition, s
    load: float                   # on the measured output, F
    window: float                 # transient stop, s
    output: str | None = None     # None for a pin capacitance point
    output_edge: str | None = None
    step_scale: float = 1.0       # share of the deck's maximum step that this point takes

    @property
    def ramp(self) -> float:
        return self.slew / 0.6

    @property
    def description(self) -> str:
        state = " ".join(f"{pin}={level}" for pin, level in self.levels) or "no side inputs"
        what = f"{self.output} {self.output_edge}" if self.output else "input charge"
        return (f"{self.pin} {self.input_edge} to {what}, {state}, slew {self.slew * 1e12:.4g} ps, "
                f"load {self.load * 1e15:.4g} fF")

    def far(self, vdd: float) -> float:
        """The output's far threshold: the last level that its transition crosses."""
        return (0.8 if self.output_edge == "rise" else 0.2) * vdd

    def measures(self, vdd: float) -> list[str]:
        if self.output is None:
            return [f"* measure {self.name}_charge charge i(v_{self.pin.lower()})"]
        source, target = f"v({self.pin.lower()})", f"v({self.output.lower()})"
        half = 0.5 * vdd
        return [f"* measure {self.name}_delay delay {source} {self.input_edge} {half:.6g} "
                f"{target} {self.output_edge} {half:.6g}",
                f"* measure {self.name}_slew slew {target} {self.output_edge} {0.2 * vdd:.6g} {0.8 * vdd:.6g}",
                f"* measure {self.name}_end cross {target} {self.output_edge} {self.far(vdd):.6g}"]

    def stop_when(self, vdd: float) -> str:
        """ngspice's stop condition: the output past its far threshold while the input is past its midpoint.

        Every measured crossing is a first crossing and comes before both, so the transient ends at the first
        time point after them with every measured value equal to a run to the stop time. A pin capacitance
        point integrates the input current over the whole window and has no condition."""
        if self.output is None:
            return ""
        above = {"rise": ">", "fall": "<"}
        return (f"stop when v({self.output.lower()}) {above[self.output_edge]} {self.far(vdd):.6g} "
                f"when v({self.pin.lower()}) {above[self.input_edge]} {0.5 * vdd:.6g}")


def statistical_step(transition: float) -> float:
    """Maximum step of a statistical deck at a point whose nominal output transition is this.

    A ±0.5 sigma pair differences two crossing times, and at 5 ps a 17 ps edge spans three to four steps, so
    the interpolation error of the crossings is as large as the difference itself (clkbuf_8 at light loads).
    The share keeps every point of the step study within 0.05 ps of its 0.25 ps sigma."""
    if not (math.isfinite(transition) and transition > 0):
        raise ValueError(f"a nominal transition of {transition!r} s gives no maximum step")
    return min(MAX_STEP, STEP_SHARE * transition)


def window(slew: float, load: float, largest_load: float) -> float:
    """Stop time of a point that nothing has simulated yet."""
    return START + slew / 0.6 + SETTLE + SETTLE_PER_LOAD * load / largest_load


def window_from_nominal(end: float, slew: float) -> float:
    """Stop time of a point rendered from a nominal result whose far crossing at that point came at end.

    It depends on the nominal result alone, so that decks differenced against each other share it. The
    margin doubles the time from the input's start to the far crossing, and the worker's doubling takes
    over for a sample slower than that. The input's ramp always ends inside the window, because the delay
    needs its midpoint."""
    if not end > START:
        raise ValueError(f"a far crossing at {end!r} s comes before the input starts at {START:g} s")
    return max(STOP_FLOOR, START + slew / 0.6, end + STOP_MARGIN * (end - START) + STOP_TAIL)


def _template(name: str) -> Template:
    return Template((TEMPLATES / name).read_text())


def pwl(start_level: float, end_level: float, start: float, ramp: float) -> str:
    return f"[ 0 {start_level:.6g} {start:.6e} {start_level:.6g} {start + ramp:.6e} {end_level:.6g} ]"


def subckt_with_mismatch(subckt: Subckt, mismatch: dict[str, float]) -> str:
    unknown = set(mismatch) - {device.name for device in subckt.devices}
    if unknown:
        raise ValueError(f"mismatch for devices not in {subckt.name}: {', '.join(sorted(unknown))}")
    lines = subckt.text.strip().splitlines()
    device_ends = {}
    current = None
    for index, line in enumerate(lines):
        if line[:1] in "Xx":
            current = line.split()[0]
            device_ends[current] = index
        elif line.startswith("+") and current:
            device_ends[current] = index
        else:
            current = None
    for name, index in device_ends.items():
        lines[index] += f" {MISMATCH_PARAMETER}={mismatch.get(name, 0.0):.12g}"
    return "\n".join(lines)


@dataclass
class CellDeck:
    cell: str
    purpose: str
    subckt: Subckt
    netlist_name: str
    netlist_sha256: str
    include: ModelInclude
    ngspice: str
    inputs: list[str]
    outputs: list[str]
    vdd: float
    temperature: float
    points: list[Point] = field(default_factory=list)
    process: dict[str, float] = field(default_factory=dict)
    mismatch: dict[str, float] = field(default_factory=dict)
    vector: str = "nominal"
    max_step: float = MAX_STEP    # the linearity floors vary it by ±10 %

    def render(self) -> Deck:
        if not self.points:
            raise ValueError(f"deck for {self.cell} has no points")
        point_template = _template("point.sp")
        saved = [f"v({pin.lower()})" for pin in self.inputs + self.outputs] \
            + [f"i(v_{pin.lower()})" for pin in self.inputs]
        blocks = []
        for point in self.points:
            alters = []
            for pin in self.inputs:
                if pin == point.pin:
                    first = 0.0 if point.input_edge == "rise" else self.vdd
                    alters.append(f"alter @v_{pin.lower()}[pwl] = "
                                  + pwl(first, self.vdd - first, START, point.ramp))
                else:
                    level = self.vdd * dict(point.levels)[pin]
                    alters.append(f"alter @v_{pin.lower()}[pwl] = " + pwl(level, level, START, 1e-9))
            for output in self.outputs:
                load = point.load if output == point.output or point.output is None else 0.0
                alters.append(f"alter @c_{output.lower()}[capacitance] = {load:.6e}")
            blocks.append(point_template.substitute(
                name=point.name, description=point.description, alters="\n".join(alters),
                stop_when=point.stop_when(self.vdd), saved=" ".join(saved), step=f"{STEP:.3e}",
                stop=f"{point.window:.6e}", max_step=f"{self.max_step * point.step_scale:.3e}",
                measures="\n".join(point.measures(self.vdd))).strip())

        text = _template("cell.sp").substitute(
            cell=self.cell, purpose=self.purpose, protocol=PROTOCOL, ngspice=self.ngspice,
            model_sha256=self.include.sha256, model_name=self.include.path.name,
            netlist_sha256=self.netlist_sha256, netlist_name=self.netlist_name, vector=self.vector,
            parameters="\n".join(self.include.parameter_lines(self.process)),
            subckt=subckt_with_mismatch(self.subckt, self.mismatch),
            temp=f"{self.temperature:g}", vdd=f"{self.vdd:g}",
            sources="\n".join(f"V_{pin} {pin} 0 PWL(0 0 1n 0 2n 0)" for pin in self.inputs),
            ports=" ".join(self.subckt.ports),
            loads="\n".join(f"C_{output} {output} 0 1f" for output in self.outputs),
            saved=" ".join(saved), points="\n".join(blocks))
        return Deck(text=text, label=f"{self.cell} {self.purpose} {self.vector}",
                    transients=len(self.points), files={self.include.path.name: self.include.path})
