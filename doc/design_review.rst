=========================
Design review of the plan
=========================

The plan was put to a design review before any cell was designed. The
reviewers had only the requirements and the plan. They worked concrete cases
with the kit's rule values and short ngspice runs on its models, and they
reported only faults for which they could show a failing case. The plan had a
second review after the first cells were built, and it was changed for every
finding of both reviews.

The present work takes the first cells (ys_th22_1, ys_inv_1, ys_tap_1 and
ys_th23w2_1) through layout and signoff, and characterises the cells with
logic. It covers DR3, DR4, DR6, DR8, DR13, DR15, DR16, DR18 and DR20, and DR17
for the present cells. Parts of DR9 and DR19 are
covered, and the status column names what is left of each. Every other finding waits
for a later part of the work, which the status column names. A third review
found DR22 to DR25, listed at the end with the later work that covers each.
The hysteresis, charge-sharing, contention and kit benches now cover DR2 and
the charge-sharing case of the later review for the built cells, and measure
the cycle ratio of DR22. The width faults of a random draw that no check
caught before them are listed at the end.

Findings
========

Cells, flow and studies
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR1
     - The library has no buffer, so OpenROAD stops at floorplan with
       RSZ-0022. Port buffering and tie fan-out repair would also add cells
       that the block's schematic lacks.
     - high
     - ys_buf_1 joins the first wave. The platform sets DONT_BUFFER_PORTS and
       SKIP_REPAIR_TIE_FANOUT and names the buffer and tie cells. The adder's
       schematic is written from the flow's final Verilog.
     - The block flow reaching a routed database in CI, and signoff's routed
       check.
     - the block's own flow (flow/block.tcl) calls OpenROAD with no resizer
       and needs no buffer, and its routed check passes; ys_buf_1 waits for
       the ORFS platform
   * - DR2
     - A TH23 reset through three PMOS against a 0.15/0.75 um keeper takes
       0.36 ns at tt and never completes at fs, 1.08 V, -40 C. Such a cell
       still passes at tt and ss.
     - high
     - A contention bench switches every state-holding cell and keeper point
       at fs and sf, 1.08 V, -40 C. Hysteresis rows run at -40 C and 125 C.
     - Locked rows contention_* and hysteresis_*, and the keeper loop rows.
     - covered for the built cells: the contention bench sets and resets
       each through every path of its set network at fs and sf, 1.08 V,
       -40 C (rows contention_* and contention_delay_*), and the hysteresis
       rows run at -40 C and 125 C at both signoff corners. The faults
       th23w2_reset_narrow and th23w2_set_branch_narrow must fail
       contention_th23w2_1. ``make keeper`` switches every keeper point by
       the same contention bench at fs and sf and by the hysteresis bench at
       both corners, cold and hot, and lists a point that fails as failed
   * - DR3
     - A swap of the weighted input of ys_th23w2_1 in the schematic passes LVS,
       because the layout follows the schematic. A swap in the stored
       placement crashes lclayout, which catches nothing.
     - high
     - The fault's patch swaps the A and B pin labels that post.py places
       after placement. Two faults must fail lvs and logic.
     - Faults swap_weighted_input_lvs and swap_weighted_input_logic, from
       tests/faults/swap_weighted_input.patch (see below)
     - covered
   * - DR4
     - With 1 ps steps over 81 arc side states, characterisation takes 40 to
       75 min on 2 cores, and CI would need 84 min.
     - high
     - Each grid point runs every side state of every arc in one transient,
       and each entry takes the slowest state at its own point. The time step
       follows the input slew.
     - Step times printed by .ci/run.
     - covered: the characterise step of CI (four cells, two corners, 25
       points, 216 runs on two workers) is named with its time in the README
   * - DR5
     - The pre-layout fault runs the keeper loop in a patched copy and in a
       clean tree, which takes 22 min or more at 66 points. The CI budget had
       no time for it.
     - high
     - The fault runs a two-point loop on ys_th22_1 from stored placements.
       The full loop runs from ``make keeper``, outside CI.
     - Fault keeper_reads_prelayout and the CI step times.
     - covered: the fault runs ``make keeper-check`` (ys_th22_k21 and
       ys_th22_k24 from stored placements) in a clean copy, where it passes,
       and in the patched copy, where it fails; the full loop ran from
       ``make keeper`` on main at 180d094, 104 points in 15.7 min on six
       workers
   * - DR6
     - lclayout reads no transistor from an X card and takes every SG13_LV_*
       class as PMOS, so its own LVS refuses every cell.
     - medium
     - lclayout reads a copy of the schematic with M cards and models named
       NMOS and PMOS.
     - tests/test_layout.py, the N and P counts that lclayout reads
     - covered
   * - DR7
     - ``signoff validate`` refuses an analog configuration with tt and ss
       alone, because it needs a typical corner and two extremes.
     - medium
     - signoff/adder.toml has tt, ss and ff from the start, with locked
       limits.
     - ``signoff run signoff/adder.toml`` in CI.
     - waits for the adder configuration
   * - DR8
     - signoff does not read ``inverted_output``, so it takes Z_N as IQ and
       the logic check fails on ys_th22d_1.
     - medium
     - Z_N carries ``state_function : "!IQ"``, and the statetable rows use one
       internal node.
     - Pytest on the Liberty writer, and signoff logic on ys_th22d_1.
     - covered: tests/test_characterise.py reads every statetable back
       through the reference model, and signoff's logic, liberty and arcs
       pass on ys_th22d_1
   * - DR9
     - A contacted gate needs 0.51 um, more than a 0.48 um column, so
       lclayout drops contacts. At 0.96 um it contacts L up to 0.58 um and
       needs 0.30 um of diffusion, so it cannot draw most keeper points, and
       the area would step where the generator changes.
     - medium
     - The column pitch is 0.96 um. draw.py draws narrow or long devices with
       dogbone diffusion. The keeper table records the generator of each row,
       and both generators draw the boundary points.
     - tech/lclayout_tech.py column pitch 0.96 um, and the keeper corners of
       the generality run (see below)
     - covered: the keeper table gives the placement of each point;
       lclayout failed its own LVS on every keeper of 0.73 um or longer,
       which draw.py then placed by its Euler order
   * - DR10
     - The bisection never checks its bracket, so two runs that share a top
       which never upsets agree on an invented charge. Its stop rule leaves
       intervals 5.5 to 7.5 % wide, and correct runs miss the 5 % agreement.
     - medium
     - Both ends are simulated first, and a bad bracket is a listed miss.
       Charge is injected in hold states only. The bisection stops at
       hi/lo <= 1.005 and reports the geometric midpoint. An ngspice error is
       an error.
     - Unit test on a synthetic threshold, with bracket and error cases.
     - covered: the upset bench runs both bisections on every storage node
       in every hold state and prints no figure for a cell where a search
       missed; with `yardsizer upset` on the library at 9a4a260 every search
       found its charge and the two agree within 0.30 % (README, Upset study)
   * - DR11
     - Digest and wiring read from build/extracted rather than from the file
       that the deck included miss a patch that only changes the include, and
       the pre-layout fault goes uncaught.
     - medium
     - Digest and wiring come from the netlist named in the deck as run and
       are compared with the digest of the extracted netlist.
     - Fault keeper_reads_prelayout, caught in the patched copy.
     - covered: the loop reads each deck as run, digests the file that
       defines the point's subcircuit, and fails the loop where it is not
       build/extracted/NAME.spice

