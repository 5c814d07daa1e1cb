from dataclasses import dataclass

from .arcs import (
    HIGH,
    LOW,
    MAX_TRANSITION_NS,
    MID,
    SLEWS_NS,
    CharacteriseError,
    events,
    liberty_function,
    loads_key,
    sense,
    when,
)

GENERATOR = "python3 -m sera characterise"
EDGES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


@dataclass
class Table:
    index: list  # one list per variable
    values: dict  # grid tuple -> value


def grid(model, output):
    """Grid tuples of an output's tables with the loads that each one simulates."""
    plan = model.plan
    keys = {}
    for i, slew in enumerate(SLEWS_NS):
        for j, load in enumerate(plan.loads[output]):
            if output in plan.related:
                other, second = plan.related[output]
                for k, extra in enumerate(second):
                    keys[(i, j, k)] = (slew, loads_key(plan.loads_at(output, j, extra)))
            else:
                keys[(i, j)] = (slew, loads_key(plan.loads_at(output, j)))
    return keys


def index(model, output):
    found = [list(SLEWS_NS), model.plan.loads[output]]
    if output in model.plan.related:
        found.append(model.plan.related[output][1])
    return found


SENSES = {"positive_unate": True, "negative_unate": False}


def follows(event, edge, timing_sense):
    """Whether an event that moves an output to edge belongs to an arc of this sense."""
    return timing_sense not in SENSES or (event.edge == edge) == SENSES[timing_sense]


def slowest(model, pin, output, edge, timing_sense=None):
    """Delay and slew tables of one arc and edge: at each point the latest of the side states, those of one
    sense where it is given."""
    keys = grid(model, output)
    delay, slew, states = {}, {}, {}
    for position, key in keys.items():
        chosen = None
        for event, points in model.points.items():
            if event.pin != pin or (output, edge) not in event.outputs or not follows(event, edge, timing_sense):
                continue
            point = points.get(key)
            if point is None:
                raise CharacteriseError(f"{model.cell}: no transient at {key} for {event}")
            if chosen is None or point.delays[output] > chosen[1].delays[output]:
                chosen = (event, point)
            slew[position] = max(slew.get(position, 0.0), point.slews[output])
        if chosen is None:
            return None
        delay[position] = chosen[1].delays[output]
        states[position] = chosen[0]
    return Table(index(model, output), delay), Table(index(model, output), slew), states


def energy(model, pin, output, edge):
    """Internal energy of an output edge, the mean of the side states; an event's energy is shared
    among the outputs that it moves."""
    values = {}
    plan = model.plan
    for j, load in enumerate(plan.loads[output]):
        loads = plan.loads_at(output, j)
        for i, slew in enumerate(SLEWS_NS):
            found = [points[(slew, loads_key(loads))].energy / len(event.outputs)
                     for event, points in model.points.items()
                     if event.pin == pin and (output, edge) in event.outputs]
            if not found:
                return None
            values[(i, j)] = sum(found) / len(found)
    return Table([list(SLEWS_NS), plan.loads[output]], values)


def arcs_of(record, pin, output, kind):
    """(timing_sense, side states) of the arcs from pin to output; the side states are empty for a unate arc."""
    if kind != "non_unate":
        return [(kind, ())]
    found = []
    for timing_sense in SENSES:
        states = []
        for event in events(record):
            for name, edge in event.outputs:
                if event.pin == pin and name == output and follows(event, edge, timing_sense) \
                        and event.side not in states:
                    states.append(event.side)
        if not states:
            raise CharacteriseError(f"{record.name}: no side state gives a {timing_sense} arc from {pin} to {output}")
        found.append((timing_sense, sorted(states)))
    return found


# text

def number(value):
    return f"{value:.6g}"


