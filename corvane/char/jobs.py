"""Characterisation runs: one ngspice process for each arc table and for each cell's leakage."""

from dataclasses import dataclass, field

import numpy as np

from corvane.char import bounds, logic, measure, spice

RAMP_START = 10e-12
UNIT_OHMS = 6000.0  # pessimistic output resistance of a drive-1 cell, only to size the settle time
POINTS = 1000  # time steps of the largest allowed size in one run


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Cell:
    name: str
    netlist: str
    inputs: list
    outputs: list
    supplies: dict  # port: volts as a share of vdd (VDD 1, VSS 0)
    drive: float = 1.0
    functions: dict = field(default_factory=dict)


def nodes(cell, ports):
    """Node names for the subcircuit's ports; every port must be a pin or a supply."""
    known = set(cell.inputs) | set(cell.outputs) | set(cell.supplies)
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise spice.SpiceError(f"{cell.name}: ports {unknown} are neither pins nor supplies")
    missing = known - set(ports)
    if missing:
        raise spice.SpiceError(f"{cell.name}: the netlist has no port {sorted(missing)}")
    return [port.lower() for port in ports]


def circuit(cell, corner, levels):
    """The cell, its supplies and a DC source on every input."""
    ports = spice.ports(cell.netlist, cell.name)
    lines = [f"xdut {' '.join(nodes(cell, ports))} {cell.name}"]
    lines += [f"v{port.lower()} {port.lower()} 0 {share * corner.vdd:.6g}" for port, share in cell.supplies.items()]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {levels.get(pin, 0) * corner.vdd:.6g}" for pin in cell.inputs]
    return lines


def settle_time(cell, load):
    return 0.2e-9 + 10 * UNIT_OHMS / cell.drive * (load + 10e-15)


@dataclass(frozen=True, eq=False)
class TableJob:
    """One arc in one side state: every slew and load of the table in one process."""

    cell: Cell
    corner: Corner
    output: str
    related: str
    output_rises: bool
    input_rises: bool
    side: tuple  # (pin, level) pairs
    slews: tuple  # seconds, 20 to 80 %
    loads: tuple  # farads
    ramp_share: float = 0.6  # share of the swing between the slew thresholds

    def __post_init__(self):
        # refuse a wrong slew or load before any run, because one absurd load once grew ngspice to 12 GB
        bounds.check(self)

    @property
    def stem(self):
        side = "".join(f"_{pin}{level}" for pin, level in self.side)
        return (f"{self.cell.name}_{self.corner.name}_{self.related}{'r' if self.input_rises else 'f'}_"
                f"{self.output}{'r' if self.output_rises else 'f'}{side}")

    def deck(self):
        cell, corner = self.cell, self.corner
        levels = dict(self.side) | {self.related: 0 if self.input_rises else 1}
        source = f"v{self.related.lower()}"
        lines = spice.header(f"{cell.name} {self.related} to {self.output} at {corner.name}", corner, cell.netlist)
        lines += [line for line in circuit(cell, corner, levels) if not line.startswith(f"{source} ")]
        lines.append(f"{source} {self.related.lower()} 0 pwl({spice.pwl(self.points(self.slews[0]))})")
        lines += [f"cload_{pin.lower()} {pin.lower()} 0 {self.loads[0]:.6e}" for pin in cell.outputs]
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(self.vectors())}"]
        for slew_at, slew in enumerate(self.slews):
            for load_at, load in enumerate(self.loads):
                stop = RAMP_START + slew / self.ramp_share + settle_time(cell, load)
                lines.append(f"alter @{source}[pwl] = [ {spice.pwl(self.points(slew))} ]")
                lines.append(f"alter cload_{self.output.lower()} = {load:.6e}")
                lines.append(f"tran {stop / POINTS:.4e} {stop:.6e} 0 {stop / POINTS:.4e}")
                lines.append(f"wrdata {self.stem}.{slew_at}.{load_at}.txt {' '.join(self.vectors())}")
                lines.append("destroy all")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def points(self, slew):
        return spice.ramp(self.corner.vdd, self.input_rises, RAMP_START, slew / self.ramp_share)

    def vectors(self):
        return [f"v({self.related.lower()})", f"v({self.output.lower()})",
                *(f"i(v{port.lower()})" for port in self.cell.supplies), f"i(v{self.related.lower()})"]

    def run(self, folder):
        spice.run(folder, self.stem, self.deck())
        shape = (len(self.slews), len(self.loads))
        result = {name: np.zeros(shape) for name in ("delay", "slew", "energy", "charge")}
        vdd = self.corner.vdd
        for slew_at, load_at in np.ndindex(shape):
            path = folder / f"{self.stem}.{slew_at}.{load_at}.txt"
            waves = measure.read_wrdata(path, self.vectors())
            path.unlink()
            where = f"{self.stem} at slew {self.slews[slew_at]:.4g} s, load {self.loads[load_at]:.4g} F"
            try:
                if not measure.settled(waves, f"v({self.output.lower()})", vdd, self.output_rises):
                    raise measure.MeasureError("the output did not settle within the run")
                result["delay"][slew_at, load_at] = measure.delay(
                    waves, f"v({self.related.lower()})", f"v({self.output.lower()})", vdd,
                    self.input_rises, self.output_rises)
                result["slew"][slew_at, load_at] = measure.slew(
                    waves, f"v({self.output.lower()})", vdd, self.output_rises)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{where}: {error}") from None
            supplied = sum(share * vdd * measure.delivered(waves, f"i(v{port.lower()})")
                           for port, share in self.cell.supplies.items())
            # the supply charges the load on a rising output; that share is switching energy, not internal
            result["energy"][slew_at, load_at] = supplied - (self.loads[load_at] * vdd ** 2 if self.output_rises else 0)
            result["charge"][slew_at, load_at] = measure.delivered(waves, f"i(v{self.related.lower()})")
        return result


@dataclass(frozen=True, eq=False)
class LeakageJob:
    """Standing power from the supplies in every input state, one operating point each."""

    cell: Cell
    corner: Corner

    @property
    def stem(self):
        return f"{self.cell.name}_{self.corner.name}_leakage"

    def states(self):
        return list(logic.states(self.cell.inputs))

    def vectors(self):
        return [f"i(v{port.lower()})" for port in self.cell.supplies]

    def deck(self):
        cell, corner = self.cell, self.corner
        lines = spice.header(f"{cell.name} leakage at {corner.name}", corner, cell.netlist)
        lines += circuit(cell, corner, {})
        lines += [".control", "set wr_singlescale", "set wr_vecnames"]
        for at, levels in enumerate(self.states()):
            lines += [f"alter @v{pin.lower()}[dc] = {level * corner.vdd:.6g}" for pin, level in levels.items()]
            lines += ["op", f"wrdata {self.stem}.{at}.txt {' '.join(self.vectors())}"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, folder):
        spice.run(folder, self.stem, self.deck())
        found = []
        for at, levels in enumerate(self.states()):
            path = folder / f"{self.stem}.{at}.txt"
            waves = measure.read_wrdata(path, self.vectors(), scale=None, rows=1)
            path.unlink()
            watts = sum(-share * self.corner.vdd * waves[f"i(v{port.lower()})"][0]
                        for port, share in self.cell.supplies.items())
            found.append((levels, watts))
        return found