The swap faults of DR3 come from tests/faults/swap_weighted_input.patch,
which swaps the A and B pin labels that the post-step places on ys_th23w2_1.
``signoff run signoff/yardsizer.toml --only faults`` caught both. The lvs of
ys_th23w2_1 caught swap_weighted_input_lvs, because the devices are wired
differently (the A and B PMOS of the reset stack trade places). The logic
check at typ_1p20V_25C caught swap_weighted_input_logic, with 9 of 96 steps
different.

Some cases were handled by sizing rather than by a change to the plan:

* The first keeper points (keeper NMOS as wide as the output inverter's) do
  not reset at tt. The keeper loop keeps these rows as failed, with the run
  and the reason.
* The three-high reset stack of TH23w2d does not reset at 0.15 um (Z stays at
  0.84 V at tt), so stack devices start at 0.30 um.
* The pSD edge beside the NWell edge leaves a window of about 0.02 um with
  devices at their limits. The template fixes both edges (see DR13).

Ties in every cell
------------------

A lone cell without ties fails LVS on the kit, so the plan moved to ties under
both rails in every cell. This change was checked against the kit's deck with
rows flipped about both rails, mirrored cells, widths of 1, 4 and 10 sites and
a mixed array of three rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR12
     - A FILL with rails alone leaves 0.48 um of NWell space at every two-site
       gap (NW.b needs 0.62 um), in one row and across a flipped pair. The
       routed block fails DRC.
     - high
     - FILL cells draw the NWell and pSD of the template.
     - Abutment and routed checks with ys_fill_1 and ys_fill_2.
     - covered
   * - DR13
     - With devices 0.42 um from the rail line, the pSD of the P tie lies
       0.24 um from the NFET gates (pSD.j), and pSD ending at 4.86 um
       encloses the PFET gates by 0.24 um (pSD.i). No post-step can fix both.
     - medium
     - Devices sit 0.48 um from each rail line, and the pSD top edge is at
       4.86 um. lctech.py writes the offset.
     - tests/test_template.py, each edge against the kit's rule values, with
       a case just past each
     - covered
   * - DR14
     - The kit's platform places no tap cell and the netlist gives a tap no
       role, so the routed block lacks ys_tap_1 and the routed check fails.
     - medium
     - The platform's tapcell.tcl places ys_tap_1 at the template's distance.
     - Routed check.
     - covered by ``tapcell`` in flow/block.tcl, at half the row length
   * - DR15
     - lclayout writes net-name texts on Activ, GatPoly, Cont and Metal1.
       Magic attaches them to nets, and LVS of the TH22 reports Z shorted to
       VSS.
     - medium
     - post.py deletes every lclayout text before it places the pin labels.
     - post.py deletes every text; signoff lvs on every cell
     - covered
   * - DR16
     - An NWell of the bare cell width leaves the N tie of a lone cell without
       its enclosure at the sides (NW.e).
     - low
     - The NWell runs 0.24 um past each side edge.
     - NWell 0.24 um past each side; signoff drc on every cell
     - covered

Keeper gate of ys_th22_1
------------------------

The present work found a further case at the DR9 boundary. lclayout drew
ys_th22_1 with its 0.30/0.58 um keeper NMOS, and the LVS of lclayout passed.
The kit's DRC then reported Gat.d with GatPoly 0.04 um from Activ. The end cap
of the 0.58 um keeper gate sits beside the step where the Activ of its 0.74 um
neighbours widens, because lclayout gives every device the same diffusion
length. A post-step cannot move that step without breaking the Cnt.c
enclosure of the neighbouring contact. ys_th22_1 was therefore drawn by
draw.py before the rest of the library moved to it.

draw.py now draws every cell from lclayout's placement (see DR17), with a
dogbone diffusion for narrow devices and with long gates. The generality run
(``signoff run signoff/generality.toml --only drc,lvs``) drew the keeper
corners of ys_th22_1 at W = 0.15 um with L = 0.13, 0.58 and 1.0 um, and all
three passed drc and lvs. lclayout's own routing failed its LVS on the 1.0 um
keeper, so that corner is placed by draw.py's own Euler order, and
tech/generality.toml gives the reason. The keeper loop falls back to the same
Euler order where lclayout fails, and its table names the placement of every
point.

Row ends of the routed block
----------------------------

The first routed block found a case that the drc check of single cells can't
show, because it places each cell between taps. A ys_th22_1 that ended a row
flush with the core edge failed pSD.c: its PMOS Activ lay 0.165 um inside the
cell's right edge, where the pSD stopped, and pSD.c needs 0.18 um. draw.py
keeps every Activ half of Act.b (0.105 um) inside the side edges, so every
cell with a PMOS at its edge had the fault at one end of a row or the other.
The pSD over the PMOS now runs 0.075 um past each side edge, as the P tie's
did already, and tests/test_template.py holds that overhang to pSD.c with a
case just past it. A probe with every row cell alone and mirrored, run through
the kit's DRC deck, then showed no pSD.c. Only the density rules remained,
and pSD.k on the pSD under the VSS rail of a lone ys_tap_1 or ys_fill_1
(0.22 um2 against 0.25 um2), which merges with its neighbours' in a row.

Review of the second plan
-------------------------

After the first cells were built, the plan moved the Metal2 grid onto the
kit's tracks (x = 0.48k um), made draw.py one general drawing for both styles,
ran the block through a direct OpenROAD script in place of
OpenROAD-flow-scripts, and added rules for input errors and failed builds. The
changed plan was read with lclayout, ngspice and the kit's rule values at
hand. The Metal2 grid, a TH23w2 and a TH22d through the general drawing, and
tap placement at half the row length were worked through and held. Five cases
failed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR17
     - lclayout does not route a cell the same way twice. Nine runs on one
       TH23w2 with one stored placement gave two Metal1 layouts, with a
       1.23 um segment of Y either at y = 1.60 to 1.76 um or at 2.86 to
       3.02 um. A second check by XOR found 0.39 um2 of Metal1 different in
       four of eight runs. lef.py writes every Metal1 shape, so a rebuilt LEF
       would differ at random, and signoff's rebuilt check would fail about
       half the time for each such cell.
     - high
     - lclayout only places each cell, and the placement is stored in
       tech/placement/NAME.json by ``yardsizer place``. draw.py draws and
       routes every cell from that placement, and no build uses lclayout's
       routed GDS.
     - ``make placements``, which places every cell again and fails on any
       difference from the stored placement, and a test that builds every
       library cell twice and compares the GDS layer by layer
       (tests/test_draw.py)
     - covered for the present cells
   * - DR18
     - lclayout's pins are 0.26 um pads joined by 0.16 um strips. A 0.19 um
       Via1 on such a pad has 0.035 um of Metal1 on each side, and V1.c1
       needs 0.05 um on one pair of opposite sides. The Y pin of ys_inv_1
       cannot hold a via at any track position.
     - medium
     - draw.py places each pin so that a Via1 with its V1.c and V1.c1
       enclosures fits centred on a Metal2 track. The pin check runs in every
       build and fails it when a pin cannot hold such a via or when two pins
       need the same track.
     - The pin check (yardsizer/layout/pins.py) in every build, and
       tests/test_pins.py
     - covered
   * - DR19
     - The 2.24 um output PMOS of an X2 cell does not fit one finger, which
       holds 1.90 um (from 2.66 to 4.56 um). Drawn down from 4.56 um, it ends
       at 2.32 um, below the NWell edge at 2.35 um. Nothing in the flow splits
       a device into fingers.
     - medium
     - styles.py splits a device wider than one finger (1.56 um NMOS, 1.90 um
       PMOS) into equal fingers, written as parallel devices. A size that
       cannot fit even when split is an input error.
     - tests/test_styles.py on a 2.24 um output PMOS, tests/test_cells.py on
       a row that can't hold a finger of the least width, then drc and lvs of
       ys_th22_2
     - finger split and size error covered, the drc and lvs of ys_th22_2
       wait
   * - DR20
     - The rule that a failed build leaves the last good views lets a local
       signoff, or a fault copy whose patched build fails, pass drc, lvs and
       rebuilt on views that the present source cannot build.
     - low
     - A cell's views are written to a staging folder and moved into build/
       together. A failed build removes every view of that cell from build/.
     - tests/test_bad_inputs.py plants each bad input in a copy with a good
       build and finds the cell's views gone and every other view unchanged.
       tests/mutants/cli_failed_build_keeps_views.patch must fail it.
     - covered
   * - DR21
     - With a 1 ps step, the upset search takes about 17 min on 2 cores
       (5,400 transients of 0.37 s each on the extracted TH22), and the CI
       budget allows 9 min.
     - low
     - Upset transients run with a 5 ps maximum step, at 0.07 s a run and
       about 3 min in all. The generality run and the adder's signoff have
       rows of their own in the CI budget.
     - Step times printed by .ci/run.
     - the upset bench runs at a 5 ps largest step, every node and hold
       state of a cell in one deck; in `yardsizer upset` at 9a4a260 a run
       took longer than planned (8 s at tt and 12 s at ss for the 28
       instances of ys_thand0_1 over 3.25 ns), and the searches took 107 s
       at tt and 128 s at ss with six runs at once (18 min of CPU); in the
       CI run at 6d2544e they took 609 s (tt) and 623 s (ss) beside the
       logic and arcs checks on 2 cores, and the signoff step 1034 s
       against 505 s at 0e538f4

Euler tours in lclayout
-----------------------

The present work found a further case when it moved to stored placements.
lclayout 0.0.18 chose between two equal Euler tours of the TH23 by set order.
On Python 3.11 that order follows string hashing and the hash of None, which
is an address, so two placements alternated from run to run. lclayout now runs
with PYTHONHASHSEED=0 under ``setarch --addr-no-randomize``, and six runs of
lclayout in that setting gave one placement.

Later review of the plan
========================

A later review of the plan found three more cases. They were found by reading
the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - The TH34w2 sum gates get the same carry rail on their weight-2 input
       instead of the opposite one. Every DATA wavefront still asserts exactly
       one rail of each output and every NULL clears them, so data_wavefront,
       null_wavefront and vectors pass. LVS passes too, because its schematic
       comes from the same netlist. Swapped sum rails pass as well.
     - high
     - The wavefront bench checks the asserted rail of sum and carry against
       A+B+CI, computed in the bench, for all eight vectors. A fault with
       swapped rails is added.
     - Wavefront bench and the swapped-rail fault.
     - waits for the block (listed in signoff/pending)
   * - 2
     - TH34w2 has four PMOS in series against the keeper NMOS, the weakest
       reset stack in the adder. The locked limits hold no hysteresis,
       contention or upset row for it.
     - high
     - Hysteresis, contention and upset rows for ys_th34w2_1 in the project's
       signoff configuration. The build fails when a state-holding cell in
       tech/cells.toml lacks any of these rows.
     - tests/test_coverage.py for the build check, and the new rows.
     - build check in place, rows wait for ys_th34w2_1 (listed in
       signoff/pending)
   * - 3
     - The inner nodes of a reset or set stack are precharged and then
       isolated. An input that falls while another stays asserted connects
       the trapped charge to Y, which only the weak keeper holds, and a gate
       that should hold can flip.
     - medium
     - The hysteresis bench and the keeper loop apply the worst
       charge-sharing order of each stack, in both stored states, at tt, ff,
       fs and sf. Keeper points that lose state are rejected.
     - Probe on ys_th22_1, then rows of the hysteresis bench.
     - covered: rows hysteresis_* of every built cell run every order in
       both stored states after the stack's inner nodes are trapped (below)
       at tt and ss, and the project's rows charge_sharing_* run the same
       cases at ff, fs and sf

We ran the third case on ys_th22_1 with ``python tests/cases/charge_share_probe.py``
(deck benches/charge_share_probe.sp) on the netlist that ``signoff extract``
wrote from the layout built at commit 02836b5, and got the same figures as on
the build of commit 4f252ca. It covers tt at 1.20 V and 25 C, ff at
1.32 V and -40 C, fs and sf at 1.08 V and -40 C, and ss at 1.08 V and 125 C,
with 20 ps and 200 ps input edges and all four orders of the two inputs, in 40
ngspice runs. The gate kept its state in every run:

* With Z at 1, pr1 was trapped at up to 1.50 V (ff) and shared onto Y when B
  fell. Y never rose above 4 mV, and the lowest Z was 1.053 V (ss, 20 ps),
  81 mV above the 90 % level.
* With Z at 0, ns1 was trapped at down to -0.30 V (sf) and shared onto Y when
  B rose. Y never fell below 1.077 V, and the highest Z was 15 mV.

We read this as the effect of the stack order. B drives the device next to Y
in both stacks, so while B moves, the opposite device on Y is still on and
takes most of the charge. The edge of B also pulls Y the other way through its
gate capacitance, and the probe did not separate the two effects. Deeper
stacks (THand0, TH34w2) were not built then. The probe is not part of CI,
and its figures are not checked against a second simulation.

The hysteresis bench now takes the case to every built state-holding cell,
ys_thand0_1's four-high stack among them. Each case first raises every input
at once, so that the reset PMOS turn off before Y falls and the stack's inner
nodes stay near VDD, or lowers every input at once, which traps the set
network's inner nodes near VSS. It then moves the inputs one at a time in one
order, every order a case, and the held output must stay within 10 % of its
rail throughout. The bench runs at typ_1p20V_25C and slow_1p08V_125C, each at
-40 C and 125 C, under signoff. A second bench runs the same cases at ff,
1.32 V, and at fs and sf, 1.08 V, all at -40 C, where the probe trapped the
most charge, for rows of the project's own (charge_sharing_*), because the
locked rows name the signoff corners alone.

Review of the third plan
========================

A third review read the plan once it gave the router a second layer, compared
the cells with kit compositions, added a second sizing axis and set a floor on
the critical charge. It ran extracted and schematic-level benches with the
kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR22
     - Read edge by edge, the kit delay ratio makes ys_th22_1's worst edge
       its set (104 against 82 ps at 5 fF, 1.28 at tt and 1.31 at ss). No
       sizing of the reset side moves it: at the limit of the second axis
       (reset 1.90 um, inverter 1.48/2.24 um) it grows to 1.29 and 1.33. The
       kit compositions set fast and reset slowly, and our cells do the
       reverse.
     - high
     - The delay ratio is that of the DATA-NULL cycle through the cell: the
       worst set plus the worst reset delay over every input order, each
       timed to its later output, and the larger of the two loads' ratios.
     - The kit comparison bench and its hand-division test; the locked
       kit_delay rows.
     - the bench measures the cycle ratio (tests/test_kit_bench.py divides
       its printed cycles by hand); every kit_delay row but ys_th33_1's
       fails and stays in signoff/pending with its figure
   * - DR23
     - The adder's locked cycle row (1.259 ns, the kit-cell adder extracted
       without routing) fails before any layout. With library sizes at
       schematic level the adder cycles in 1.308 ns (NULL 0.812 ns through
       the four-high TH34w2 and three-high TH23 reset stacks), and ours is
       routed while the kit's is not.
     - high
     - The adder's kit rows are stretch goals until the kit adder is routed
       and extracted the same way. ys_th34w2_1, ys_th12_1 and ys_th23_1 go
       through the second sizing axis with the adder's cycle as the target
       (1.165 ns with every reset stack at 1.90 um).
     - The adder's wavefront bench and sizing table.
     - waits for the adder (listed in signoff/pending); ys_th23_1 is built
       with the sizes of the contention probe
   * - DR24
     - The locked energy rows (ratio 1.0) fail as built (extracted 1.04 to
       1.07 for ys_th22_1 and ys_th23w2_1), and doubling the output inverter
       pushes them further (0.95 to 1.05 at schematic level). Nothing in the
       plan lowered energy.
     - medium
     - The second axis widens the reset stack first, the inverter only where
       the 20 fF delay needs it, and narrows the keeper PMOS (0.91 at
       0.15 um). Only points that meet every locked row at both corners are
       chosen.
     - The keeper loop's table; the locked kit_energy rows.
     - covered for ys_th22_1 and ys_th23_1: their chosen points have energy
       ratios of 0.90 and 0.80 at tt (run at 180d094); ys_th23w2_1's cycle of
       A alone, which that run did not count (L1), leaves it at 1.19 and
       listed
   * - DR25
     - Choosing the keeper on first-axis figures and then holding it
       conflicts with the 8.8 fC floor: Y of ys_th23w2_1 holds 9.16 fC at
       0.15/0.58 um, 8.33 fC at 0.15/1.0 um, and 11.16 fC at 0.15/1.0 um
       once the reset stack is 1.90 um and the inverter doubled.
     - medium
     - The choice is made over the points of both axes together, among
       those that meet the locked rows (critical charge, contention,
       hysteresis, kit ratios).
     - The keeper loop's table and its choice test.
     - covered: the loop chooses over both axes among the points that meet
       the locked rows; ys_th23w2_1, resized since for L1, misses its kit
       delay row by 13 % (tt) and 12 % (ss) and stays in signoff/pending

