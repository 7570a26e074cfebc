"""Delay and output transition tables of the clock and asynchronous arcs, and of a buffer"""

import math
from dataclasses import dataclass

from .. import decks, kit, plan

GAP_PS = 200.0              # after an edge that moves no output
# After an edge of a scan flop's SCE or SCD, which pass the scan mux before the master: the kit's setup of SCE
# reaches 0.41 ns at tt (hdll sdfrtp_1), and with 200 ps hdll sdfrtp_1 stored no 0 through SCD.
SCAN_GAP_PS = 1000.0
SCAN_PINS = ("SCD", "SCE")
# After an edge that moves the output, plus the load's share below. hdll dfrtp_4 and dfstp_2 take about 330 ps from
# the clock to Q at the smallest load and slew, past the 300 ps first chosen.
SETTLE_PS = 600.0
SETTLE_PS_PER_PF = 25000.0
LEAD_PS = 200.0
SETTLED_FRACTION = 0.05     # of the swing, at the start of the next edge

# Largest time step: a twentieth of the faster of the input ramp and a rough output edge, from 1 to 10 ps.
# The output edge is overestimated on purpose (8 ns/pF), so the step errs small.
STEP_FLOOR_PS = 1.0
STEP_CEILING_PS = 10.0
OUTPUT_PS_PER_PF = 8000.0

@dataclass
class Event:
    pin: str
    level: int              # logic level after the edge
    measured: str = ""      # the figure this edge gives (the worst of its events is written), or empty for a set-up edge
    output: int = None      # output level after the edge, where it changes


@dataclass
class Timing:
    """One Liberty timing group of the output and the result columns of its tables."""
    related: str
    timing_type: str
    timing_sense: str
    tables: dict            # {table name: result column}


def edges(role):
    """(stored edge, forced edge) of the output."""
    return ("rise", "fall") if role.forced == 0 else ("fall", "rise")


def arcs(role):
    if role.storage == "combinational":
        return [Timing(role.input, "combinational", "positive_unate", {"cell_rise": "rise_delay", "rise_transition": "rise_transition",
                                                                       "cell_fall": "fall_delay", "fall_transition": "fall_transition"})]
    stored, forced = edges(role)
    sense = "positive_unate" if role.action == "clear" else "negative_unate"
    asynchronous = Timing(role.async_pin, role.action, sense, {f"cell_{forced}": "async_delay", f"{forced}_transition": "async_transition"})
    if role.storage == "latch":
        # The latch opens on the edge opposite its closing one, and the open latch follows D again as the
        # asynchronous pin releases.
        opening = "rising_edge" if role.clock_edge == "fall" else "falling_edge"
        asynchronous.tables.update({f"cell_{stored}": "async_release_delay", f"{stored}_transition": "async_release_transition"})
        return [Timing(role.clock, opening, "non_unate", {f"cell_{stored}": "gate_stored_delay", f"{stored}_transition": "gate_stored_transition",
                                                           f"cell_{forced}": "gate_forced_delay", f"{forced}_transition": "gate_forced_transition"}),
                Timing("D", "combinational", "positive_unate", {"cell_rise": "data_rise_delay", "rise_transition": "data_rise_transition",
                                                                "cell_fall": "data_fall_delay", "fall_transition": "data_fall_transition"}),
                asynchronous]
    return [Timing(role.clock, f"{role.timing_suffix}_edge", "non_unate", {f"cell_{stored}": "clock_stored_delay", f"{stored}_transition": "clock_stored_transition",
                                                                            f"cell_{forced}": "clock_forced_delay", f"{forced}_transition": "clock_forced_transition"}),
            asynchronous]


def figures(role):
    return sorted({column.rsplit("_", 1)[0] for timing in arcs(role) for column in timing.tables.values()})


def columns(role):
    return ["index_1", "index_2"] + [f"{figure}_{kind}" for figure in figures(role) for kind in ("delay", "transition")]


