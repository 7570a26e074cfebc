"""The conditioned start: a clock cycle simulated once, its end read back as node voltages for .ic"""

import contextlib
import hashlib
import inspect
import json
import os
from pathlib import Path

from .. import decks, kit, netlist, plan, session

HIGH_PHASE_NS = 1000.0      # the clock's active phase, long enough to cover the slowest clock the library claims
IDLE_PHASE_NS = 5.0
LEAD_PS = 200.0
STEP_PS = 100.0
# The floating stack nodes charge through a subthreshold tail, which ngspice's truncation-error control at its
# default reltol (1e-3) follows poorly: hd dfrtp_1's a_639_47 ends a 1 us phase at 1.424 V at a 100 ps step and
# 1.0906 V at 1 ps (4 min). At reltol 1e-7 it ends within 0.1 mV of 1.0908 V at any step up to 1 ns, in about 2 s
# of simulation at the 100 ps step.
RELTOL = 1e-7
OLD_BAND = 0.1              # Q must end within this fraction of the swing of its old value

LIMITS = {"high_phase_ns": HIGH_PHASE_NS, "idle_phase_ns": IDLE_PHASE_NS, "lead_ps": LEAD_PS, "step_ps": STEP_PS,
          "reltol": RELTOL}


class ConditionError(Exception):
    pass


def checked_limits(limits):
    unknown = set(limits or {}) - set(LIMITS)
    if unknown:
        raise plan.PlanError(f"unknown conditioning limits: {', '.join(sorted(unknown))}")
    found = {**LIMITS, **(limits or {})}
    if not found["high_phase_ns"] > 0 or not found["idle_phase_ns"] > 0:
        raise plan.PlanError("the phases of the conditioning cycle must be longer than zero")
    return found


def cycle(idle, busy, ramps, high_ps, idle_ps, lead_ps):
    """The clock's points (ps, level) over one cycle: from its idle level through the active edge, high_ps at the
    level after it, back, and idle_ps at the idle level. ramps: (to busy, to idle) in ps."""
    to_busy, to_idle = ramps
    first = lead_ps
    second = first + to_busy + high_ps
    end = second + to_idle + idle_ps
    return [(0.0, idle), (first, idle), (first + to_busy, busy), (second, busy), (second + to_idle, idle)], end


class Conditioning:
    """The deck of one conditioning run: fixed sources on the cell's inputs, Q's expected level at the end, and the
    internal nodes to read back."""

    def __init__(self, header, cell, netlist_file, netlist_text, ports, waves, stop_ps, expected, load, title, limits=None):
        self.limits = checked_limits(limits)
        self.header, self.expected, self.waves = header, expected, waves
        self.role = role = plan.role(cell)
        lines = netlist.subckt_lines(netlist_text, cell["name"])
        self.nodes = netlist.internal_nodes(lines)
        self.netlist_text = "\n".join(lines)
        vdd = header.vdd
        sources = []
        for pin, points in sorted(waves.items()):
            if len(points) == 1:
                sources.append(f"v{pin.lower()} {decks.node(pin)} 0 {decks.number(points[0][1] * vdd)}")
            else:
                sources.append(f"v{pin.lower()} {decks.node(pin)} 0 " + decks.pwl([(t * 1e-12, level * vdd) for t, level in points]))
        output = role.output.lower()
        report = []
        for name in self.nodes + [output]:
            probe = f"v({name})" if name == output else f"v(xdut.{name})"
            report += [f"let lirem_value = {probe}[length(time)-1]", f"echo lirem node {name} $&lirem_value"]
        step = decks.number(self.limits["step_ps"] * 1e-12)
        self.stop_ps = stop_ps
        self.deck = decks.render(
            "condition", title=title, models=str(kit.MODELS), section=header["model_section"], netlist=netlist_file,
            temp=f"{header.temperature:g}", reltol=decks.number(self.limits["reltol"]), vdd=f"{vdd:g}",
            sources="\n".join(sources), instance=decks.instance(cell["name"], ports), output_node=decks.node(role.output),
            load=decks.number(load), step=step,
            stop=decks.number(stop_ps * 1e-12), report="\n".join(report))

    def digest(self):
        hashed = hashlib.sha256()
        for part in (self.netlist_text, self.deck, inspect.getsource(inspect.getmodule(Conditioning))):
            hashed.update(part.encode())
            hashed.update(b"\0")
        return hashed.hexdigest()

    def run(self, folder, gate=None, say=None):
        """{node: volts} at the end of the cycle, from folder where its digest matches, else simulated there."""
        folder = Path(folder)
        key = self.digest()
        stamp, result = folder / "digest", folder / "state.json"
        if stamp.exists() and result.exists() and stamp.read_text().strip() == key:
            return json.loads(result.read_text())["volts"]
        if say:
            say(f"{folder}: conditioning over {self.stop_ps / 1000:.6g} ns")
        with gate or contextlib.nullcontext():
            output = session.run(self.deck, folder)
        volts = self.read(output)
        temporary = result.with_name(result.name + ".tmp")
        temporary.write_text(json.dumps({"volts": volts, "limits": self.limits}, indent=1, sort_keys=True) + "\n")
        os.replace(temporary, result)
        stamp.write_text(key + "\n")
        return volts

    def read(self, output):
        # echo keeps six digits of the last time point
        ended = output.of("end")
        if len(ended) != 1 or float(ended[0][0]) < self.stop_ps * 1e-12 * (1 - 1e-5):
            raise ConditionError(f"the conditioning stopped at {ended} s, short of {self.stop_ps * 1e-12:g} s")
        volts = {}
        for fields in output.of("node"):
            if len(fields) != 2:
                raise ConditionError(f"garbled node line: {' '.join(fields)}")
            try:
                volts[fields[0]] = float(fields[1])
            except ValueError:
                raise ConditionError(f"garbled node line: {' '.join(fields)}") from None
        output_node = self.role.output.lower()
        missing = [name for name in self.nodes + [output_node] if name not in volts]
        if missing:
            raise ConditionError(f"the conditioning gave no voltage of {', '.join(missing)}")
        level = volts[output_node] / self.header.vdd
        if abs(level - self.expected) > OLD_BAND:
            raise ConditionError(f"Q ends the conditioning at {level:.3f} of the supply, where the start needs {self.expected}")
        return volts


def initial_lines(volts, output):
    """The .ic card that starts every transient of a deck from the conditioned state; without uic, so that the
    operating point is solved with these nodes held."""
    if not volts:
        return ""
    cards = [f"v({name})={decks.number(value)}" if name == output else f"v(xdut.{name})={decks.number(value)}"
             for name, value in sorted(volts.items())]
    lines = [".ic " + " ".join(cards[:6])] + ["+ " + " ".join(cards[number:number + 6]) for number in range(6, len(cards), 6)]
    return "* conditioned start: the node voltages at the end of its conditioning cycle\n" + "\n".join(lines)