The review did not show the margins of the Metal2 trunks or the cost of the
trunk search. The present work draws the trunks to the kit's Mn rules from
its rule file, with Vn.c1 standing in for the Metal2 endcap round Via1, which
the rule file lacks (0.05 um, as M2.c1 in the kit's full rule deck). In the
clean-clone CI run at commit 3ca4bed, drc, lvs, pex, lef, abutment and routed
passed with ys_th23_1 and ys_thand0_1 and their trunks, and drc and lvs with
the generality gates and theirs. The pin check refuses a via site within the
Metal2 space of a trunk (tests/test_pins.py). In that run the trunk search
took at most 0.7 s on a library cell (ys_thand0_1) and the build step 3 s,
once the Metal1-only search that fails is cut short: where the nets can't
take tracks with every trunk as short as its own stubs and pads allow, no
choice of pin tracks is tried. The slowest generality gate, ys_th34w2_g, took
10.0 s.

Random width faults
===================

A random draw of width faults in the extracted ys_th23w2_1 and ys_th22d_1
(seed 20261220, one device a fault, at three times or a third of its width)
was caught by none of the project's checks before the hysteresis, contention
and kit benches. Three of the survivors matter, and each is now a fault that
signoff plants in a copy, builds, extracts and runs:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - survivor
     - fault
     - must fail
     - what we saw
   * - The reset PMOS next to VDD in ys_th23w2_1 at a third of its width:
       the cell never resets at fs, 1.08 V, -40 C.
     - th23w2_reset_narrow (the whole stack at 0.375 um, because the cell
       table sizes it as one)
     - spec:contention_th23w2_1
     - caught in the CI run at commit 35e8310 (pass 0); in a local run of
       the patched copy the resets at fs never completed
   * - The lower set NMOS of the B-C branch of ys_th23w2_1 at a third: the
       set through B and C took 1098 ps at sf, 1.08 V, -40 C.
     - th23w2_set_branch_narrow (XNS3 at 0.245 um)
     - spec:contention_th23w2_1
     - caught in the CI run at commit 35e8310 (pass 0); in a local run of
       the patched copy, drawn and extracted at 0.245 um, the set through B
       and C never completed at sf, so the pass row catches it before the
       delay row
   * - The pair PMOS that pulls Z up in ys_th22d_1 at a third: Z rose in
       3.94 ns at ss, 1.08 V, -40 C.
     - th22d_pair_pmos_weak (XPZ at 0.15/0.20 um, about a third of the
       drive, because 0.10 um is under the kit's least width)
     - spec:contention_delay_th22d_1
     - caught by 30 ps in the CI run at commit 35e8310: Z rises in
       1.030 ns at fs against 0.621 ns; in a local run of the patched copy
       the hysteresis bench, whose window is 3 ns, did not catch it

Faults found in the built library
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 25 25

   * - id
     - failing case
     - fix
     - covered by
   * - L1
     - The kit bench timed and metered only cycles in which every input
       rose, so ys_th23w2_1's cycle of A alone, 1.43 times the kit's energy
       (signoff sim at 6539b65), went unseen.
     - Every cycle that sets the cell counts.
     - tests/test_kit_bench.py; kit_energy_th23w2_1, listed
   * - L2
     - Side states were chosen at the middle grid point only: ys_th23_1's B
       rise at ss, 2.5074 ns and 1 fF lay 7.8 % under its slower state
       (Liberty at 823adf0).
     - Every point takes its own slowest state.
     - tests/test_side_states.py