def selections(role, level):
    """Data levels under which the active clock edge stores level: a scan flop's through D with SCE low and through
    SCD with SCE high, the other input at the opposite level; the worst of them is written."""
    if set(role.data) == {"D"}:
        return [{"D": level}]
    if set(role.data) == {"D", "SCD", "SCE"}:
        return [{"SCE": 0, "D": level, "SCD": 1 - level}, {"SCE": 1, "SCD": level, "D": 1 - level}]
    raise plan.PlanError(f"no data selections for the inputs {sorted(role.data)}")


def schedule(role):
    """The edges of one transient from the asynchronous pin asserted and the clock inactive, and the start levels."""
    if role.storage == "latch":
        return latch_schedule(role)
    if role.storage == "combinational":
        return buffer_schedule(role)
    stored, forced = 1 - role.forced, role.forced
    data = dict(role.data)
    now = {"active": 0, "asserted": 1, "Q": forced, **data}
    events = []

    def clock(active, measured="", output=None):
        level = active if role.clock_edge == "rise" else 1 - active
        if output is not None and now["Q"] == output:
            output = None
        events.append(Event(role.clock, int(level), measured, output))
        now["active"] = active
        if output is not None:
            now["Q"] = output

    def asynchronous(asserted, measured=""):
        events.append(Event(role.async_pin, 0 if asserted else 1, measured, forced if asserted and now["Q"] != forced else None))
        now["asserted"] = asserted
        if asserted:
            now["Q"] = forced

    def set_data(setting):
        for pin, level in setting.items():
            if now[pin] != level:
                events.append(Event(pin, level))
                now[pin] = level

    def store(active, setting, level=stored):
        """Bring the output to level, then leave the clock and data as given."""
        if now["Q"] == level and now["active"] == active and all(now[pin] == value for pin, value in setting.items()) and not now["asserted"]:
            return
        if now["asserted"]:
            asynchronous(False)
        if now["active"]:
            clock(False)
        set_data(selections(role, level)[0])
        clock(True, output=level)
        if not active:
            clock(False)
        set_data(setting)

    def measure_clock(level, name):
        for setting in selections(role, level):
            store(0, setting, 1 - level)
            clock(True, name, level)

    # clock to output towards the stored level, asynchronous assertion in each state of clock and data,
    # then clock to output towards the forced level
    asynchronous(False)
    measure_clock(stored, "clock_stored")
    for active in (1, 0):
        for setting in async_settings(role, stored, forced):
            store(active, setting)
            asynchronous(True, "async")
    measure_clock(forced, "clock_forced")
    return events, data


def async_settings(role, stored, forced):
    """Data levels to hold while the asynchronous pin asserts, with the output at the stored level."""
    pins = sorted(role.data)
    found = [{}]
    for pin in pins:
        choices = (stored, forced) if pin == "D" else (0, 1)
        found = [dict(setting, **{pin: choice}) for setting in found for choice in choices]
    return found


def latch_schedule(role):
    """The latch: the enable opening onto each data level, data through the open latch both ways, and the
    asynchronous pin asserting with the latch open and closed."""
    stored, forced = 1 - role.forced, role.forced
    opened = 1 if role.clock_edge == "fall" else 0
    data = {"D": forced}
    now = {"gate": 1 - opened, "asserted": 1, "Q": forced, "D": forced}
    events = []

    def gate(level, measured=""):
        output = now["D"] if level == opened and not now["asserted"] and now["Q"] != now["D"] else None
        events.append(Event(role.clock, level, measured, output))
        now["gate"] = level
        if output is not None:
            now["Q"] = output

    def d(level, measured=""):
        if now["D"] == level:
            return
        output = level if now["gate"] == opened and not now["asserted"] and now["Q"] != level else None
        events.append(Event("D", level, measured, output))
        now["D"] = level
        if output is not None:
            now["Q"] = output

    def asynchronous(asserted, measured=""):
        output = forced if asserted and now["Q"] != forced else None
        if not asserted and now["gate"] == opened and now["D"] != now["Q"]:
            output = now["D"]
        events.append(Event(role.async_pin, 0 if asserted else 1, measured, output))
        now["asserted"] = asserted
        if output is not None:
            now["Q"] = output

    def hold(open_gate, level):
        """Output at the stored level, the latch open or closed, data as given."""
        if now["asserted"]:
            asynchronous(False)
        if now["Q"] != stored:
            if now["gate"] == opened:
                gate(1 - opened)
            d(stored)
            gate(opened)
        if not open_gate and now["gate"] == opened:
            gate(1 - opened)
        if open_gate and now["gate"] != opened:
            d(stored)
            gate(opened)
        d(level)

    # enable opening onto the stored level, data both ways through the open latch
    asynchronous(False)
    d(stored)
    gate(opened, "gate_stored")
    d(forced, "data_fall" if stored == 1 else "data_rise")
    d(stored, "data_rise" if stored == 1 else "data_fall")

    # asynchronous assertion, the latch open (data stored) and closed (either data); the release of the open latch
    # with the data stored moves the output back to it
    for open_gate, level in ((1, stored), (0, stored), (0, forced)):
        hold(open_gate, level)
        asynchronous(True, "async")
        if open_gate:
            asynchronous(False, "async_release")

    # enable opening onto the forced level
    hold(0, forced)
    gate(opened, "gate_forced")
    return events, data


