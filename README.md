# yardsizer

yardsizer sizes and lays out Null Convention Logic threshold gates with hysteresis as standard cells for IHP SG13G2, and proves them after extraction. Each cell starts as an entry in tech/cells.toml (gate, style, device sizes, placement). From it we write the transistor schematic, let lclayout place the devices, draw and route the layout from that placement, finish it with ties, wells and pin labels, and write the LEF abstract and the Verilog model. The gate functions come from Table 1 of the NCL paper (Implementation of Semi-Static and Differential Null Convention Logic Gates Using CNTFET Technology), and the semi-static and differential styles from its Section 2.

## Set-up

PDK_ROOT must name the folder that holds the kit (the one with ihp-sg13g2 in it), because the build reads the kit's rule values from its KLayout rule file there. Then, on a fresh machine, from the project's root:

```
make        # builds and characterises every cell, routes the block, then runs signoff run signoff/yardsizer.toml
make test   # the tests
```

The first `make` makes a Python 3.11 venv in .venv and installs the packages that pyproject.toml lists, quietly, in about a minute (62 s in the venv step of the clean-clone CI run at commit b161584): lclayout 0.0.18, the klayout module 0.29.12 and pytest. We pin that klayout because lclayout 0.0.18 stopped in its notch filling with 0.30.12 in the probe recorded in the plan. yardsizer itself is not installed. Make runs it from the tree as `.venv/bin/python -m yardsizer`, with the tree on PYTHONPATH, and so can you.

`make characterise` writes the Liberty of both corners into build/lib (see Characterisation below). `make block` routes the block of every row cell (see Routed block below), and `make block-picture` draws it into doc/block.png. `make views` copies the built Liberty, schematics, LEF, Verilog and lclayout technology file over the committed ones after a change. It copies the Liberty first and builds again, so that the committed Verilog takes its delays from the committed Liberty. `make place CELL=ys_inv_1` lets lclayout place a cell afresh and stores the placement in tech/placement. `make placements` places every cell again and fails when a placement differs from the stored one, and `make generality` draws the gates of tech/generality.toml and runs drc and lvs on them. `make keeper` runs the keeper sizing loop (see Keeper sizing loop below). Its plot needs matplotlib 3.11.2, which it installs into the venv from the `study` extra of pyproject.toml; CI does not install it.

An input that the tool can't use stops it with one line that names the file, the cell and the key, and exit status 1. This holds for the cell table, the template (checked against the kit's rules on every build), PDK_ROOT and cell names. A cell's views are written to build/.stage and moved into build/ together once all are written. A cell that fails loses every view in build/, so no check can pass on views that the present source can't build. `yardsizer views` copies all the views or none.

The project needs these tools on PATH: `signoff` (the sign-off command of this machine), ngspice, Magic, Netgen, KLayout, OpenROAD, Icarus Verilog and `setarch` (util-linux). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Today the run ends in `SIGNOFF OPEN`, and every open item is a row of signoff/pending with its reason. That file also lists every cell, fault, study and block of the requirements that is not built yet.

lctime is not served by the package registry, so characterisation is our own ngspice runs on the netlists that `signoff extract` writes.

## Template

| item | value |
|---|---|
| site | `ys_site`, 0.48 x 5.04 um (12 tracks of 0.42 um), CORE, symmetry Y |
| rails | Metal1, 0.44 um, centred on y = 0 (VSS) and y = 5.04 (VDD) |
| ties | Activ 0.30 um high under both rails, full width, one contact a site |
| tracks | Metal1 and Metal3 horizontal at 0.42 um from y = 0, Metal2 vertical at 0.48 um from x = 0 |
| devices | sg13_lv_nmos from 0.48 to 2.04 um, sg13_lv_pmos from 2.66 to 4.56 um |
| NWell | y = 2.35 to 5.43 um, 0.24 um past each side |
| pSD | y = 2.35 to 4.86 um over the PMOS, 0.075 um past each side, and -0.18 to 0.18 um over the P tie, 0.07 um past each side |

tech/template.toml holds these numbers. The kit's rule values are read from its KLayout rule file under $PDK_ROOT, and tests/test_template.py holds every edge to them.

## Cells

| cell | function | placement | width (um) | area (um2) | Metal2 (um2) |
|---|---|---|---|---|---|
| ys_th22_1 | semi-static TH22, set AB, reset PMOS 1.90 um, inverter 1.11/1.68 um, keeper NMOS 0.15/0.43 um, keeper PMOS 0.15 um | lclayout | 3.36 | 16.93 | 0 |
| ys_th23w2_1 | semi-static TH23w2, set A + BC with A's NMOS at 0.60 um, reset PMOS C, B, A from VDD at 1.90, 1.90 and 1.00 um, keeper NMOS 0.15/0.43 um, keeper PMOS 0.15 um | lclayout | 3.84 | 19.35 | 0 |
| ys_th23_1 | semi-static TH23, set AB + AC + BC, reset PMOS 1.50 um, keeper NMOS 0.15/0.63 um, keeper PMOS 0.15 um | lclayout | 5.76 | 29.03 | 1.340 |
| ys_th33_1 | semi-static TH33, set ABC, keeper NMOS 0.15/0.58 um | lclayout | 3.84 | 19.35 | 0 |
| ys_thand0_1 | semi-static THand0, set AB + BC + AD, reset PMOS 1.25 um, keeper NMOS 0.15/0.58 um | lclayout | 5.76 | 29.03 | 3.287 |
| ys_th22d_1 | differential TH22, set AB, reset A_N B_N, outputs Z and Z_N | lclayout | 4.32 | 21.77 | 0 |
| ys_inv_1 | inverter | lclayout | 1.44 | 7.26 | 0 |
| ys_tap_1 | ties only | none | 0.48 | 2.42 | 0 |
| ys_fill_1 | rails, NWell and pSD | none | 0.48 | 2.42 | 0 |
| ys_fill_2 | rails, NWell and pSD | none | 0.96 | 4.84 | 0 |

ys_th22_1 takes seven sites. Six sites (2.88 um) is the floor of its devices at the kit's spacings, but draw.py keeps room for a poly contact pad beside each neighbouring gate (0.395 um between the A and B gates rather than 0.31), and B's pin needs a Metal2 track of its own, so B's gate column moves onto x = 0.96 um. Widths come from `yardsizer build` and areas are the lvs figures of `signoff run signoff/yardsizer.toml` on the same build, both in the clean-clone CI run at commit b462a8c, for the fill cells at commit 87247e6, and for ys_th23_1, ys_th33_1 and ys_thand0_1 at commit 3ca4bed, whose build also gave the Metal2 area of each cell: the area of its Metal2 trunks (see Layout). Every cell is drawn by draw.py. The sizes of ys_th22_1 and ys_th23_1 are the keeper loop's choice (see Keeper sizing loop), and their widths and Metal2 areas come from the build at commit 187bea3. ys_th23w2_1 starts from the loop's choice and is sized for the cycle of A alone (see Kit comparison). Its width and Metal2 area come from the build at commit c79b728 and its area from the clean-clone CI run at commit 823adf0. Unless a row says otherwise, a semi-static cell has 0.74 um set NMOS, a 1.12 um reset stack, a 0.74/1.12 um output inverter and a 0.30 um keeper PMOS. A semi-static entry may also order its reset stack from VDD to Y (`reset_order`) and give the devices on one input sizes of their own (`set_nmos_by_input`, `reset_pmos_by_input`), and ys_th23w2_1 uses all three. The sizes of ys_th33_1 and ys_thand0_1 come from a probe for any semi-static cell (tests/cases/semi_static_contention_probe.py), whose fights are the reset through the whole PMOS stack and a set through each of the gate's set products, each against the keeper with Z held, at fs and sf, 1.08 V, -40 C; tech/cells.toml gives their margins. In local runs of that probe on the sources of commit 3ca4bed, the least margin is 293 mV for ys_th33_1 (set through three NMOS at sf) and 217 mV for ys_thand0_1 (reset through four PMOS at fs). ys_thand0_1's reset stack is 1.25 um, the widest that leaves the channel five tracks: 1.50 um would win by 307 mV, but on four tracks draw.py finds no routing for lclayout's placement.

