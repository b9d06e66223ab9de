from yardsizer.bench import common, stimulus

# An edge that switches the output has SWITCH ns to do so: more than three times the slowest fault-free edge at
# 20 fF over the 20 corners of the review sweeps (0.77 ns). The last partial edge before a reset is held HOLD ns.
SWITCH = 3.0
HOLD = 10.0
LOAD = 20.0              # fF on each output
# Largest time step (ns). Against 5 ps it moved no crossing of ys_thand0_1's 42 cases at ss, 1.08 V, -40 C by more
# than 4 ps, and it takes a quarter of the time.
MAX_STEP = 0.020


def bench(setting):
    header = common.header(setting.header)
    names = stimulus.state_holding(setting.netlist)
    jobs = []
    for name in names:
        logic = stimulus.cell_logic(name)
        cases = stimulus.hysteresis_cases(logic, SWITCH, HOLD)
        title = f"{name} hysteresis, {setting.corner} at {setting.temp:g} C, {LOAD:g} fF"
        jobs.append((stimulus.run_cases, (title, header, setting.netlist, name, logic, cases, setting.vdd, LOAD,
                                          MAX_STEP, setting.folder / name)))
    verdicts = common.run_all(jobs, sizes=[stimulus.weight(arguments[5]) for _, arguments in jobs])
    return report("hysteresis", names, verdicts)


def report(bench_name, names, verdicts):
    """Pass figure and worst set and reset delays of each cell, with a line for each fault."""
    lines = []
    for name, verdict in zip(names, verdicts):
        lines += [f"{name}: {fault}" for fault in verdict.faults]
        lines.append(common.figure_line(bench_name, f"{name}_pass", 1.0 if verdict.passed else 0.0))
        for direction in ("set", "reset"):
            worst = verdict.worst(direction)
            if worst is None:
                lines.append(f"{name}: no worst {direction} delay, because an edge did not switch")
                continue
            lines.append(common.figure_line(bench_name, f"{name}_{direction}_ns", worst))
    return lines
