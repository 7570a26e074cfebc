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
        # (source name, pin, body) of each input, for this deck and for a deck that runs several conditionings
        self.sources = []
        for pin, points in sorted(waves.items()):
            if len(points) == 1:
                self.sources.append((f"v{pin.lower()}", pin, decks.number(points[0][1] * vdd)))
            else:
                self.sources.append((f"v{pin.lower()}", pin, decks.pwl([(t * 1e-12, level * vdd) for t, level in points])))
        self.vdd = vdd
        sources = [f"{name} {decks.node(pin)} 0 {body}" for name, pin, body in self.sources]
        output = role.output.lower()
        report = []
        for name in self.nodes + [output]:
            probe = f"v({name})" if name == output else f"v(xdut.{name})"
            report += [f"let lirem_value = {probe}[length(time)-1]", f"echo lirem node {name} $&lirem_value"]
        step = decks.number(self.limits["step_ps"] * 1e-12)
        self.stop_ps = stop_ps
        self.cell_name, self.ports, self.load, self.title = cell["name"], ports, load, title
        self.shared = dict(models=str(kit.fet_models()), section=header["model_section"], netlist=netlist_file,
                           temp=f"{header.temperature:g}", reltol=decks.number(self.limits["reltol"]), vdd=f"{vdd:g}",
                           step=step)
        self.deck = decks.render(
            "condition", title=title, sources="\n".join(sources), instance=decks.instance(cell["name"], ports),
            output_node=decks.node(role.output), load=decks.number(load), stop=decks.number(stop_ps * 1e-12),
            report="\n".join(report), **self.shared)

    def shifted(self, delay_ps):
        """(source name, pin, body) of each input with every edge delay_ps later."""
        if delay_ps < 0:
            raise ConditionError("a conditioning can only be put off, not brought forward")
        found = []
        for pin, points in sorted(self.waves.items()):
            if len(points) == 1:
                found.append((f"v{pin.lower()}", pin, decks.number(points[0][1] * self.vdd)))
                continue
            if points[0][0] != 0:
                raise ConditionError(f"{pin}'s wave does not start at 0")
            moved = [points[0]] + [(time + delay_ps, level) for time, level in points[1:]]
            found.append((f"v{pin.lower()}", pin, decks.pwl([(t * 1e-12, level * self.vdd) for t, level in moved])))
        return found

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
        ended_at(output, self.stop_ps)
        return self.checked(node_lines(output.of("node"), 2))

    def checked(self, volts):
        output_node = self.role.output.lower()
        missing = [name for name in self.nodes + [output_node] if name not in volts]
        if missing:
            raise ConditionError(f"the conditioning gave no voltage of {', '.join(missing)}")
        level = volts[output_node] / self.header.vdd
        if abs(level - self.expected) > OLD_BAND:
            raise ConditionError(f"Q ends the conditioning at {level:.3f} of the supply, where the start needs {self.expected}")
        return volts


def ended_at(output, stop_ps):
    # echo keeps six digits of the last time point
    ended = output.of("end")
    if len(ended) != 1 or float(ended[0][0]) < stop_ps * 1e-12 * (1 - 1e-5):
        raise ConditionError(f"the conditioning stopped at {ended} s, short of {stop_ps * 1e-12:g} s")


def node_lines(lines, width):
    """{node: volts} of the deck's node lines, each [name, volts] or, in a deck of several, [instance, name, volts]."""
    volts = {}
    for fields in lines:
        if len(fields) != width:
            raise ConditionError(f"garbled node line: {' '.join(fields)}")
        try:
            volts[tuple(fields[:-1]) if width > 2 else fields[0]] = float(fields[-1])
        except ValueError:
            raise ConditionError(f"garbled node line: {' '.join(fields)}") from None
    return volts