The fill cells carry the template's NWell and pSD, so that any gap that they fill keeps NW.b and pSD.k, but no ties. Every other cell carries its own, and a fill with ties would be ys_tap_1 again. Their LEF class is CORE SPACER, as for the kit's fill cells. Like the tap, they have no logic, and signoff runs a stated bench on them in its place (benches/fill.sp, the current from VDD to VSS of each, at most 1 nA).

### Differential TH22

ys_th22d_1 holds its state in a pair of cross-coupled inverters between Z and Z_N. The set network (A and B in series, 1.00 um NMOS) pulls Z_N low, and the reset network (A_N and B_N in series, 1.00 um NMOS) pulls Z low. Every input comes with its complement, so the two networks are never on together, and signoff's logic check drives it with `legal = "(A ^ A_N) & (B ^ B_N)"`. Its Verilog model takes all four inputs and gives x where both networks would be on.

| pin | direction | function |
|---|---|---|
| A, B | input | true rails, set when both are high |
| A_N, B_N | input | complement rails, reset when both are high |
| Z | output | stored state |
| Z_N | output | complement of Z |
| VDD, VSS | supply | |

The networks must overcome the pair's PMOS, which is hardest cold and at skewed process. The sizes come from a pre-layout probe (tests/cases/th22d_contention_probe.py) at tt, fs and sf, 1.08 V, -40 C. Two-high stacks at the 0.30 um starting width never set the cell at tt or sf, and tech/cells.toml gives the margins of the chosen sizes. A rising output is driven by a 0.30 um PMOS of the pair alone, so it is about four times slower than a falling one. On the extracted cell at tt, 1.2 V and 25 C with 5 fF on each output, Z_N falls 48 to 51 ps and Z rises 202 to 204 ps after the second input rises, and Z falls 46 to 48 ps and Z_N rises 205 to 208 ps after the second input falls. These come from tests/cases/th22d_transient.sp (run by tests/test_extracted.py) on the extraction of the clean-clone CI run at commit b462a8c.

## Layout

lclayout places every cell with devices. Its placement, the order and orientation of the devices in each row, is stored in tech/placement/NAME.json and used by every build, so a build runs no lclayout. lclayout 0.0.18 picks between Euler tours of equal cost by set order, and on Python 3.11 that order follows the address of None, so two placements of the TH23 alternated from run to run. It therefore runs with `PYTHONHASHSEED=0` under `setarch --addr-no-randomize`. Six runs of `yardsizer place --table tech/generality.toml ys_th23_g` in that setting gave one placement, and `make placements` in CI places every cell again.

draw.py draws and routes every cell from its schematic and that placement. There is no code for a particular gate. We don't use lclayout's own routed layout, for these measured reasons:
- its Metal1 routing differed between runs with one stored placement (two variants in nine runs of a TH23w2), so a rebuilt LEF would differ at random;
- it broke Gat.d beside the 0.58 um keeper gate of ys_th22_1, because it gives every device the same diffusion length;
- it puts one contact on each diffusion;
- its 0.26 um pin pads can't hold a Via1 with the V1.c1 enclosure;
- on a 1.0 um keeper gate its own LVS failed.

draw.py places the gate columns at the kit's least spacings and draws each device at the schematic's W and L. A device narrower than a contact's Activ gets a dogbone diffusion, and the wider Activ steps back Gat.d from a narrower gate. Every diffusion position gets as many contacts as fit. Nets between the rows are routed on Metal1, each as one horizontal trunk on a channel track with straps from the contacts, and each signal pin holds a Via1 on its own Metal2 track (x = 0.48k um). When a pin can't reach a free track, its gate column moves onto the next one. Where one trunk a net can't route, because a net joins the two rows between the contacts of another, a net whose own gate runs through both rows takes two trunks instead, one for each row's contacts, joined through that gate's poly. ys_th22d_1 needs this: Z's contacts meet in the middle of the cell, while Z_N runs from its left end to its right. The drawing tries the fewest such bridges first, so cells that route without one are drawn as before.

One Metal1 layer can't route every placement: contacts of two nets that alternate along a row (ns1, Y, ns1, Y in the N row of TH23 and THand0), or a net whose trunk would pass over both an N-row and a P-row strap of another. The router then puts a net's trunk on Metal2. Each of the net's straps and gate pads ends on a short Metal1 landing with a Via1, each landing takes its channel track independently of the others, and a horizontal Metal2 trunk joins them, with a vertical Metal2 drop to each landing on another track. The trunk may also run over the rows, where no pin has a via site, but keeps the Metal2 space from a band as wide as each rail, where the block's supply vias land. The trunk and the Metal2 of every Via1 keep the Metal2 space (Mn.b) from the Metal2 of a Via1 at each pin's via site, taken in both orientations, so a block's router still reaches every pin; lef.py writes the trunk as an obstruction on Metal2. The kit's rule file gives Metal2 as its Mn rules, but no Metal2 endcap round Via1; its Vn.c1 (Metal(n) round Via(n), 0.05 um, the value that the kit's full rule deck gives M2.c1 and the technology LEF gives Via1's enclosure above) stands in. Only a net inside the cell, neither a pin nor a supply, may take a Metal2 trunk. The search tries Metal1 alone first, then one Metal2 trunk, then two (at most), and among frames with the fewest trunks takes the narrowest, then the one with the least Metal2. So every cell that routed on Metal1 is drawn as before: builds of commit c6d46b2 and of commit 3ca4bed gave the same GDS byte for byte for every cell of the library before it (ys_th22_1, ys_th23w2_1, ys_th22d_1, ys_inv_1, ys_tap_1 and both fills) and for the four generality gates that drew then, and tests/test_draw.py builds those library cells and compares their LEF, schematics and Verilog with the committed ones. ys_th23_1 takes one Metal2 trunk (ns1), and ys_thand0_1 two (Y and ns1). `yardsizer build` prints each cell's Metal2 area. The search for track assignments strikes, with each net's track, the tracks it rules out for the nets still to come, and where the nets can't take tracks even with each trunk as short as its own stubs and pads allow, no choice of pin tracks is tried; a Metal1-only search that fails on ys_th23_1 took 0.07 s in a local run of draw.plan on the sources of commit 3ca4bed, against the 6 s that the plan's review measured before this cut. Where no frame routes at the least column spacings, with or without relaxing them for pads beside contact columns, the frame may also spread neighbouring gate columns so that two poly pads fit abreast; ys_thand0_1 needs this. The pin check (yardsizer/layout/pins.py) runs in every build and fails it when a pin can't hold such a via clear of the cell's own Metal2. A device wider than one finger of the template (1.56 um NMOS, 1.90 um PMOS) is split into equal parallel fingers.

Where lclayout can't place a cell, draw.py finds its own order (an Euler path through each row, with a break where none exists), and the cell table says `placement = "euler"` with the reason.

### Generality run

tech/generality.toml holds gates that are not library cells, drawn by the same path. `make generality` runs `signoff run signoff/generality.toml --only drc,lvs` on them. In the clean-clone CI run at commit 3ca4bed:

| cell | placement | width (um) | Metal2 (um2) | result |
|---|---|---|---|---|
| ys_th23_g (TH23) | lclayout | 5.76 | 0.382 (ns1) | drc and lvs pass |
| ys_th33_g (TH33) | lclayout | 3.84 | 0 | drc and lvs pass |
| ys_thand0_g (THand0) | lclayout | 5.76 | 3.281 (Y, ns1) | drc and lvs pass |
| ys_th34w2_g (TH34w2, the adder's sum gate) | lclayout | 7.20 | 3.607 (Y, ns1) | drc and lvs pass |
| ys_th34w2d_g (differential TH34w2) | lclayout | 8.64 | 0.556 (ns1) | drc and lvs pass |
| ys_th12_g (TH12, the adder's completion gate) | lclayout | 3.84 | 0 | drc and lvs pass |
| ys_th22_kl013 (keeper 0.15/0.13 um) | lclayout | 3.36 | 0 | drc and lvs pass |
| ys_th22_kl058 (keeper 0.15/0.58 um) | lclayout | 3.36 | 0 | drc and lvs pass |
| ys_th22_kl100 (keeper 0.15/1.0 um) | Euler | 3.84 | 0 | drc and lvs pass |

The semi-static gates have ys_th22_1's sizes (keeper NMOS 0.30/0.58 um, reset PMOS 1.12 um) and the differential one ys_th22d_1's. No contention probe has judged these sizes on these gates, and the run shows only that they draw. The generality build runs with `--keep-going`, which leaves a cell that can't be drawn out of build/generality, with its layout, LEF and Verilog, but keeps the schematic just written from the table, because signoff's LVS of each cell reads the schematics of the whole set; signoff then reports the missing cell.

## Characterisation

`make characterise` runs `signoff extract` on every cell and then `yardsizer characterise`, which writes build/lib/ys_typ_1p20V_25C.lib and build/lib/ys_slow_1p08V_125C.lib, one file for each corner of the locked limits. The code is in yardsizer/characterise. Each cell with logic is simulated in ngspice on its extracted netlist, build/extracted/NAME.spice, with the kit's models of the corner (`mos_tt` or `mos_ss` of cornerMOSlv.lib), each run in its own folder under build/characterise with one thread, two runs at once (`WORKERS=2`).

| item | choice |
|---|---|
| grid | 5 input slews by 5 loads, taken from the index of the kit's sg13g2_inv_1 tables at the same corner, both ends kept: 0.0186, 0.174, 0.3294, 0.6408 and 2.5074 ns by 0.001, 0.039, 0.0648, 0.108 and 0.3 pF. A point past that range is refused |
| thresholds | read from the kit's Liberty: delays at 50 %, slews from 20 to 80 %, slew derate 1 |
| input | a straight ramp from rail to rail, 1/0.6 of the slew long; a complement input (ys_th22d_1) moves with its true rail, the other way |
| time step | at most 5 ps for slews up to 0.1 ns and 10 ps above; gear integration, reltol 1e-4, abstol 1e-14 A |
| side states | every side state that the reference model lists for each arc, at every grid point. The tables carry no `when`, so each entry, delay and slew alike, is that of the edge of the slowest state at its own point, by its largest output delay. ys_th23w2_1's A rise has three side states (B C = 00, 01 or 10), each input of ys_th23_1 rises into two, and those of ys_thand0_1 into two to four; every fall has one |
| sequence | one transient a grid point, with single-input edges that the reference model plans: into each side state of each arc, then the arc's edge. Each edge has a window of its ramp and 2 ns plus 30 ns a pF of load (0.5 ns where no output moves). At the end of every window every output must lie within 2 % of the supply of the rail that the reference gives; if not, the run is made again with windows twice as long, three tries in all, and then the characterisation fails |
| delay and slew | from the measured edges, by ngspice `meas` |
| internal power | the energy from VDD over the edge's window, less the leakage of the state it ends in and less C VDD dV for each output that rises, where dV is the swing that its load really made; written under the first output, rise and fall by that output's edge |
| pin capacitance | charge from the pin's own source over its swing, the mean over the pin's edges in the slowest side states at the middle grid point |
| leakage | a walk through every state that the cell can hold, each held for 100 us, the mean power from every source (VDD and each high input) over the last 25 us. Nodes between off devices settle over microseconds: in a probe of VDD's power at typ_1p20V_25C, not kept in the tree, ys_th22_1 with A low and B high gave 2072 pW after a 20 ns hold and 193.6 pW after 20 and 100 us |

Each output of ys_th22d_1 carries the grid's load. A rising output waits for the other output to fall, so a heavier load on the other output makes it later than the table.

An empty or garbled ngspice log, a measure with no value, an ngspice error or an output that did not settle fails the command. Each state-holding cell has one statetable on an internal node IQ, with a row for every input vector (H for a set, L for a reset, N to hold, and X where both networks of ys_th22d_1 would be on); Z has `function : "IQ"` and Z_N has `state_function : "!IQ"`, because signoff does not read `inverted_output`. Tables hold delay and slew, and rise and fall internal power for each input pin, with pin capacitance and leakage for each state. ys_tap_1, ys_fill_1 and ys_fill_2 appear with their area, `dont_touch` and `dont_use`, and the fill cells with `is_filler_cell`, as the kit's fill cells do. The Verilog models' `specify` delays are the middle entries (0.3294 ns, 0.0648 pF) of the typical corner's delay tables; `yardsizer build` reads them from lib/ys_typ_1p20V_25C.lib and says so for any cell with logic that the file does not hold yet.

In the clean-clone CI run at commit a66abbe, which runs every side state at every grid point, the characterise step took 629 s on two workers: 14 leakage runs, then 350 grid runs, 620.8 s in all by the command's own clock. In the clean-clone CI run at commit 3ca4bed, with ys_th23_1, ys_th33_1 and ys_thand0_1 added, the characterise step took 356 s on two workers: 28 side-state and leakage runs in 29.2 s, then 350 grid runs, 350.6 s in all by the command's own clock. signoff passed liberty (103 items), arcs (324) and logic (36) at both corners, and rebuilt found the Liberty that CI had just written equal to the committed one. For the three new cells, against signoff's own ngspice runs, the worst delay or slew error by share was 1.21 % (ys_th23_1, slew of Z falling from B at typ_1p20V_25C, input slew 0.174 ns, load 1 fF, 52.02 against 51.4 ps), the worst in ps 11 ps (0.55 %, ys_th33_1, slew of Z rising from A at slow_1p08V_125C, 0.174 ns, 0.3 pF, 1983 against 1994 ps), pin capacitance lay within 1.03 of signoff's range (ys_th23_1's C at typ_1p20V_25C, 5.139 fF against 3.507 to 5.023 fF), rise plus fall energy within 1.07 (ys_thand0_1 from B at slow_1p08V_125C, 28.31 against 26.49 fJ) and leakage within 1.02 (ys_th23_1 with A and C high and Z high, at typ_1p20V_25C, 225.0 against 227.9 pW). The earlier run below covers the first four cells.

In the clean-clone CI run at commit 4937f2a, with the first four cells, the characterise step took 165 s on two workers: 16 side-state and leakage runs in 7.6 s, then 200 grid runs, 161.6 s in all by the command's own clock. That is within the quarter of the plan's 14 minutes for the full library that four cells at two corners should take. In the same run signoff passed liberty (70 items), arcs (194) and logic (24) at both corners, and rebuilt found the Liberty that CI had just written equal to the committed one. Against signoff's own ngspice runs:

| figure | worst in that run | signoff's bound |
|---|---|---|
| delay or slew, by share | 3.57 %: ys_th23w2_1, slew of Z rising from B at typ_1p20V_25C, input slew 0.6408 ns, load 1 fF, 46.07 against 44.48 ps (1.59 ps) | 5 % or 2 ps |
| delay or slew, in ps | 12 ps (0.13 %): ys_th22d_1, Z_N rising from A_N at slow_1p08V_125C, input slew 0.6408 ns, load 0.3 pF, 9111 against 9123 ps | 5 % or 2 ps |
| pin capacitance | 1.11: ys_th22d_1's A_N at typ_1p20V_25C, 1.788 against 1.985 fF | 1.35 |
| rise plus fall energy | 1.07: ys_inv_1 at typ_1p20V_25C, 3.408 against 3.661 fJ | 1.35 |
| leakage | 1.01: ys_th22d_1 with A and B high and Z high, at typ_1p20V_25C, 106.0 against 106.9 pW | 1.35 |

tests/test_second_opinions.py holds each other kind of figure to a hand calculation or a run of its own, at the typical corner, with bounds that a factor of 2 or a swapped edge breaks. Its figures, from `pytest -s` in the clone of that CI run for ys_inv_1, and from a local `pytest -s` at commit 9b27e96 for ys_th22_1 at the keeper loop's sizes:

| figure | Liberty or characteriser | second opinion | bound |
|---|---|---|---|
| ys_inv_1, capacitance of A | 3.187 fF | 4.142 fF by hand: each channel's Cox W (L less both overlaps) (1 - Vt/VDD) with Vt = VDD/3, each overlap at full oxide capacitance three times (once at the source, twice at the drain that swings the other way), the extracted wires to the rails once and to Y twice | ratio within 1/1.41 and 1.41; it is 0.77, low because the model depletes the overlaps |
| ys_inv_1, supply energy as Y rises into 0.3 pF | 436.3 fJ | C V2 of the load, 432.0 fJ | 1.0 to 1.1 of C V2; as Y falls the supply gives -0.07 fJ, under 5 % of C V2 |
| ys_th22_1, internal power from A at the middle point | rise 17.65 fJ, fall 22.91 fJ | 17.58 and 23.03 fJ from the supply charge of a run of its own (tests/cases/th22_internal_power.sp) | 10 %, and the two edges more than 20 % apart, twice the tolerance |
| ys_th22_1, leakage with A high, B low, Z high | 214.4 pW | 214.4 pW at a DC operating point (tests/cases/th22_leakage_op.sp) | 10 % |

The Verilog delays, in ns at 0.3294 ns and 0.0648 pF at typ_1p20V_25C, rise then fall of the output:

| cell | arcs |
|---|---|
| ys_inv_1 | A to Y 0.332, 0.301 |
| ys_th22_1 | A to Z 0.350, 0.284; B to Z 0.369, 0.301 |
| ys_th23w2_1 | A to Z 0.405, 0.485; B to Z 0.431, 0.441; C to Z 0.440, 0.432 |
| ys_th23_1 | A to Z 0.440, 0.424; B to Z 0.454, 0.447; C to Z 0.464, 0.458 |
| ys_th33_1 | A to Z 0.495, 0.468; B to Z 0.519, 0.495; C to Z 0.528, 0.503 |
| ys_thand0_1 | A to Z 0.474, 0.584; B to Z 0.488, 0.601; C to Z 0.494, 0.609; D to Z 0.477, 0.609 |
| ys_th22d_1 | A to Z 1.368, 0.376; B to Z 1.383, 0.387; Z_N alike (1.371, 0.379 from A); the complements give the same figures, with the sense turned |

ys_th22d_1's Z and Z_N rise slowly: a network pulls one output low through 1.00 um NMOS, and the other rises only through its 0.30 um cross-coupled PMOS, so a rise takes 3.6 times as long as a fall at the middle point and 9.1 ns into 0.3 pF at slow_1p08V_125C with a 0.6408 ns input slew. The tables say so as measured; no sizing was changed here.

## Benches

signoff runs five benches of our own as commands, `yardsizer bench hysteresis`, `sharing`, `contention`, `kit` and `upset` (yardsizer/bench), each on the netlists that signoff extracts and hands to it. A bench writes its decks from the reference model, runs ngspice with one thread a run and two runs at once, and prints the figures that the locked rows name. An ngspice error, a figure missing from the log, an unparsed one or a netlist without the cell stops the bench with exit status 1, which signoff takes as a failed run.

### Hysteresis

Each state-holding cell gets one transient at the corner and temperature that signoff sets (typ_1p20V_25C and slow_1p08V_125C, each at -40 C and 125 C), with an instance of the cell for each case, its own input sources and 20 fF on each output. Every input edge takes 20 ps.

| case | starts with | then |
|---|---|---|
| Z = 1, one for each order of the inputs | every input low | all inputs rise at once (a set), then fall one at a time in that order; the edge before the last is held 10 ns |
| Z = 0, one for each order of the inputs up to the input that sets the gate | every input high | all inputs fall at once (a reset), then rise one at a time in that order until the gate sets, the rest rise together, and all fall at once |

Raising every input at once turns the reset PMOS off before Y falls, so the inner nodes of the stack are trapped near VDD. Lowering every input at once traps the inner nodes of the set network near VSS. The single-input edges that follow share that charge with Y in every order, which is the charge-sharing case of the later design review. ys_th22_1 and ys_th22d_1 have 4 cases each, ys_th23w2_1 has 11, ys_th23_1 and ys_th33_1 have 12 and ys_thand0_1 has 42.

An output that must hold stays within 10 % of the supply of its rail over its whole window. An output that must switch crosses half the supply within 3 ns and ends the window within 10 % of its new rail. The 3 ns are more than three times the slowest fault-free edge at 20 fF over the 20 corners of the review sweeps (0.77 ns). hysteresis.NAME_pass is 1 when every edge of every case passes, and NAME_set_ns and NAME_reset_ns are the slowest set and reset, from the input's 50 % point to the later output's. The largest time step is 20 ps: in a local run on the cells of commit b786723, on ys_thand0_1 at ss, 1.08 V, -40 C, it moved no crossing by more than 4 ps against 5 ps, in a quarter of the time.

In the CI run at commit 35e8310 every cell passed at both corners and both temperatures. Its slowest edges, set then reset, in ns:

| cell | typ -40 C | typ 125 C | slow -40 C | slow 125 C |
|---|---|---|---|---|
| ys_th22_1 | 0.156, 0.240 | 0.171, 0.200 | 0.248, 0.468 | 0.256, 0.327 |
| ys_th23w2_1 | 0.164, 0.226 | 0.178, 0.218 | 0.259, 0.386 | 0.265, 0.347 |
| ys_th23_1 | 0.189, 0.310 | 0.208, 0.291 | 0.305, 0.549 | 0.316, 0.469 |
| ys_th33_1 | 0.214, 0.256 | 0.233, 0.238 | 0.358, 0.448 | 0.358, 0.381 |
| ys_thand0_1 | 0.190, 0.386 | 0.211, 0.348 | 0.303, 0.709 | 0.318, 0.565 |
| ys_th22d_1 | 0.456, 0.459 | 0.496, 0.500 | 0.762, 0.767 | 0.775, 0.780 |

The ys_th23w2_1 row comes from the clean-clone CI run at commit 823adf0, after the cell was resized (see Kit comparison).

### Charge sharing at the other corners

The locked hysteresis rows name the signoff corners alone, while the charge-sharing case of the later design review asks for ff, fs and sf as well. `yardsizer bench sharing` runs the hysteresis cases at ff, 1.32 V, and at fs and sf, 1.08 V, all at -40 C, with the same windows and judge, and prints sharing.NAME_pass (every corner) and NAME_ff_pass, NAME_fs_pass and NAME_sf_pass. Rows of our own in signoff/yardsizer.toml (charge_sharing_NAME, at least 1) bind it. They name the typical corner alone, so signoff runs the bench once. In the CI run at commit 35e8310 every cell passed at all three corners. The held outputs there, and in the hysteresis runs, strayed at most 22.6 mV from their rails (ys_thand0_1 at typ_1p20V_25C and 125 C), against the 10 % band of 108 to 132 mV.

### Contention

The contention bench replaces the MOS section, supply and temperature of signoff's header with fs and then sf at 1.08 V and -40 C, where the ratioed fights are hardest (architecture, Contention check). For each path of the set network, which is each product of the gate's set function, an instance starts with every input low, the product's inputs rise together so that the gate sets through that path alone, and they fall together so that it resets through the whole stack. Each edge has a window of 5 ns, five times the locked 1.0 ns bound, so that a late edge is measured and judged by the delay row, and an output that has not crossed half the supply by then counts as one that never switches. contention.NAME_pass is 1 when every edge at both corners switched and settled within 10 %. NAME_worst_ns is the slowest edge at either corner, NAME_fs_worst_ns and NAME_sf_worst_ns the slowest at each, and none of them is printed when an edge did not switch. signoff runs the bench at both of its corners, though no corner bears on it, so the figures are printed twice.

In the CI run at commit 9b27e96 every cell switched at both corners. The slowest edge of every semi-static cell but ys_th22_1 is its reset at fs, where the slow PMOS stack fights the fast keeper NMOS (ys_th22d_1: where Z rises through its pair PMOS). ys_th22_1, with the keeper loop's 1.90 um stack, is slowest in its set at sf:

| cell | paths | slowest at fs (ns) | slowest at sf (ns) | slowest set (ns) | slowest reset (ns) |
|---|---|---|---|---|---|
| ys_th22_1 | AB | 0.173 | 0.187 | 0.187 | 0.159 |
| ys_th23w2_1 | A, BC | 0.361 | 0.269 | 0.225 | 0.361 |
| ys_th23_1 | AB, AC, BC | 0.338 | 0.275 | 0.238 | 0.338 |
| ys_th33_1 | ABC | 0.428 | 0.358 | 0.358 | 0.428 |
| ys_thand0_1 | AB, AD, BC | 0.726 | 0.434 | 0.274 | 0.726 |
| ys_th22d_1 | AB | 0.621 | 0.599 | 0.616 | 0.621 |

The ys_th23w2_1 row comes from the clean-clone CI run at commit 823adf0, after the cell was resized (see Kit comparison); its reset at fs now fights the 0.15/0.43 um keeper NMOS.

### Kit comparison

The kit bench runs each cell beside the smallest composition of kit cells found with the same function and hysteresis (architecture, Kit comparison), at both signoff corners. signoff extracts the kit cells by Magic and hands them to the bench with ours: the netlist of every run names each of sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_nor4_1, sg13g2_o21ai_1, sg13g2_a21oi_1, sg13g2_a22oi_1 and sg13g2_a221oi_1 as extracted by Magic. No kit cell or extraction of one is committed.

| cell | kit composition, output fed back as an input |
|---|---|
| ys_th22_1 | Z = nand2(nand2(A, B), o21ai(A, B, Z)) |
| ys_th23w2_1 | Z = nand2(a21oi(B, C, A), o21ai(B, C, Z)) |
| ys_th22d_1 | the ys_th22_1 composition, and inv_1 from Z to Z_N |
| ys_th23_1 | Z = o21ai(nor2(A, B), nor2(C, Z), a22oi(A, B, C, Z)) |
| ys_th33_1 | Z = nor2(a21oi(A, B, Z), a221oi(A, Z, B, Z, C)) |
| ys_thand0_1 | Z = a21oi(a21oi(A, D, Z), o21ai(A, C, B), nor4(A, B, C, D)) |

Both sides get the same 20 ps input edges and 5 fF and then 20 fF on each output. At 5 fF every nonempty subset of the inputs rises one at a time in every order and falls in the same order. At 20 fF each of these that sets the cell does. Every such sequence that sets the cell is a DATA-NULL cycle, whether all of the inputs rise or only those of one set product (A alone for ys_th23w2_1, as a completion gate of the routed block sees it whenever its bit is 1), and the delay and energy ratios are taken over all of them. Before any ratio, each window of every run is judged against the reference model, on both sides: an output that must hold never crosses half the supply, one that must switch crosses it exactly once, and every output ends its window within 10 % of its rail. A composition or cell that fails stops the bench, so no ratio is printed. An edge that switches an output gets 0.9 ns at 5 fF and 1.5 ns at 20 fF, and one that only moves inner nodes 0.5 ns. In a local run on the cells of commit b786723, against 1.5 ns after every edge, no cycle moved by more than 0.8 % at slow_1p08V_125C.

| figure | definition |
|---|---|
| kit.NAME_area_ratio | our LEF footprint over the sum of the composition's LEF footprints |
| kit.NAME_delay_ratio | the DATA-NULL cycle through the cell, ours over the kit's: the worst set delay plus the worst reset delay over every input order, each from the 50 % point of the input that completes it to that of the later output, and the larger ratio of the two loads |
| kit.NAME_energy_ratio | the largest ratio over every order and load of the energy of a DATA-NULL cycle: what VDD gives, and VDD times the charge that each input's source gives while the input rises or stays high |
| kit.NAME_supply_energy_ratio | the same from VDD alone, printed beside it and bound by no row |
| kit.NAME_cycle_ps_5ff and _20ff, kit.NAME_kit_cycle_ps_5ff and _20ff | the cycles behind the delay ratio |

We count the inputs' charge because a driving gate pays for it from its own supply, and our cells' inputs carry less charge than the compositions'. The choice decides a row, so it is written down in signoff/pending: in the clean-clone CI run at commit 823adf0, from VDD alone ys_thand0_1 comes to 1.07 at typ, over the 1.0 of the locked row, which passes as printed (0.92). ys_th22_1 comes to 0.99 from VDD alone, and ys_th23w2_1 misses its row either way.

In the clean-clone CI run at commit 823adf0:

| cell | area | delay (typ, slow) | energy (typ, slow) | energy from VDD (typ, slow) | cycle at typ, ours against the kit's, 5 fF and 20 fF (ps) |
|---|---|---|---|---|---|
| ys_th22_1 | 0.718 | 0.770, 0.774 | 0.901, 0.894 | 0.987, 0.973 | 184 / 239, 248 / 347 |
| ys_th23w2_1 | 0.762 | 1.132, 1.121 | 1.192, 1.170 | 1.244, 1.215 | 281 / 248, 385 / 357 |
| ys_th22d_1 | 0.750 | 1.504, 1.541 | 1.099, 1.102 | 1.180, 1.179 | 400 / 361, 933 / 620 |
| ys_th23_1 | 0.842 | 0.983, 0.998 | 0.854, 0.845 | 0.821, 0.810 | 290 / 295, 396 / 464 |
| ys_th33_1 | 0.627 | 0.950, 0.957 | 0.819, 0.817 | 0.896, 0.890 | 333 / 350, 451 / 480 |
| ys_thand0_1 | 0.762 | 1.252, 1.235 | 0.924, 0.913 | 1.074, 1.056 | 415 / 332, 540 / 468 |

ys_th22_1, ys_th23_1 and ys_th33_1 meet every kit row, the first two at the keeper loop's sizes. The delay rows of ys_th23w2_1, ys_thand0_1 and ys_th22d_1 and the energy rows of ys_th23w2_1 and ys_th22d_1 fail and stay in signoff/pending with their figures. The bench prints the cycles, not their set and reset sides. ys_th23w2_1's worst energy is that of A alone rising and falling at 5 fF (36.6 against 30.7 fJ at typ, in a local run of the bench's measurement on the extraction of commit c79b728), the cycle that its entry in tech/cells.toml is sized for: the reset stack runs C, B, A from VDD, so that its inner nodes stay at VDD through that cycle, and A's devices are narrower. Its 5 fF cycle is 13 % over the kit's. ys_thand0_1 was not in the loop, and its reset through four PMOS is still the slowest edge. ys_th22d_1's outputs rise through its 0.30 um pair PMOS alone, which at 20 fF takes its cycle to 933 ps against 620 ps at typ, and the pair sweep is where this is to be won back.

tests/test_kit_bench.py runs the bench on ys_th22_1 at tt with the kit's schematic netlist (not an extraction) and divides the printed cycle times by hand: the ratio must equal the printed one, and each cycle must lie where twice a set or twice a reset delay can't. The same file refuses a composition whose feedback comes from a constant in a real hazard run.

### Faults that the benches must catch

Each fault is a patch in tests/faults that signoff plants in a copy, which it then builds and extracts again. All three come from a random draw of single-device width faults in the extracted cells that no check of the project caught before these benches.

| fault | patch | must fail | what the benches saw |
|---|---|---|---|
| the reset PMOS of ys_th23w2_1 at a third of their width (1.90 to 0.635 um for C and B, 1.00 to 0.335 um for A) | th23w2_reset_narrow.patch | spec:contention_th23w2_1 | contention.ys_th23w2_1_pass = 0 (clean-clone CI run at 823adf0) |
| the lower set NMOS of the B-C branch of ys_th23w2_1 (XNS3) at a third (0.245 um) | th23w2_set_branch_narrow.patch | spec:contention_th23w2_1 | not caught since the keeper loop's sizes: the set through B and C takes 0.642 ns at sf against 0.225 ns without the fault (clean-clone CI run at 823adf0), within the 1.0 ns row; listed in signoff/pending |
| the pair PMOS that pulls Z up in ys_th22d_1 (XPZ) at about a third of its drive, drawn 0.15/0.20 um because 0.10 um is under the kit's least width | th22d_pair_pmos_weak.patch | spec:contention_delay_th22d_1 | contention.ys_th22d_1_worst_ns = 1.030, against 0.621 without the fault (CI run at 35e8310) |

In local runs of the benches on copies of the working tree before commit 7d31055 (its hysteresis bench then took 5 ps steps), at the sizes that ys_th23w2_1 had before the keeper loop, each with a patch and built and extracted the same way, the first fault left both resets at fs unfinished after 5 ns, and the second left the set through B and C at sf at 16 mV on Z after 5 ns. The second fault therefore fails the pass row before the delay row, where the random draw, whose width was set in the extracted netlist, saw a set of 1098 ps. The third is caught by 30 ps. Drawn at 0.15/0.20 um the device is weaker than the 0.30 um one by its W/L, but not as weak as the 0.10 um device of the draw, which took 3.94 ns at ss, 1.08 V, -40 C. The hysteresis bench does not catch it: in the local run its slowest set at slow_1p08V_125C was 1.21 ns (-40 C) and 1.52 ns (125 C), inside the 3 ns window.

### Second opinions

tests/test_bench_second_opinions.py runs the decks of one cell of each bench a second time with a 1 ps step and wrdata, and our own crossing search on the written waveforms finds each switching edge's latest input crossing and later output crossing. Every delay must agree within 3 ps or 3 %, which a factor of 2 breaks, and so does a set taken for a reset wherever the two differ by more than that (at least 15 % in the contention run below). From a local `pytest -s` at commit 9b27e96:

| bench | cell and corner | bench delays (ns) | waveform delays (ns) |
|---|---|---|---|
| contention | ys_th23w2_1 at fs, 1.08 V, -40 C, set and reset through A, then through B and C | 0.1622, 0.2615, 0.2134, 0.2635 | 0.1629, 0.2622, 0.2140, 0.2641 |
| hysteresis | ys_th22_1 at ss, 1.08 V, -40 C, the ten switching edges of its four cases | 0.1805 to 0.2186 | 0.1822 to 0.2200 |

The hysteresis bench's 20 ps step puts its delays at most 2.5 ps (1.3 %) under those of the 1 ps run. tests/test_kit_energy_opinion.py holds the kit bench's energy to a deck of its own (tests/cases/th22_kit_energy.sp), which meters each source through a 0 V source and integrates its power in .control at a 1 ps step, for ys_th22_1 and its composition at tt and 20 fF with A, then B rising and falling:

| figure | kit bench | deck | bound |
|---|---|---|---|
| cycle energy, ours | 69.05 fJ | 69.12 fJ | 5 % |
| cycle energy, the kit's | 82.80 fJ | 82.88 fJ | 5 % |
| energy ratio | 0.8339 | 0.8341 | 3 % |
| VDD alone, ours and the kit's | 59.00 and 63.21 fJ | 59.01 and 63.18 fJ | 5 % |

A doubled or halved figure fails these bounds, and so does the energy with each input's falling charge credited back (the plain integral of every source's power: 61.49 fJ ours, 67.49 fJ the kit's, a ratio of 0.9111). The figures of this table are from the same local `pytest -s`.

## Keeper sizing loop

`make keeper` sizes ys_th22_1, ys_th23_1 and ys_th23w2_1 by the keeper loop of yardsizer/keeper.py, outside CI. It starts from each gate's entry in tech/cells.toml and makes every point a cell of its own (ys_th22_k01 and so on). lclayout places it, draw.py draws it, `signoff extract` extracts it through a configuration that the loop writes under build/keeper/configs, and our own ngspice runs measure that extracted netlist, one thread a run and KEEPER_WORKERS points at once (default 2). Where lclayout fails its own LVS, the point is placed by draw.py's own Euler order, and the table says so.

| axis | points |
|---|---|
| keeper | the keeper NMOS from the output NMOS's width down to 0.15 um in steps of 0.05 um at L = 0.13 um, then longer at 0.15 um in steps of 0.10 um up to 1.0 um (22 points at a 0.74 um output NMOS); a width under 0.15 um or a length over 1.0 um is refused |
| stack | at the two best keeper points (those that pass every run, fewest misses of rows other than the kit's, then the least kit delay ratio), the reset PMOS at 1.30, 1.50, 1.70 and 1.90 um, the last one finger of the P row |
| inverter | at the widest stack that draws and passes, the output inverter at 1.11/1.68 and 1.48/2.24 um, where the 20 fF cycle ratio is the larger of the two loads' at some corner |
| keeper pmos | the keeper PMOS at 0.15 um, at that stack and at each inverter point |

Each point gets the figures of the locked rows that name its gate, measured the way the benches measure them: the hysteresis bench at both corners at -40 C and 125 C, the contention bench at fs and sf, 1.08 V, -40 C (switching and the slowest edge), the kit comparison at both corners (area, DATA-NULL cycle and energy ratios, with the cycles and energies themselves), and the critical charge of Y in every hold state at typ_1p20V_25C, by the first bisection of the upset bench (below) on Y alone. When the loop ran at 180d094, the bisection reached each hold state by single-input edges 1 ns apart and read Z against 10 % bands; the upset bench reaches it by at most two edges 0.5 ns apart and reads Z at half the supply, so a new run of the loop gives Y figures of its own (9.79 against 9.89 fC for ys_th22_1's least, from the upset run below). A point that does not switch or hold, or that does not draw, stays in the table as failed, with its run and reason.

Every row carries the sha256 digest and the summed capacitance of the netlist that its decks included, read from the decks as run. A deck that included any other netlist than build/extracted/NAME.spice fails the loop with exit status 1, after the table is written.

The loop marks the non-dominated points over the kit delay and energy ratios at typ_1p20V_25C, the area and Y's least critical charge. A failed point keeps its row and dominates nothing, and a point that lacks one of those figures fails. The choice is made over both axes together, among the points that meet every locked row that the loop judges at both corners, by the least kit delay ratio (the worse corner's), then energy, then area. Where none does, the point with the least excess over any row is chosen and its misses are listed. The agreement of two bisections (upset_agree) is not judged by the loop, which takes one bisection a point. With `--choose` (as `make keeper` runs it) the chosen sizes and the reason go into tech/cells.toml. The library cells are then placed again with `make place` and built as before.

`make keeper` on main at 180d094 with KEEPER_WORKERS=6 ran 104 points in 15.7 min (88 min of point time, 24 to 111 s for a point that draws) and wrote doc/keeper_pareto.md, doc/keeper_pareto.png and build/keeper/pareto.csv. An earlier run on main at e774792, whose code measured the same figures in another order, gave the same value in every figure column. lclayout failed its own LVS on every point with a keeper of 0.73 um or longer, and draw.py placed those by its Euler order. draw.py found no routing for TH23 with its stack at 1.70 or 1.90 um, nor for TH22 with a 1.48/2.24 um inverter, and those points are listed as failed.

| gate | chosen point | keeper NMOS, PMOS | reset PMOS | output N/P | delay ratio tt, ss | energy ratio tt, ss | Qc of Y at 0, at 1 (fC) | slowest cold edge (ns) |
|---|---|---|---|---|---|---|---|---|
| ys_th22_1 | ys_th22_s12 | 0.15/0.43, 0.15/0.13 | 1.90 | 1.11/1.68 | 0.770, 0.774 | 0.901, 0.894 | 10.13, 9.89 | 0.187 |
| ys_th23_1 | ys_th23_s09 | 0.15/0.63, 0.15/0.13 | 1.50 | 0.74/1.12 | 0.983, 0.999 | 0.797, 0.788 | 10.13, 10.98 | 0.338 |
| ys_th23w2_1 | ys_th23w2_s10 | 0.15/0.63, 0.15/0.13 | 1.90 | 0.74/1.12 | 1.018, 1.027 | 0.946, 0.936 | 9.99, 10.58 | 0.263 |

The loop's run counted only the DATA-NULL cycles in which every input rises, as the kit bench then did. ys_th23w2_1 has since left its point ys_th23w2_s10 for the cycle of A alone (see Kit comparison), so its figures are those of the kit table, not of this one. ys_th22_1 and ys_th23_1 meet every row that the loop judges. No point of ys_th23w2_1 meets its kit delay row. Its 5 fF cycle sets the ratio (252.8 against 248.3 ps at tt), so the loop tried no wider inverter, and the chosen point misses by 1.8 % at tt and 2.7 % at ss. The miss stays in signoff/pending. At L = 0.13 um, keepers of 0.39 um and wider (TH22) and of 0.24 um and wider (TH23 and TH23w2) do not reset at tt, and the next ones, down to 0.29 um for TH22 and to 0.15/0.23 um for the other two, do not reset at fs. A longer keeper speeds the reset and lowers Y's critical charge with Z = 1, so the floor of 8.8 fC stops TH22's first axis at 0.15/0.43 um (8.97 fC). A wider stack and a narrower keeper PMOS then bring the delay down while the charge on Y stays over 9.4 fC.

`make keeper-check` runs the loop on two points of ys_th22_1 (ys_th22_k21 and ys_th22_k24, keepers of 0.15/0.13 and 0.15/0.43 um at the library's other sizes) from the placements stored in tech/placement, and writes build/keeper_check/pareto.csv. The stored placements are the loop's own (`generated_by` says so) and must be placed again when ys_th22_1's entry changes. signoff runs it as the fault keeper_reads_prelayout, in a clean copy, where it must pass, and with tests/faults/keeper_reads_prelayout.patch, which points the decks at the pre-layout schematic, where it must fail with the digest line.

tests/test_keeper.py and tests/test_upset.py hold the steps, the Pareto marking (unequal points in both orders, a tie, a failed point), the choice, the locked rows read from the limits file, the digest and wiring of the decks as run, and the bisection on a synthetic threshold with its bracket and error cases. tests/test_keeper_second_opinions.py builds and measures ys_th22_k24 as the CI check does and compares it with runs of its own: a DATA-NULL deck whose crossings and supply and input charges are found in Python from wrdata, and a second bisection of Y from 0.5 to 300 fC.

## Upset study

The upset bench (`yardsizer bench upset`, yardsizer/bench/upset.py) finds the critical charge of every storage node of every state-holding cell in every hold state, by two bisections from different brackets, and signoff runs it at both of its corners. A hold state is an input vector that neither sets nor resets the cell, in either state that it holds. A double-exponential current of 5 ps rise and 50 ps fall is drawn out of a node at 1, or pushed into a node at 0, through a 0 V sense source. The storage nodes are Y and Z of the semi-static cells and Z and Z_N of the differential one, and each output carries 5 fF.

| step | setting |
|---|---|
| the way into a hold | every input low at the operating point, then the hold's inputs in one edge (state 0), or every input high (a set) and then the hold's inputs (state 1); edges 0.5 ns apart, the first at 0.2 ns |
| pulse | 0.5 ns after the last edge, at one time in every instance of a deck; Z must lie within 2 % of the supply of its rail 50 ps before it |
| verdict | an upset is Z on the wrong side of half the supply 2 ns after the pulse; the sense source must see the nominal charge within 5 % |
| transient | 5 ps largest step, every node and hold state of a cell as an instance of one deck, one deck a bisection step |
| bisections | 1 to 1000 fC, then 0.5 to 300 fC; both ends of a bracket run first, and a top that holds or a bottom that upsets is a miss with no figure; each stops at hi/lo <= 1.005 and gives the geometric mean |
| figures | upset.NAME_agree_pct, the worst over the cell's nodes and hold states of the larger charge over the smaller, less one; upset.NAME_qcrit_fc, the least of the lesser charge of the two; neither is printed for a cell where a search missed, and each miss is printed |

Reading Z at half the supply decides the runs close to the critical charge, where the node hangs between the rails for longer than 2 ns: in a local run of the searches before commit ce590d0, which then took such a run for an error, 41 fC left Z of ys_th23w2_1 at 0.34 V 2 ns after the pulse at ss, 1.08 V, 125 C (B high, Z at 0). A deck, a figure or an ngspice error stops the bench with exit status 1.

`make upset` (outside CI) extracts the library with `signoff extract` and runs `yardsizer upset`, the same searches at both corners with the header that the keeper loop writes, and adds the node spacing: the least distance between the diffusion of one storage node and that of the other, measured on the final GDS by yardsizer/layout/spacing.py with klayout.db. It extracts the devices and nets with LayoutToNetlist, takes Z and Z_N by their Metal1 labels and Y as the input of the inverter that drives Z, and measures between the nets' diffusion outside the gates. It writes build/upset/upset.csv and doc/upset.md, with a table of every node and hold state.

`yardsizer upset --workers 4 --docs` on main at 823adf0 wrote doc/upset.md, with the characteriser's changes of the next commit in the tree, which the searches do not read. Its searches took 192 s at typ_1p20V_25C and 207 s at slow_1p08V_125C with four runs at once, beside other runs. Its figures at typ_1p20V_25C equal those that the upset bench printed from the same netlists to every printed digit: for ys_th23w2_1 in the clean-clone CI run at 823adf0, and for the other cells in `signoff sim signoff/yardsizer.toml upset --corner typ_1p20V_25C` at ce590d0, whose searches were the same:

| cell | nodes | spacing (um) | least Qc tt (fC) | least Qc ss (fC) | worst disagreement tt, ss (%) | least Qc at tt on |
|---|---|---|---|---|---|---|
| ys_th22_1 | Y, Z | 0.820 | 9.79 | 7.61 | 0.23, 0.24 | Y at 1, A low, B high |
| ys_th23w2_1 | Y, Z | 0.820 | 9.83 | 7.73 | 0.23, 0.33 | Y at 0, A and C low, B high |
| ys_th23_1 | Y, Z | 0.920 | 10.08 | 8.19 | 0.21, 0.27 | Y at 0, A high, B and C low |
| ys_th33_1 | Y, Z | 0.895 | 8.41 | 6.61 | 0.30, 0.21 | Y at 0, A and B high, C low |
| ys_thand0_1 | Y, Z | 1.480 | 10.14 | 8.02 | 0.25, 0.24 | Y at 0, A high, B, C and D low |
| ys_th22d_1 | Z, Z_N | 0.640 | 16.58 | 13.64 | 0.28, 0.26 | Z at 1, A low, B high |

In the clean-clone CI run at fd88ad4 the bench printed the same figures at both corners for every cell but ys_th23w2_1, which had other sizes then. Its searches took 535 s at typ_1p20V_25C and 566 s at slow_1p08V_125C there, beside signoff's logic and arcs checks on two cores, and the signoff step took 1006 s, against 505 s before the bench (CI run at 0e538f4).

Every search found its charge inside both brackets, and the two bisections agree within 0.34 % everywhere. The critical charge of Z is 36 to 68 fC at tt on the semi-static cells, where the output inverter restores it, so Y sets each cell's figure. ys_th33_1 misses the 8.8 fC floor at tt: its keeper NMOS (0.15/0.58 um) alone holds Y at 0 with Z = 1, and TH33 is outside the keeper loop. The miss stays in signoff/pending. The floor is the locked row's at tt alone, and every cell is under it at ss, 125 C.

tests/test_upset.py holds the bisection on a synthetic threshold, a top that never upsets and a bottom that already does (each a listed miss, with no figure), an ngspice error that stops the search at its first run, the least charge and the worst disagreement picked from unequal values in both orders, the way into each hold state and the deck. tests/test_upset_study.py holds the locked rows and the report, and tests/test_spacing.py the distance on drawn shapes, bad GDS files and every built cell. tests/test_upset_second_opinions.py runs the bench's deck once at 10 fC on each node and level of ys_th22_1 and compares the charge integrated from the sense source with the nominal one (within 1 %, and the node must move away from its rail), and writes a deck of its own for Z of ys_th22_1 at 1 with A high: single-input edges, a behavioural current source, and Z read at half the supply. It must hold 3 % under the bench's critical charge and upset 3 % over it. tests/test_spacing.py measures ys_th22_1's spacing a second time with Region.separation_check on the diffusion under the labelled and unlabelled Metal1, and the two agree within 1 nm.

## Routed block

`make block` writes a structural Verilog netlist from the cell table (yardsizer/block.py), lets OpenROAD place and route it (flow/block.tcl, run as `openroad -exit`), and merges the cells' GDS into the routed DEF with KLayout and the kit's layer map (flow/stream.py). Everything lands in build/block. signoff's routed check then runs the kit's DRC and LVS on the merged GDS against the database, and checks that the block uses every row cell as it is now drawn.

The block is a dual-rail NCL pipeline: two registers around one stage that computes y = a AND b, z = a OR b and w = the majority of a, b and c (a full adder's carry). Every row cell with logic has a working role in it, and `yardsizer block` stops with an error when a cell of the table has no instance and is neither a tap nor a fill cell, so a new cell must be given a role here.

| role | cell | instances |
|---|---|---|
| register, one a rail with the next stage's request | ys_th22_1 | 12 |
| completion of a bit, the OR of its rails (A on one rail, B and C on the other) | ys_th23w2_1 | 6 |
| completion of a register's three bits | ys_th33_1 | 2 |
| y1 = a1 b1, with complement inputs from inverters | ys_th22d_1, ys_inv_1 | 1, 2 |
| y0 = a0 b0 + b0 a1 + a0 b1 (THand0 with A = a0, B = b0, C = a1, D = b1) | ys_thand0_1 | 1 |
| z1 = a1 (b0 + b1) + b1 (a0 + a1) | ys_th22_1, ys_th23w2_1 | 1, 1 |
| z0 = a0 b0 | ys_th22_1 | 1 |
| w1 = the majority of a1, b1 and c1, and w0 of a0, b0 and c0 | ys_th23_1 | 2 |
| request to the previous stage, from each completion | ys_inv_1 | 2 |
| taps, placed by `tapcell` | ys_tap_1 | |
| fill in every gap, placed by `filler_placement` | ys_fill_1, ys_fill_2 | |

The completion signals of the first register (the OR of each input's rails) also serve the stage, so that z1 waits for both inputs. y0 and both rails of w are input-complete by their own terms, each of which holds a rail of every input it reads.

| port | direction | function |
|---|---|---|
| a1, a0, b1, b0, c1, c0 | input | dual-rail a, b and c |
| ki | input | request from the next stage, 1 for DATA and 0 for NULL |
| y1, y0 | output | a AND b, dual-rail |
| z1, z0 | output | a OR b, dual-rail |
| w1, w0 | output | the majority of a, b and c, dual-rail |
| ko | output | request to the previous stage |
| VDD, VSS | supply | pins on the Metal5 ring |

The block has no reset, because the library has no resettable gate yet. ki must be held low from power-up until ko is high and every output is low, so that both registers start from NULL. With ki high during power-up the block can come up holding DATA, and its first wavefronts are then wrong. The Icarus run of tests/test_block.py therefore forces the output stage's request low until both registers hold NULL. It then applies one DATA and one NULL wavefront for every value of a, b and c, and compares every output after each step with the reference model's evaluation of the same netlist (gates.py, cell by cell, until nothing changes).

The flow has these settings:

| step | setting |
|---|---|
| floorplan | a near-square core of whole rows and sites at 45 % utilisation, 10.08 um (21 sites, 24 tracks) from each die edge |
| tracks | Metal1 to Metal3 from the template, Metal4 and Metal5 from the kit's technology LEF |
| taps | `tapcell` with ys_tap_1 at half the row length |
| power | Metal1 followpins, Metal4 straps of 1.2 um at a 20.16 um pitch, a Metal4 and Metal5 ring of 1.8 um |
| pins | `place_pins` on Metal3 and Metal2 |
| placement | `global_placement`, `detailed_placement`, `filler_placement` with both fill cells |
| routing | Metal2 to Metal5, `detailed_route` with seed 42 on two threads; a violation left after routing fails the flow |

tapcell's checkerboard at half the row length gives each of the seven rows a tap, and the first and last rows two. Every cell carries its own ties anyway, and the taps are there so that the block uses ys_tap_1.

`yardsizer block --report` reads the routed DEF for the block's figures, and tests/test_routed_block.py holds them to the totals that OpenROAD printed. In the clean-clone CI run at commit a66abbe, where the block step took 15 s in all, and whose cells ys_th23_1 and ys_thand0_1 carry Metal2 trunks, detailed routing ended with no violation:

| figure | value |
|---|---|
| die | 55.20 x 55.44 um |
| core | 1236.2 um2, 7 rows of 73 sites |
| instances | 185: 31 with logic, 9 ys_tap_1, 15 ys_fill_1, 130 ys_fill_2 |
| utilisation | 46.2 % (570.9 um2 of cells, fill left out) |
| wire length | 903.6 um |
| flow time | 11.5 s: routing 7.5 s, writing with the GDS merge 3.9 s, every other step under 0.1 s |

![routed block](doc/block.png)

doc/block.png was drawn by `make block-picture` (KLayout in batch, flow/picture.py) from a local `make block` on the same sources, whose die, instances, utilisation and wire length equal that run's. Wells, implants and the cells' own rail labels are hidden.

## Layout of the repository

| path | contents |
|---|---|
| yardsizer/ | reference model (gates.py), schematics (styles.py), layout and node spacing (layout/), characterisation and the Liberty writer (characterise/), the benches that signoff runs as commands (bench/), the keeper loop (keeper.py), the upset study (upset.py), LEF and Verilog writers, the block's netlist (block.py), the `yardsizer` command |
| tech/ | template, cell table, generality table, lclayout technology file (generated), stored placements (generated) |
| cells/, lef/, verilog/ | committed views, generated by `yardsizer build` and compared with rebuilt ones by signoff |
| lib/ | committed Liberty of each corner, generated by `yardsizer characterise` and compared with rebuilt ones by signoff |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| flow/ | the block's OpenROAD script, the GDS merge and the picture, both KLayout scripts |
| benches/ | ngspice decks that signoff runs (tap and fill leakage), and the charge-sharing probe's deck |
| tests/faults/ | patches that plant a deliberate test bug in a copy, for signoff's faults check |
| tests/mutants/ | single-line deliberate test bugs, written by tests/make_mutants.py, each applied to a copy, that the tests must catch (tests/test_mutants.py) |
| tests/cases/bad_inputs/ | bad inputs that the command must refuse with one line (tests/test_bad_inputs.py) |
| doc/ | design review table, picture of the routed block, the keeper loop's table and plot (written by `make keeper`), the upset study's table (written by `make upset`) |
