from dataclasses import dataclass
from pathlib import Path

from icspark.buildfolder import write_text
from icspark.cells import RECEIVER, cell as cell_named
from icspark.decks import Bench, fill, number, point_bound
from icspark.pool import Job, Outcome, RunError
from icspark.spef import Pin, write_spef
from icspark.sta import net_verilog
from icspark.wire import Wire, ladder_elements, ladder_subckt, net_elmore_ps, pi_model, pi_subckt

CRX_EXPECTS = ("rise_charge", "fall_charge", "done")


@dataclass(frozen=True)
class Ramp:
    start: float = 50e-12
    edge: float = 20e-12
    settle: float = 500e-12
    step: float = 0.5e-12

    @property
    def fall_start(self) -> float:
        return self.start + self.edge + self.settle

    @property
    def stop(self) -> float:
        return self.fall_start + self.edge + self.settle


RAMP = Ramp()


def receiver_load(flavour: str) -> str:
    receiver = cell_named(RECEIVER).full_name(flavour)
    return f"xrx 0 vdd pin rx_out {receiver}\nxload 0 vdd rx_out load_out {receiver}"


def crx_job(bench: Bench, pin_load: str | None = None, ramp: Ramp = RAMP) -> Job:
    """Charge over swing of the receiver's A, driven by a ramp, with the receiver's own load."""
    load = receiver_load(bench.flavour) if pin_load is None else pin_load
    deck = fill("crx.sp",
                title=f"icspark receiver input capacitance {bench.flavour} {bench.corner.name}",
                header=bench.header.resolve(), netlist=bench.netlist.resolve(), pin_load=load,
                rise_start=number(ramp.start), rise_end=number(ramp.start + ramp.edge),
                fall_start=number(ramp.fall_start), fall_end=number(ramp.fall_start + ramp.edge),
                step=number(ramp.step), tstop=number(ramp.stop),
                max_points=point_bound(ramp.stop, min(ramp.step, ramp.stop / 50)))
    return Job(deck, CRX_EXPECTS, f"crx {bench.flavour} {bench.corner.name}")


@dataclass(frozen=True)
class PinCapacitance:
    rise_ff: float
    fall_ff: float

    @property
    def mean_ff(self) -> float:
        return (self.rise_ff + self.fall_ff) / 2


def pin_capacitance(outcome: Outcome, vdd: float) -> PinCapacitance:
    if not outcome.ok:
        raise RunError(f"{outcome.job.label}: {outcome.error} (log {outcome.log})")
    values = dict(outcome.figures())
    missing = [name for name in CRX_EXPECTS if name not in values]
    if missing:
        raise RunError(f"{outcome.job.label}: printed no {', '.join(missing)}")

    # the source delivers the rising edge's charge, so its branch current is negative then
    rise = -values["rise_charge"] / vdd * 1e15
    fall = values["fall_charge"] / vdd * 1e15
    if rise <= 0 or fall <= 0:
        raise RunError(f"{outcome.job.label}: pin charge of the wrong sign "
                       f"(rise {rise:.4g} fF, fall {fall:.4g} fF)")
    return PinCapacitance(rise, fall)


# written models of one net

@dataclass(frozen=True)
class NetFiles:
    name: str
    cell: str
    flavour: str
    corner: str
    process: str
    wire: Wire
    crx: PinCapacitance

    @property
    def elmore_ps(self) -> float:
        return net_elmore_ps(self.wire, self.crx.mean_ff)


def wire_net_name(cell: str, flavour: str, corner: str, wire: Wire) -> str:
    return f"{cell}_{flavour}_{corner}_{wire.name}"


def pi_text(net: NetFiles) -> str:
    pi = pi_model(net.wire)
    resistance = net.wire.resistance_ohm
    capacitance = net.wire.capacitance_ff
    return (f"* pi model of {net.wire.layer.name} at {net.wire.length_um:g} um "
            f"(R {resistance:.6g} ohm, C {capacitance:.6g} fF), from the first three "
            f"admittance moments of the bare wire\n"
            f"* net elmore delay {net.elmore_ps:.6g} ps from {net.cell}_{net.flavour} Y to "
            f"{RECEIVER}_{net.flavour} A, R (C/2 + Crx) with Crx {net.crx.mean_ff:.6g} fF "
            f"at {net.corner}\n"
            f"* near to the driver's output, far to the receiver's input\n"
            + pi_subckt(f"{net.name}_pi", pi))


def ladder_text(net: NetFiles) -> str:
    return (f"* ladder of {net.wire.sections} pi sections, {net.wire.layer.name} at "
            f"{net.wire.length_um:g} um\n"
            f"* net elmore delay {net.elmore_ps:.6g} ps with Crx {net.crx.mean_ff:.6g} fF at {net.corner}\n"
            + ladder_subckt(f"{net.name}_ladder", net.wire))


def coarse_text(net: NetFiles, sections: int) -> str:
    return (f"* coarse ladder of {sections} pi sections (R/{sections} with C/{2 * sections} at both ends), "
            f"{net.wire.layer.name} at {net.wire.length_um:g} um (R {net.wire.resistance_ohm:.6g} ohm, "
            f"C {net.wire.capacitance_ff:.6g} fF); written because the net's pi model missed the ladder\n"
            f"* net elmore delay {net.elmore_ps:.6g} ps with Crx {net.crx.mean_ff:.6g} fF at {net.corner}\n"
            f"* near to the driver's output, far to the receiver's input\n"
            + ladder_subckt(f"{net.name}_rc{sections}", net.wire, sections))


def write_net(folder: Path, net: NetFiles, with_pi: bool, date: str, coarse_sections: int | None = None):
    """The net's ladder, SPEF and Verilog, its pi model when with_pi, and its coarse ladder of
    coarse_sections sections when given; a pi or coarse ladder written before and not now is removed."""
    folder.mkdir(parents=True, exist_ok=True)
    driver = cell_named(net.cell)
    driver_full = driver.full_name(net.flavour)
    receiver_full = cell_named(RECEIVER).full_name(net.flavour)
    write_text(folder / f"{net.name}_ladder.sp", ladder_text(net))
    if with_pi:
        write_text(folder / f"{net.name}_pi.sp", pi_text(net))
    else:
        (folder / f"{net.name}_pi.sp").unlink(missing_ok=True)
    for old in folder.glob(f"{net.name}_rc*.sp"):
        if old.name != f"{net.name}_rc{coarse_sections}.sp":
            old.unlink()
    if coarse_sections is not None:
        write_text(folder / f"{net.name}_rc{coarse_sections}.sp", coarse_text(net, coarse_sections))
    capacitors, resistors = ladder_elements(net.wire)
    spef = folder / f"{net.name}.spef"
    write_spef(spef, net.name, "wire_net", Pin("drv", driver.output, driver_full),
               Pin("rx", "A", receiver_full), capacitors, resistors, net.elmore_ps, date)
    write_text(folder / f"{net.name}.v", net_verilog(net.name, "wire_net", driver_full, list(driver.inputs),
                                                     driver.output, receiver_full))
