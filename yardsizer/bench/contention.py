from yardsizer.bench import common, stimulus
from yardsizer.bench.hysteresis import report

# The ratioed fights are hardest cold and at skewed process
CORNERS = (("fs", 1.08, -40.0), ("sf", 1.08, -40.0))
# An edge has WINDOW ns to switch: five times the locked 1.0 ns bound, so that a late edge is measured and judged
# by the delay row, and an output that has not crossed by then is taken as one that never switches.
WINDOW = 5.0
LOAD = 20.0              # fF on each output
MAX_STEP = 0.005         # ns


def bench(setting):
    names = stimulus.state_holding(setting.netlist)
    jobs, keys = [], []
    for name in names:
        logic = stimulus.cell_logic(name)
        cases = stimulus.product_cases(logic, WINDOW)
        for process, vdd, temp in CORNERS:
            header = common.header(setting.header, process=process, vdd=vdd, temp=temp)
            title = f"{name} contention, {process} {vdd:g} V {temp:g} C, {LOAD:g} fF"
            jobs.append((stimulus.run_cases, (title, header, setting.netlist, name, logic, cases, vdd, LOAD, MAX_STEP,
                                              setting.folder / f"{name}_{process}")))
            keys.append((name, process))
    results = dict(zip(keys, common.run_all(jobs, sizes=[stimulus.weight(arguments[5]) for _, arguments in jobs])))

    merged = []
    for name in names:
        verdict = stimulus.Verdict()
        for process, _, _ in CORNERS:
            found = results[name, process]
            verdict.faults += [f"{process}: {fault}" for fault in found.faults]
            verdict.edges += found.edges
        merged.append(verdict)
    lines = report("contention", names, merged)
    for name, verdict in zip(names, merged):
        worst = {"": verdict.worst()}
        worst.update({f"{process}_": results[name, process].worst() for process, _, _ in CORNERS})
        for prefix, value in worst.items():
            if value is None:
                lines.append(f"{name}: no {prefix.rstrip('_') or 'overall'} worst delay, because an edge did not switch "
                             f"within {WINDOW:g} ns")
            else:
                lines.append(common.figure_line("contention", f"{name}_{prefix}worst_ns", value))
    return lines