def buffer_schedule(role):
    """A buffer's input rising and then falling, the output following each edge."""
    return [Event(role.input, 1, "rise", 1), Event(role.input, 0, "fall", 0)], {}


def start_output(role):
    """The output level before the first edge."""
    return 0 if role.storage == "combinational" else role.forced


def levels(role, data):
    """Pin levels at the start: the asynchronous pin asserted, the clock inactive (a latch closed); a buffer's input
    low."""
    if role.storage == "combinational":
        return {role.input: 0, **data}
    if role.storage == "latch":
        closed = 0 if role.clock_edge == "fall" else 1
        start = {role.clock: closed, role.async_pin: 0}
    else:
        start = {role.clock: 0 if role.clock_edge == "rise" else 1, role.async_pin: 0}
    start.update(data)
    return start


def timeline(role, events, data, ramps, load_pf):
    """Start time (ps) of every event, and the PWL points of each pin; ramps gives each event's ramp (ps)."""
    settle = SETTLE_PS + SETTLE_PS_PER_PF * load_pf
    time, starts = LEAD_PS, []
    for event, ramp in zip(events, ramps):
        starts.append(time)
        time += ramp + (settle if event.output is not None else SCAN_GAP_PS if event.pin in SCAN_PINS else GAP_PS)
    stop = time
    level = levels(role, data)
    points = {pin: [(0.0, value)] for pin, value in level.items()}
    for event, start, ramp in zip(events, starts, ramps):
        if level[event.pin] == event.level:
            raise plan.PlanError(f"schedule error: {event.pin} is already {event.level} at {start:.0f} ps")
        points[event.pin] += [(start, level[event.pin]), (start + ramp, event.level)]
        level[event.pin] = event.level
    return starts, stop, points


MEASURES = r"[smlh]\d+"


def grid(cell, role):
    """The kit's index of the output's delay tables against the clock; a buffer's four tables must share theirs,
    and its grid is the one that between.refine starts from."""
    first = arcs(role)[0]
    if role.storage == "combinational":
        found = kit.find_arc(cell, role.output, first.related, first.timing_type)
        indexes = {name: (table["index_1"], table["index_2"]) for arc in found for name, table in arc["tables"].items()}
        if set(indexes) != set(first.tables):
            raise plan.PlanError(f"{cell['name']}: the kit's arc of {role.output} against {first.related} holds "
                                 f"{sorted(indexes)}, where {sorted(first.tables)} were expected")
        if len({json_key(index) for index in indexes.values()}) != 1 or len(found) != 1:
            raise plan.PlanError(f"{cell['name']}: the kit's tables of {role.output} against {first.related} do not share one grid")
        slews, loads = indexes["cell_rise"]
        return split(slews, SLEW_SPLITS), loads
    found = kit.find_arc(cell, role.output, first.related, first.timing_type)
    table = found[0]["tables"].get("cell_rise") or found[0]["tables"].get("cell_fall")
    return table["index_1"], table["index_2"]


# A buffer's grid starts from the kit's load index and its transition index with two geometric points inside each
# interval, because its delay bends hard at slow inputs (hd buf_8's cell_rise at 50 fF: 385 ps at 1.77 ns, 289 ps at
# 5 ns); between.refine then splits the intervals whose midpoints read bilinearly miss
SLEW_SPLITS = 3


