"""Input pin capacitance as charge over swing"""

from .. import decks, kit, plan

LEAD_PS = 200.0
WINDOW_PS = 400.0           # after each ramp, for the charge to settle

COLUMNS = ["pin", "rise_capacitance", "fall_capacitance", "capacitance"]
MEASURES = r"q\d+"


def schedule(role):
    """(pin, level) edges that leave the output at its forced level throughout. A latch's data moves while it is
    closed, so that the output stays quiet. A buffer's input rises and falls, and its output follows."""
    if role.storage == "combinational":
        return {role.input: 0}, [(role.input, 1), (role.input, 0)]
    forced = role.forced
    active = 1 if role.clock_edge == "rise" else 0
    data = {pin: (forced if pin == "D" else level) for pin, level in role.data.items()}
    start = {role.clock: 1 - active, role.async_pin: 0, **data}
    events = [(role.async_pin, 1), (role.clock, active), (role.clock, 1 - active)]
    if role.storage == "latch":
        events = [(role.async_pin, 1), (role.clock, active)]
    for pin, level in sorted(data.items()):
        events += [(pin, 1 - level), (pin, level)]
    if role.storage == "latch":
        events += [(role.clock, 1 - active)]
    events += [(role.async_pin, 0), (role.async_pin, 1)]
    return start, events


def render(job, header, cell, netlist_file, ports, points=None):
    role = plan.role(cell)
    start, events = schedule(role)
    slews = [index for arc in cell["arcs"] for table in arc["tables"].values() for index in table["index_1"]]
    ramp = header.ramp(min(slews), "rise") / 1e-12
    vdd = header.vdd
    time, points, level = LEAD_PS, [], dict(start)
    pwl = {pin: [(0.0, value)] for pin, value in start.items()}
    lines = ["tran 1p {stop} 0 1p"]
    for number, (pin, value) in enumerate(events):
        pwl[pin] += [(time, level[pin]), (time + ramp, value)]
        level[pin] = value
        lines.append(f"meas tran q{number} integ i(v{pin.lower()}) from={decks.number(time * 1e-12)} "
                     f"to={decks.number((time + ramp + WINDOW_PS) * 1e-12)}")
        points.append((number, pin, value))
        time += ramp + WINDOW_PS
    lines[0] = lines[0].format(stop=decks.number((time + 10) * 1e-12))
    lines.append("echo \"lirem charge " + " ".join(f"$&q{number}" for number in range(len(events))) + "\"")
    sources = "\n".join(f"v{pin.lower()} {decks.node(pin)} 0 {decks.pwl([(t * 1e-12, value * vdd) for t, value in pwl[pin]])}"
                        for pin in sorted(pwl))
    load = min(index for arc in cell["arcs"] if arc["pin"] == role.output for table in arc["tables"].values() for index in table["index_2"])
    text = decks.render(
        "sequence", title=f"{job.short} {job.kit} {job.corner} input capacitance",
        models=str(kit.fet_models()), section=header["model_section"], netlist=netlist_file, temp=f"{header.temperature:g}",
        vdd=f"{vdd:g}", sources=sources, instance=decks.instance(cell["name"], ports), output_node=decks.node(role.output),
        load=decks.number(load * header.load_unit), body="\n".join(lines))
    return text, points, {"lead_ps": LEAD_PS, "window_ps": WINDOW_PS}


def rows(job, header, output, points):
    lines = output.of("charge")
    if len(lines) != 1 or len(lines[0]) != len(points):
        raise plan.PlanError(f"{job.label()}: expected one charge line with {len(points)} values")
    charges = {}
    for (number, pin, level), value in zip(points, lines[0]):
        farads = abs(float(value)) / header.vdd
        charges.setdefault(pin, {})["rise" if level else "fall"] = farads / header.load_unit
    rows = []
    for pin in sorted(charges):
        if set(charges[pin]) != {"rise", "fall"}:
            raise plan.PlanError(f"{job.label()}: {pin} lacks a rising or falling edge")
        rise, fall = charges[pin]["rise"], charges[pin]["fall"]
        rows.append([pin, rise, fall, (rise + fall) / 2])
    return rows