def run_together(items, folder, gate=None, say=None):
    """[{node: volts}] of several conditionings of one cell, [(Conditioning, its folder)]: each read back from its
    folder where its digest matches, the rest simulated together in one deck in folder, an instance each, and each
    result stored in its own folder under its own digest, so that a later run() reads it. Instances share the
    supply and the time steps, and each cycle is put off so that all end together: before its first edge an instance
    holds its DC operating point."""
    if not items:
        return []
    first = items[0][0]
    for conditioning, _ in items:
        if conditioning.shared != first.shared or conditioning.cell_name != first.cell_name:
            raise ConditionError("conditionings run together must share the cell, its netlist and the deck's settings")
    found = [None] * len(items)
    waiting = []
    for number, (conditioning, where) in enumerate(items):
        stamp, result = Path(where) / "digest", Path(where) / "state.json"
        if stamp.exists() and result.exists() and stamp.read_text().strip() == conditioning.digest():
            found[number] = json.loads(result.read_text())["volts"]
        else:
            waiting.append(number)
    if len(waiting) == 1:
        conditioning, where = items[waiting[0]]
        found[waiting[0]] = conditioning.run(where, gate, say)
    elif waiting:
        stop_ps = max(items[number][0].stop_ps for number in waiting)
        lines, report = [], []
        for k, number in enumerate(waiting, 1):
            conditioning = items[number][0]
            rename = {pin: decks.node(pin) if decks.node(pin) in ("vpwr", "0") else f"{decks.node(pin)}_{k}"
                      for pin in conditioning.ports}
            output = rename[conditioning.role.output]
            lines += [f"* {k}: {conditioning.title}"]
            lines += [f"{name}_{k} {rename[pin]} 0 {body}" for name, pin, body in conditioning.shifted(stop_ps - conditioning.stop_ps)]
            lines += [f"xdut_{k} " + " ".join(rename[pin] for pin in conditioning.ports) + f" {conditioning.cell_name}",
                      f"cload_{k} {output} 0 {decks.number(conditioning.load)}", ""]
            for name in conditioning.nodes + [conditioning.role.output.lower()]:
                probe = f"v({output})" if name == conditioning.role.output.lower() else f"v(xdut_{k}.{name})"
                report += [f"let lirem_value = {probe}[length(time)-1]", f"echo lirem node {k} {name} $&lirem_value"]
        deck = decks.render("conditions", title=f"{first.cell_name}: {len(waiting)} conditionings in one deck",
                            instances="\n".join(lines), stop=decks.number(stop_ps * 1e-12), report="\n".join(report),
                            **first.shared)
        if say:
            say(f"{folder}: {len(waiting)} conditionings together over {stop_ps / 1000:.6g} ns")
        with gate or contextlib.nullcontext():
            output = session.run(deck, folder)
        ended_at(output, stop_ps)
        volts = node_lines(output.of("node"), 3)
        for k, number in enumerate(waiting, 1):
            conditioning, where = items[number]
            own = conditioning.checked({name: value for (instance, name), value in volts.items() if instance == str(k)})
            where = Path(where)
            where.mkdir(parents=True, exist_ok=True)
            result = where / "state.json"
            temporary = result.with_name(result.name + ".tmp")
            temporary.write_text(json.dumps({"volts": own, "limits": conditioning.limits,
                                             "together": {"deck": str(Path(folder) / "deck.sp"), "instance": k,
                                                          "of": len(waiting)}}, indent=1, sort_keys=True) + "\n")
            os.replace(temporary, result)
            (where / "digest").write_text(conditioning.digest() + "\n")
            found[number] = own
    return found


def initial_lines(volts, output):
    """The .ic card that starts every transient of a deck from the conditioned state; without uic, so that the
    operating point is solved with these nodes held."""
    if not volts:
        return ""
    cards = [f"v({name})={decks.number(value)}" if name == output else f"v(xdut.{name})={decks.number(value)}"
             for name, value in sorted(volts.items())]
    lines = [".ic " + " ".join(cards[:6])] + ["+ " + " ".join(cards[number:number + 6]) for number in range(6, len(cards), 6)]
    return "* conditioned start: the node voltages at the end of its conditioning cycle\n" + "\n".join(lines)