def split(axis, parts):
    """The axis with each interval cut into parts by geometric points, rounded to six significant digits; the axis's
    own points are kept as they are."""
    if parts < 1 or any(not 0 < low < high for low, high in zip(axis, axis[1:])):
        raise plan.PlanError(f"cannot split the axis {axis} into {parts} parts an interval")
    found = [axis[0]]
    for low, high in zip(axis, axis[1:]):
        ratio = (high / low) ** (1.0 / parts)
        found += [float(f"{low * ratio ** step:.6g}") for step in range(1, parts)] + [high]
    return found


def json_key(index):
    return tuple(tuple(axis) for axis in index)


def settings(job):
    return {"gap_ps": GAP_PS, "scan_gap_ps": SCAN_GAP_PS, "settle_ps": SETTLE_PS, "settle_ps_per_pf": SETTLE_PS_PER_PF, "lead_ps": LEAD_PS,
            "settled_fraction": SETTLED_FRACTION, "step_floor_ps": STEP_FLOOR_PS, "step_ceiling_ps": STEP_CEILING_PS,
            "output_ps_per_pf": OUTPUT_PS_PER_PF}


def edge_name(level):
    return "rise" if level else "fall"


def step_ps(ramp_ps, load_pf):
    edge = min(ramp_ps, OUTPUT_PS_PER_PF * load_pf + 15.0)
    return min(STEP_CEILING_PS, max(STEP_FLOOR_PS, edge / 20.0))


def event_ramps(header, events, slew, fast_ps):
    """Each event's ramp (ps): the table's transition on measured edges, the kit's shortest on set-up edges."""
    return [header.ramp(slew, edge_name(event.level)) / 1e-12 if event.measured else fast_ps for event in events]


def render(job, header, cell, netlist_file, ports, points=None):
    role = plan.role(cell)
    events, data = schedule(role)
    slews, loads = grid(cell, role)
    if points is None:
        points = [(i, j, slews[i], loads[j]) for i in range(len(slews)) for j in range(len(loads))]
    vdd = header.vdd
    fast_ps = header.ramp(min(slews), "rise") / 1e-12
    sources, blocks = {}, []
    for number, (i, j, slew, load) in enumerate(points):
        load_pf = load * header.load_unit / 1e-12
        ramps = event_ramps(header, events, slew, fast_ps)
        starts, stop, pins = timeline(role, events, data, ramps, load_pf)
        lines = [f"* point {i} {j}: transition {slew:g}, load {load:g}", "reset"]
        for pin, pwl_points in pins.items():
            body = decks.pwl([(time * 1e-12, level * vdd) for time, level in pwl_points])
            if number == 0:
                sources[pin] = body
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {body[4:-1]} ]")
        lines.append(f"alter cload = {decks.number(load * header.load_unit)}")
        step = step_ps(header.ramp(slew, "rise") / 1e-12, load_pf)
        # End on a whole number of steps, so the last step is never a sliver.
        end = decks.number(math.ceil((stop + 10) / step) * step * 1e-12)
        short = decks.number(stop * 1e-12)
        lines += [f"tran {decks.number(step * 1e-12)} {end} 0 {decks.number(step * 1e-12)}",
                  "* rerun once at 0.9 of the step where ngspice stops on a too small step at a ramp corner;",
                  "* a stop in the last 10 ps leaves the data whole, and the end line reports where it came",
                  "let tlast = time[length(time)-1]",
                  f"if tlast lt {short}",
                  f"  echo \"lirem retry {i} {j} $&tlast\"",
                  "  destroy all",
                  f"  tran {decks.number(0.9 * step * 1e-12)} {end} 0 {decks.number(0.9 * step * 1e-12)}",
                  "  let tlast = time[length(time)-1]",
                  f"  if tlast lt {short}",
                  f"    echo \"lirem fail {i} {j} the transient stopped short of {short} s\"",
                  "    quit 1",
                  "  end",
                  "end",
                  f"echo \"lirem end {i} {j} $&tlast\""]
        names = []
        for index, (event, start) in enumerate(zip(events, starts)):
            following = starts[index + 1] if index + 1 < len(starts) else stop
            names.append(f"s{index}")
            lines.append(f"meas tran s{index} find v({role.output.lower()}) at={decks.number(following * 1e-12)}")
            if not event.measured:
                continue
            direction = edge_name(event.output)
            low = header.threshold("slew_lower", direction) * vdd
            high = header.threshold("slew_upper", direction) * vdd
            middle = header.threshold("output", direction) * vdd
            for tag, volts in (("m", middle), ("l", low), ("h", high)):
                lines.append(f"meas tran {tag}{index} when v({role.output.lower()})={volts:.6g} {direction}=1 td={decks.number(start * 1e-12)}")
                names.append(f"{tag}{index}")
        lines.append("echo \"lirem delay " + f"{i} {j} " + " ".join(f"$&{name}" for name in names) + "\"")
        lines.append("destroy all")
        blocks.append("\n".join(lines))
    static = "\n".join(f"v{pin.lower()} {decks.node(pin)} 0 {sources[pin]}" for pin in sorted(sources))
    text = decks.render(
        "sequence", title=f"{job.short} {job.kit} {job.corner} delay and transition of {role.output}",
        models=str(kit.fet_models()), section=header["model_section"], netlist=netlist_file, temp=f"{header.temperature:g}",
        vdd=f"{vdd:g}", sources=static, instance=decks.instance(cell["name"], ports), output_node=decks.node(role.output),
        load=decks.number(points[0][3] * header.load_unit), body="\n\n".join(blocks))
    return text, points, settings(job)


