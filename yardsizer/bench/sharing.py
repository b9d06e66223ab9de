from yardsizer.bench import common, hysteresis, stimulus

# Corners of the charge-sharing probe that the signoff corners leave out: ff traps the most charge in the reset
# stack, and the skewed corners weaken the keeper's side of each fight.
CORNERS = (("ff", 1.32, -40.0), ("fs", 1.08, -40.0), ("sf", 1.08, -40.0))


def bench(setting):
    names = stimulus.state_holding(setting.netlist)
    jobs, keys = [], []
    for name in names:
        logic = stimulus.cell_logic(name)
        cases = stimulus.hysteresis_cases(logic, hysteresis.SWITCH, hysteresis.HOLD)
        for process, vdd, temp in CORNERS:
            header = common.header(setting.header, process=process, vdd=vdd, temp=temp)
            title = f"{name} charge sharing, {process} {vdd:g} V {temp:g} C, {hysteresis.LOAD:g} fF"
            jobs.append((stimulus.run_cases, (title, header, setting.netlist, name, logic, cases, vdd, hysteresis.LOAD,
                                              hysteresis.MAX_STEP, setting.folder / f"{name}_{process}")))
            keys.append((name, process))
    results = dict(zip(keys, common.run_all(jobs, sizes=[stimulus.weight(arguments[5]) for _, arguments in jobs])))

    lines = []
    for name in names:
        for process, _, _ in CORNERS:
            found = results[name, process]
            lines += [f"{name}: {process}: {fault}" for fault in found.faults]
            lines.append(common.figure_line("sharing", f"{name}_{process}_pass", 1.0 if found.passed else 0.0))
        passed = all(results[name, process].passed for process, _, _ in CORNERS)
        lines.append(common.figure_line("sharing", f"{name}_pass", 1.0 if passed else 0.0))
    return lines
