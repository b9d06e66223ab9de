import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tests" / "mutants"

# name, file, line or lines as they stand, as the mutant has them, what the mutant does
MUTANTS = [
    ("template_act_b", "yardsizer/template.py",
        '        ("Act.b", "NMOS Activ to P tie Activ", offset - p_tie_top, rules["Act.b"], ("devices.offset", "ties.height")),\n', "",
        "template.check loses the Act.b bound between the NMOS Activ and the P tie."),
    ("template_psd_b", "yardsizer/template.py",
        '        ("pSD.b", "PMOS pSD to the flipped row\'s", 2 * (height - psd_top), rules["pSD.b"], ("site.height", "psd.top")),\n', "",
        "template.check loses the pSD.b bound between the pSD of two abutted rows."),
    ("template_nw_f", "yardsizer/template.py",
        '        ("NW.f", "NWell to P tie", nwell_bottom - p_tie_top, rules["NW.f"], ("nwell.bottom", "ties.height")),\n', "",
        "template.check loses the NW.f bound between the NWell and the P tie."),
    ("template_m1_a", "yardsizer/template.py",
        '        ("M1.a", "rail width", rail, rules["M1.a"], ("rails.width",)),\n', "",
        "template.check loses the M1.a bound on the rail width."),
    ("template_cnt_b", "yardsizer/template.py",
        '        ("Cnt.b", "tie contact space", get("ties.contact_pitch") - contact, rules["Cnt.b"], ("ties.contact_pitch", "ties.contact_size")),\n', "",
        "template.check loses the Cnt.b bound on the space between tie contacts."),
    ("template_psd_d1", "yardsizer/template.py",
        '        ("pSD.d1", "PMOS pSD to N tie Activ", n_tie_bottom - psd_top, rules["pSD.d1"], ("site.height", "ties.height", "psd.top")),\n', "",
        "template.check loses the pSD.d1 bound between the PMOS pSD and the N tie."),
    ("template_psd_a", "yardsizer/template.py",
        '        ("pSD.a", "P tie pSD height", tie_psd_top - tie_psd_bottom, rules["pSD.a"], ("psd.tie_top", "psd.tie_bottom")),\n', "",
        "template.check loses the pSD.a bound on the height of the P tie's pSD."),
    ("template_psd_c1_one_side", "yardsizer/template.py",
        "min(tie_psd_top - p_tie_top, p_tie_bottom - tie_psd_bottom)", "tie_psd_top - p_tie_top",
        "the pSD.c1 enclosure of the P tie reads its top side only, not the smaller of both."),
    ("template_tie_pitch", "yardsizer/template.py",
        "    if abs(contact_pitch - site_width) > EPSILON:\n", "    if False:\n",
        "template.check no longer holds the tie contact pitch to the site width."),
    ("template_whole_sites", "yardsizer/template.py",
        "    elif abs(column / site_width - round(column / site_width)) > EPSILON:\n", "    elif False:\n",
        "template.check no longer holds the column pitch to whole sites."),
    ("gates_whole_weights", "yardsizer/gates.py",
        "            if not isinstance(weight, int) or weight < 1:\n", "            if weight < 1:\n",
        "a gate takes a weight that is not a whole number."),
    ("draw_narrower_contact", "yardsizer/layout/draw.py",
        "                        height = max(other.device.w, slot.device.w, self.least_activ)\n",
        "                        height = min(other.device.w, slot.device.w, self.least_activ)\n",
        "a contact shared by two devices takes the narrower device's height, not the wider's."),
    ("draw_shorter_column", "yardsizer/layout/draw.py",
        "        return max(slot.device.l for row in ROWS if (slot := self.slots[row].get(column)))\n",
        "        return min(slot.device.l for row in ROWS if (slot := self.slots[row].get(column)))\n",
        "a gate column is spaced by its shorter device, not its longer one."),
    ("draw_longer_poly_link", "yardsizer/layout/draw.py",
        "        line = min(device.l for device in present.values()) / 2\n",
        "        line = max(device.l for device in present.values()) / 2\n",
        "the poly between the rows takes the longer gate's length, not the shorter one's."),
    ("draw_step_on_wider_side", "yardsizer/layout/draw.py",
        '                return edge - side * rules["Gat.d"] if device.w > other.w + 1e-9 else edge\n',
        '                return edge - side * rules["Gat.d"] if device.w < other.w - 1e-9 else edge\n',
        "at an uncontacted junction the Gat.d step goes to the narrower device's Activ, not the wider's."),
    ("draw_step_clearance_flipped", "yardsizer/layout/draw.py",
        "        if device.w < height - 1e-9:\n", "        if device.w > height + 1e-9:\n",
        "the Gat.d clearance beside a contact column is kept for the wider gate, not the narrower one."),
    ("draw_contact_count", "yardsizer/layout/draw.py",
        '            count = int((terminal.height - 2 * rules["Cnt.c"] + rules["Cnt.b"]) / pitch + 1e-6)\n',
        '            count = int((terminal.height - 2 * rules["Cnt.c"]) / pitch + 1e-6)\n',
        "a contact column counts a space after its last contact, so it holds one contact fewer wherever the last one just fits."),
    ("draw_farthest_pin_track", "yardsizer/layout/draw.py",
        "                    options.append((min(abs(x - other) for other in own), x, grow, net.name))\n",
        "                    options.append((max(abs(x - other) for other in own), x, grow, net.name))\n",
        "a pin's Metal2 tracks are ranked by the farthest of its terminals, not the nearest."),
    ("draw_most_bridges_first", "yardsizer/layout/draw.py",
        "            for bridge_count in range(len(candidates) + 1):\n",
        "            for bridge_count in reversed(range(len(candidates) + 1)):\n",
        "the drawing bridges as many nets as it can through their gates, not only where one trunk a net can't route."),
    ("draw_bridge_without_shared_gate", "yardsizer/layout/draw.py",
        '    return sorted(shared & contacted["n"] & contacted["p"])\n',
        '    return sorted(contacted["n"] & contacted["p"])\n',
        "a net that gates no column of both rows may be bridged, though no poly joins its two trunks."),
    ("draw_bridge_pads_apart", "yardsizer/layout/draw.py",
        '        if len(pads) == 2 and gates["n"] == gates["p"] and pads[1] - pads[0] < 2 * cell.pad + rules["Gat.b"] - 1e-9:\n',
        "        if False:\n",
        "two pads of a bridged net on neighbouring tracks keep the notch between them."),
    ("draw_most_trunks_first", "yardsizer/layout/draw.py",
        "    return min(found, key=lambda item: item[:6])\n",
        "    return min(found, key=lambda item: item[1:6])\n",
        "the frame to draw is the narrowest, however many Metal2 trunks it takes."),
    ("draw_metal2_space_short", "yardsizer/layout/draw.py",
        "        return max(across, along) >= self.wire_space - 1e-9\n",
        "        return max(across, along) >= self.wire_space - 0.01\n",
        "a Metal2 trunk may come 0.01 um inside the Metal2 space."),
    ("draw_trunk_over_pin_site", "yardsizer/layout/draw.py",
        "                if all(self.clear(shape, other) for shape in shapes for other in boxes):\n",
        "                if True:\n",
        "a Metal2 trunk may pass over the Metal2 of a pin's via site."),
    ("pins_metal2_ignored", "yardsizer/layout/pins.py",
        "        if crowded(metal2, x, y, via, rules, dbu):\n",
        "        if False:\n",
        "the pin check takes a via site that the cell's own Metal2 crowds."),
    ("cells_least_length", "yardsizer/cells.py",
        '    if size["l"] < least_length - 1e-9:\n', '    if size["l"] < least_length - 0.01:\n',
        "the cell table takes a length up to 0.01 um under the template's min_length."),
    ("cells_unknown_key", "yardsizer/cells.py",
        "        if key not in allowed:\n", "        if key not in allowed and key != \"weights\":\n",
        "the cell table takes a weights key that no style reads."),
    ("block_unused_cell", "yardsizer/block.py",
        "    if unused:\n", "    if False:\n",
        "a row cell of the table with no instance in the block passes."),
    ("block_fill_in_utilisation", "yardsizer/block.py",
        "    placed = sum(sizes[master][0] * sizes[master][1] for master in components.values() if master not in fill_cells)\n",
        "    placed = sum(sizes[master][0] * sizes[master][1] for master in components.values())\n",
        "the block's utilisation counts its fill cells."),
    ("block_first_segment", "yardsizer/block.py",
        "                if last is not None:\n", "                if last is not None and length:\n",
        "the wire length of a net leaves out the first segment of its routing."),
    ("post_ties_ignored", "yardsizer/layout/post.py",
        "    if ties:\n        add_ties(layout, cell, width, template)\n", "    add_ties(layout, cell, width, template)\n",
        "a fill cell gets ties, and draws as the tap does."),
    ("template_psd_side", "yardsizer/template.py",
        '        ("pSD.c", "pSD enclosure of PMOS Activ, sides", get("psd.side_overhang") + rules["Act.b"] / 2, rules["pSD.c"],\n',
        '        ("pSD.c", "pSD enclosure of PMOS Activ, sides", get("psd.side_overhang") + rules["Act.b"], rules["pSD.c"],\n',
        "the pSD.c bound at the side edges counts a whole Act.b of Activ margin, not the half that the drawing keeps."),
    ("cli_failed_build_keeps_views", "yardsizer/cli.py",
        "    except BaseException as error:\n        remove_views([name], out)\n",
        "    except BaseException as error:\n",
        "a cell whose drawing fails keeps its old views in build/."),
    ("cli_views_copies_part", "yardsizer/cli.py",
        "    missing = [built for _, built in libraries + pairs if not (ROOT / built).is_file()]\n",
        "    missing = []\n",
        "yardsizer views copies what it finds and stops at the first missing view."),
    ("characterise_load_past_range", "yardsizer/characterise/kit.py",
        "        if not self.loads[0] <= load <= self.loads[-1]:\n", "        if False:\n",
        "a grid point with a load past the table's range is taken."),
    ("characterise_ramp_is_the_slew", "yardsizer/characterise/kit.py",
        '        return slew * self.thresholds["slew_derate_from_library"] / ((upper - lower) / 100)\n',
        '        return slew * self.thresholds["slew_derate_from_library"]\n',
        "the input ramp runs rail to rail in the slew, not in the slew over the share between the thresholds."),
    ("characterise_fastest_side", "yardsizer/characterise/measure.py",
        "        if value > delays[best]:\n", "        if value < delays[best]:\n",
        "the side state picked is the fastest, not the slowest."),
    ("characterise_unsettled_taken", "yardsizer/characterise/measure.py",
        "    wrong = levels_settled(figures, logic, steps, vdd)\n    if wrong:\n",
        "    wrong = levels_settled(figures, logic, steps, vdd)\n    if False:\n",
        "a run whose outputs did not reach their rails is read as settled."),
    ("characterise_inputs_leak_nothing", "yardsizer/characterise/measure.py",
        '        power -= sum(levels[pin] * vdd * figures[f"i{count}_{deck.node(pin)}"] for pin in logic.pins) / PICO\n', "",
        "a state's leakage leaves out the power of the high inputs' sources."),
    ("characterise_load_charge_kept", "yardsizer/characterise/liberty.py",
        "    return edge.supply_energy - leakage_pw * edge.window * PICO_PER_NANO - charged\n",
        "    return edge.supply_energy - leakage_pw * edge.window * PICO_PER_NANO\n",
        "internal power keeps the energy that the supply put on the load."),
    ("characterise_load_charge_by_v", "yardsizer/characterise/liberty.py",
        "    charged = sum(load * vdd * vdd * swing for _, swing in edge.rising)\n",
        "    charged = sum(load * vdd * swing for _, swing in edge.rising)\n",
        "the load's energy is taken as C V, not C V squared."),
    ("characterise_capacitance_by_charge", "yardsizer/characterise/liberty.py",
        "    return sum(charges) / len(charges) / vdd * 1e12\n", "    return sum(charges) / len(charges) * 1e12\n",
        "pin capacitance is the charge, not the charge over the swing."),
    ("characterise_senses_swapped", "yardsizer/characterise/liberty.py",
        '            found.senses[pin, output] = ("positive_unate" if same == {True} else\n',
        '            found.senses[pin, output] = ("negative_unate" if same == {True} else\n',
        "an arc whose output follows its input is written negative_unate."),
    ("characterise_failed_runs_widen", "yardsizer/characterise/run.py",
        '    return head.startswith("ngspice exited with 0 ") and bool(lines) and all(MISSED.match(line) for line in lines)\n',
        '    return bool(lines) and all(MISSED.match(line) for line in lines)\n',
        "a run that ngspice ended with an error is taken for an output too slow for its window, and tried again."),
]


def diff_of(name, before, after):
    """A unified diff of one file of the tree, for patch -p1."""
    with tempfile.TemporaryDirectory() as folder:
        for side, text in (("a", before), ("b", after)):
            path = Path(folder) / side / name
            path.parent.mkdir(parents=True)
            path.write_text(text)
        return subprocess.run(["diff", "-u", "--label", f"a/{name}", "--label", f"b/{name}", f"a/{name}", f"b/{name}"],
                              cwd=folder, capture_output=True, text=True).stdout


def patch_text(what, name, before, after):
    return f"Deliberate test bug: {what}\nThe unit tests must fail on it. Made by tests/make_mutants.py.\n\n" + diff_of(name, before, after)


def main():
    """Write every patch again, after a change to a line that a mutant touches."""
    for mutant, name, old, new, what in MUTANTS:
        text = (ROOT / name).read_text()
        if text.count(old) != 1:
            raise SystemExit(f"{mutant}: the line it changes is not in {name} exactly once")
        (FOLDER / f"{mutant}.patch").write_text(patch_text(what, name, text, text.replace(old, new)))
    print(f"{len(MUTANTS)} patches in {FOLDER.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