def worst_of(states):
    """The slowest delay and the longest transition over the side states, as (delay, transition) pairs."""
    if not states:
        raise plan.PlanError("no side state was measured")
    return max(delay for delay, _ in states), max(transition for _, transition in states)


def rows(job, header, output, points, cell=None):
    """result.csv rows: each figure's delay and transition in library time units, the worst of its side states."""
    cell = cell or plan.read_json(plan.kit_cell_path(job.kit, job.corner, job.cell))
    role = plan.role(cell)
    events, data = schedule(role)
    slews = grid(cell, role)[0]
    fast_ps = header.ramp(min(slews), "rise") / 1e-12
    lines = output.of("delay")
    if len(lines) != len(points):
        raise plan.PlanError(f"{job.label()}: {len(lines)} delay lines for {len(points)} points")
    unit = header.time_unit / 1e-12
    rows = []
    for fields, (i, j, slew, load) in zip(lines, points):
        if (int(fields[0]), int(fields[1])) != (i, j):
            raise plan.PlanError(f"{job.label()}: point {fields[0]} {fields[1]} out of order")
        values = [float(value) for value in fields[2:]]
        ramps = event_ramps(header, events, slew, fast_ps)
        starts, stop, _ = timeline(role, events, data, ramps, load * header.load_unit / 1e-12)
        found, position = {}, 0
        level = levels(role, data)
        output_level = start_output(role)
        for index, (event, start, ramp) in enumerate(zip(events, starts, ramps)):
            settled = values[position] / header.vdd
            position += 1
            if event.output is not None:
                output_level = event.output
            if abs(settled - output_level) > SETTLED_FRACTION:
                raise plan.PlanError(f"{job.label()}: at point {i} {j} the output had not settled after edge {index} ({event.pin})")
            if event.measured:
                middle, low, high = (value / 1e-12 for value in values[position:position + 3])
                position += 3
                direction = edge_name(level[event.pin] == 0)
                threshold = header.threshold("input", direction)
                crossing = threshold if direction == "rise" else 1 - threshold
                found.setdefault(event.measured, []).append(((middle - (start + ramp * crossing)) / unit,
                                                             abs(high - low) / header["slew_derate_from_library"] / unit))
            level[event.pin] = event.level
        row = [slew, load]
        for figure in figures(role):
            if figure not in found:
                raise plan.PlanError(f"{job.label()}: the schedule measured no {figure}")
            row += worst_of(found[figure])
        rows.append(row)
    return rows


def columns_for(cell):
    return columns(plan.role(cell))