def table_text(name, template, table, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{"]
    for k, points in enumerate(table.index, 1):
        lines.append(f'{pad}  index_{k} ("{", ".join(number(p) for p in points)}");')
    sizes = [len(points) for points in table.index]
    rows = []
    if len(sizes) == 2:
        for i in range(sizes[0]):
            rows.append(", ".join(number(table.values[(i, j)]) for j in range(sizes[1])))
    else:
        for i in range(sizes[0]):
            for j in range(sizes[1]):
                rows.append(", ".join(number(table.values[(i, j, k)]) for k in range(sizes[2])))
    lines.append(f"{pad}  values ( \\")
    lines += [f'{pad}    "{row}"' + (", \\" if n < len(rows) - 1 else " \\") for n, row in enumerate(rows)]
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def cell_text(model):
    record = model.record
    lines = [f"  cell ({model.cell}) {{", f"    area : {number(model.area)};"]
    leakage = model.leakage
    lines.append(f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};")
    for state, value in leakage.items():
        lines += ["    leakage_power () {", f'      when : "{when(dict(state))}";',
                  f"      value : {number(value)};", "    }"]
    pg = {"VDD": "primary_power", "VSS": "primary_ground", "VNW": "nwell", "VPW": "pwell"}
    for name in record.supplies:
        lines += [f"    pg_pin ({name}) {{", f"      pg_type : {pg[name]};", f"      voltage_name : {name};"]
        if name in record.bias:
            lines.append("      physical_connection : device_layer;")
        lines.append("    }")
    bias = " ".join(record.bias)

    for pin in record.inputs:
        cap = model.capacitance[pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f'      related_bias_pin : "{bias}";',
                  f"      capacitance : {number(cap['all'])};",
                  f"      rise_capacitance : {number(cap['rise'])};",
                  f"      rise_capacitance_range ({number(cap['rise_range'][0])}, {number(cap['rise_range'][1])});",
                  f"      fall_capacitance : {number(cap['fall'])};",
                  f"      fall_capacitance_range ({number(cap['fall_range'][0])}, {number(cap['fall_range'][1])});",
                  f"      max_transition : {number(MAX_TRANSITION_NS)};",
                  "    }"]

    for output in record.outputs:
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{liberty_function(record.functions[output])}";',
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f'      related_bias_pin : "{bias}";',
                  f"      max_capacitance : {number(model.max_capacitance[output])};",
                  f"      max_transition : {number(MAX_TRANSITION_NS)};"]
        related = model.plan.related.get(output)
        template = "delay_3d" if related else "delay_2d"
        for pin in record.inputs:
            kind = sense(record, pin, output)
            if kind is None:
                continue
            # a non-unate arc is written as one arc of each sense, each under the side states that give it,
            # because opensta reads a non-unate table for either input edge
            for timing_sense, states in arcs_of(record, pin, output, kind):
                lines += ["      timing () {", f'        related_pin : "{pin}";']
                if related:
                    lines.append(f'        related_output_pin : "{related[0]}";')
                lines += [f"        timing_sense : {timing_sense};", "        timing_type : combinational;"]
                if states:
                    lines.append(f'        when : "{" | ".join(when(dict(side)) for side in states)}";')
                for edge, (delay_name, slew_name) in EDGES.items():
                    found = slowest(model, pin, output, edge, timing_sense if states else None)
                    if found is None:
                        continue
                    delay, slew, _ = found
                    lines += table_text(delay_name, template, delay, 8)
                    lines += table_text(slew_name, template, slew, 8)
                lines.append("      }")
        for pin in record.inputs:
            powers = {edge: energy(model, pin, output, edge) for edge in EDGES}
            if not any(powers.values()):
                continue
            lines += ["      internal_power () {", f'        related_pin : "{pin}";']
            for edge, table in powers.items():
                if table is not None:
                    lines += table_text(f"{edge}_power", "energy_2d", table, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(path, corner, models):
    name = f"sera_{corner.name}"
    lines = [f"/* generated by {GENERATOR}; do not edit */",
             f"library ({name}) {{",
             "  technology (cmos);",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1, pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";']
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {MID * 100:g};", f"  output_threshold_pct_{edge} : {MID * 100:g};",
                  f"  slew_lower_threshold_pct_{edge} : {LOW * 100:g};",
                  f"  slew_upper_threshold_pct_{edge} : {HIGH * 100:g};"]
    lines += ["  slew_derate_from_library : 1;",
              f"  default_max_transition : {number(MAX_TRANSITION_NS)};",
              "  nom_process : 1;",
              f"  nom_temperature : {corner.temp:g};",
              f"  nom_voltage : {corner.vdd:g};",
              f"  operating_conditions ({corner.name}) {{",
              "    process : 1;", f"    temperature : {corner.temp:g};", f"    voltage : {corner.vdd:g};", "  }",
              f"  default_operating_conditions : {corner.name};",
              f"  voltage_map (VDD, {corner.vdd:g});", "  voltage_map (VSS, 0);",
              f"  voltage_map (VNW, {corner.vdd:g});", "  voltage_map (VPW, 0);",
              "  lu_table_template (delay_2d) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", "  }",
              "  lu_table_template (delay_3d) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              "    variable_3 : related_out_total_output_net_capacitance;", "  }",
              "  power_lut_template (energy_2d) {", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;", "  }"]
    for model in models:
        lines += cell_text(model)
    lines += ["}", ""]
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text("\n".join(lines))
    temporary.replace(path)
