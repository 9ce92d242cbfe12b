"""Recovery and removal of RN against a falling input, by bisection inside one ngspice process.

RN is held low with both inputs high, so Q = 0. RN is then released and the related input falls,
with the time between their 50 % crossings as the unknown. Released well before the fall, Q rises
and stays high. Released well after it, Q stays low. Recovery is the least lead of RN over the fall
for which Q ends above 90 % of VDD, and removal the least lag for which Q never passes 10 %.
"""

from pathlib import Path

from ocelx.characterise import bisect, spice
from ocelx.characterise.arcs import CELLS
from ocelx.characterise.table import MAX_STEP, OFFSET, RAMP, SETUP_SLEW, finish, window

SLEWS = (0.1, 0.4, 1.6)
LOAD = 0.008
ITERATIONS = 12
BRACKET = (-2e-9 + OFFSET, 2e-9 + OFFSET)


def deck(cell, constraint, corner, netlist, slews=SLEWS, load=LOAD, iterations=ITERATIONS):
    description = CELLS[cell]
    output = description.outputs[0].lower()
    pin, related = constraint.pin.lower(), constraint.related.lower()
    ramp = RAMP * max(slews) * 1e-9
    release = round(2e-9 - BRACKET[0] + ramp, 12)
    stop = finish(release + BRACKET[1] + ramp + window(max(slews), load))
    lines = [f"* {cell} {constraint.kind} of {constraint.pin} against falling {constraint.related} at {corner.name}",
             spice.header(corner, netlists=[netlist])]
    lines.append(f".param vdd={corner.vdd} cload={load * 1e-12:.6g} rpin=0.1n rrelated=0.1n shift=0")
    lines += ["VDD vdd 0 {vdd}", "VSS vss 0 0"]
    setup = RAMP * SETUP_SLEW * 1e-9
    for name in description.inputs:
        if name == constraint.pin:
            wave = f"0 0 {{{release:.10g} - rpin/2}} 0 {{{release:.10g} + rpin/2}} {{vdd}}"
        elif name == constraint.related:
            wave = (f"0 0 1n 0 {1e-9 + setup:.10g} {{vdd}} {{{release:.10g} + shift - rrelated/2}} {{vdd}}"
                    f" {{{release:.10g} + shift + rrelated/2}} 0")
        else:
            wave = "0 {vdd}" if constraint.hold[name] else "0 0"
        lines.append(f"V{name} {name.lower()} 0 PWL({wave})")
    lines.append(f"X1 {' '.join(port.lower() for port in spice.ports(netlist, cell))} {cell}")
    lines.append(f"CL {output} 0 {{cload}}")
    lines += [".control", "set num_threads=1", f"let swing = {corner.vdd}", *bisect.SETUP]

    # The shift is how far RN leads the fall for recovery, and how far it trails the fall for removal
    sign = 1 if constraint.kind == "recovery" else -1
    judge = (f"meas tran qend find v({output}) at={stop - 1e-10:.10g}", "let works = qend gt 0.9 * swing") \
        if constraint.kind == "recovery" else \
        (f"meas tran qmax max v({output}) from={release + BRACKET[0]:.10g} to={stop - 1e-10:.10g}",
         "let works = qmax lt 0.1 * swing")

    def trial(value):
        return [f"alterparam shift = {sign}*{value}", "reset", f"tran 10p {stop:.10g} 0 {MAX_STEP:.3g}", *judge]

    for i, pin_slew in enumerate(slews):
        for j, related_slew in enumerate(slews):
            lines += [f"alterparam rpin={RAMP * pin_slew * 1e-9:.10g}",
                      f"alterparam rrelated={RAMP * related_slew * 1e-9:.10g}"]
            lines += bisect.search(f"p{i}_{j}", BRACKET, iterations, trial)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise(cell, index, corner_name, folder, slews=SLEWS):
    corner = spice.corners()[corner_name]
    constraint = CELLS[cell].constraints[index]
    netlist = spice.extracted(cell)
    folder = Path(folder)
    result_file = folder / "result.txt"
    if result_file.exists():
        result_file.unlink()
    spice.run(deck(cell, constraint, corner, netlist, slews), folder, "constraint")
    if not result_file.is_file():
        raise spice.SpiceError(f"{result_file}: the bisection wrote nothing")
    names = [f"p{i}_{j}" for i in range(len(slews)) for j in range(len(slews))]
    found = bisect.boundaries(result_file.read_text(), names, f"{cell} {constraint.kind}")
    values = {name: value * 1e9 for name, value in found.items()}
    return {
        "cell": cell, "kind": constraint.kind, "pin": constraint.pin, "related": constraint.related,
        "corner": corner_name, "slews": list(slews), "load": LOAD, "values": values,
    }
