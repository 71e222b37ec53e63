Design review
=============

The table below lists every failing case found in two reviews of the cureg plan, with the change to the design that answers it and the test that covers it. Rows DR1 to DR10 come from the design review. Rows DR11 to DR13 come from the second review of the plan, which worked from the plan and the specification without simulation. Row DR14 was found when the C-element's models were first run through signoff. Rows DR15 to DR18 come from the review of the HV cells, which worked from the requirements and the plan with short ngspice runs on the kit's models. Rows DR19 to DR22 come from the review of the bit row, the macro floorplan, TFF speed and the SEU study, which worked from the requirements, the plan and the kit's files by reading. Rows DR23 to DR27 come from the review of the cells after the macro, the shifter's undershoot, the package's imports, the CI budget with the macro and the datasheet, which worked from the requirements, the plan, the thesis, the kit's files and the landed project by reading and one short synthesis probe.

Most covering tests belong to parts that are not built yet. For those, the last column names the row of the pending list that holds the part. The row stays on the list until the part is built and its test passes.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - id
     - failing case
     - severity
     - fix in the design
     - covered by
   * - DR1
     - With an inverter kept ahead of the feedback delay element, as in the thesis, the TFF hold loop has three inversions. A closed latch then rings with a period of about four t-delta.
     - high
     - The inverter is left out. MSetup drives the feedback delay element, which drives the feedback tri-state inverter, so the loop has two inversions. The QF stage is an inverter or a buffer, chosen so that CTRL = D.
     - signoff logic on cureg_tff_1 at typ and slow. The ``holdloop`` bench on the extracted slice at typ and slow, with our row ``hold_loop``: after a write of each level, each latch is held closed for at least 20 t-delta measured in the same run, from 6 t-delta after the closing edge, and MHold and SHold must not cross VDD/2 (``cureg/study/holdloop.py``, tests in ``tests/test_holdloop.py``). The schematic run in ``tests/test_tff_schematic.py`` holds the same case before layout.
   * - DR2
     - ISO and the clamp's A input swing to 3.3 V. Without ``levels``, signoff drives them from the 1.2 V rail, below the trip point of an HV inverter. The clean clamp then fails logic, and the A and ISO swap fault can't be caught.
     - high
     - Every 3.3 V pin, input or output, states its swing with ``levels``. HV inputs name VDDH as their related power pin in Liberty.
     - signoff logic on cureg_isoclamp_1 at typ and slow, with ``levels`` on A, ISO and Y and ``bias = {VDDH = "vddh"}`` in ``signoff/cureg.toml``, and on cureg_lsup_1 with ``levels`` on X. The fault ``iso_swap`` swaps A and ISO on the clamp's gates, regenerates its layout and is caught by that logic check. The Liberty of both cells names VDDH as the related power pin of every 3.3 V pin. signoff logic, liberty and arcs on cureg_bit_1 and cureg_reg8, at typ and slow, with ``levels`` on ISO and CTRL and the same ``bias``; the Liberty of both names VDDH as the related power pin of ISO and CTRL.
   * - DR3
     - The flow buffers block ports by default. A 1.2 V kit buffer on ISO can't lift the clamp input to its trip point and loses power with VDD, so isolation fails exactly when it is needed. DRC and LVS of the routed block still pass.
     - high
     - The block sets DONT_BUFFER_PORTS and keeps the ISO and CTRL nets dont_touch. Our domain check fails the final database if a kit cell pin sits on a net that reaches a 3.3 V pin of the macro.
     - The routed block cfgblk sets DONT_BUFFER_PORTS in ``flow/cfgblk/config.mk``. Note that the resizer can still buffer a port net for fanout, as it does on RST_N. The dont_touch on ISO and CTRL and the domain check, with a test case that puts a buffer on ISO and must fail, come with the macro in the routed block (``plan:block:macro-grid``, ``plan:check:domain``).
   * - DR4
     - Signoff re-simulates the macro's arcs bit by bit on about 1,050 devices. With the 3.3 V arcs included, that is about 256 transients over two corners, near four core-hours.
     - high
     - The macro's Liberty carries only the 1.2 V interface (CLK to Q, D setup and hold). CTRL and ISO carry a direction, a related power pin and levels, and the bit keeps every arc. The macro is extracted C-only, and its re-simulation has its own budget line.
     - The macro's Liberty (``lib/cureg_reg8_typ.lib``, ``lib/cureg_reg8_slow.lib``) has arcs on CLK, D and Q only, and signoff's liberty and arcs checks run on it at both corners. The extraction is signoff's default, C-only. Each Q[i] has CLK to Q tables measured on that extraction by ``cureg macro`` (``cureg/char/macroq.py``), measured at 1 and 6 fF in twelve runs of the whole macro, and at 24 fF the bit's own moved by what the macro adds at 6 fF. In the 6-core CI run on 34e0b95 the macro's arcs ran one deck of 7 transients at typ and decks of 21, 1 and 2 at slow, each transient replaying the vectors from power-up on the 744 devices in about a minute at slow, and the arcs check took 2255 s. The deck of 21 transients at slow took 1335 s of one core when run alone in the work tree that became 3ab6306. Its items that fail stand on the pending list (``cureg:arcs:cureg_reg8/...``), and the stage times are in the README's CI time (``plan:ci:macro-resim``).
   * - DR5
     - A budget stated for 8 cores hides the cost on fewer cores. Characterisation alone takes about 32 minutes on two cores, and the whole CI run then exceeds 60 minutes there.
     - high
     - The budget is kept in core-minutes and must fit in 40 minutes on 8 cores. The TFF and the bit use 3 by 3 grids with every output loaded in one run. One run pinned to two cores is timed and its time kept in the README. A breach stays on the pending list with its measured time.
     - CI stage times, printed by every run, and the README's CI time. ``cureg char`` and the unit tests count their workers from the CPUs that the process may run on. ``.ci/run`` took 2208 s on all 8 cores on a fresh clone of 759054e, within the 40 minutes, and 4051 s in a two-core run of 39fb3e9 beside a 6-core one, over the 60 minutes (``plan:ci:two-core``).
   * - DR6
     - Cell width in whole sites does not force stacked gates to Gat.b, so a model without Gat.b may return the same layout and the poly spacing fault is not caught. Where gates are pulled together, two gates at zero gap merge into one that Gat.b never measures.
     - medium
     - A last objective term packs the diffusion span on the 5 nm grid. Distinct gates keep a floor of one grid step apart, separate from Gat.b. The solver package versions are pinned.
     - Unit tests in ``tests/test_leaf.py`` require, on a two-NMOS stack case, the stacked gap to equal Gat.b with the rule and to be smaller without it, and the two layouts to differ. On the C-element the gap is 0.35 um, because B's poly pad lies between the gates, and that case is a listed miss (``plan:test:celem-stacked-gap``). The fault ``poly_spacing_deleted`` in ``signoff/cureg.toml`` fails drc on the C-element.
   * - DR7
     - Macro energy and leakage copied from one bit are about 8 times too low, far outside the tolerance of signoff on these figures.
     - medium
     - Energy, leakage and the capacitance of shared pins are summed over the N bits and the tap slices. The assembled figures are compared once with a whole-macro ngspice run at typ.
     - signoff's arcs on cureg_reg8, and ``python -m cureg.study.macrosum``, which the macro's make stage runs and which fails beyond 10%. In the work tree that became da901c9 the sums were within 0.96% (CLK capacitance), 1.57% (leakage with every bit storing 0) and 5.10% (energy per CLK cycle with D held) of one whole-macro run at typ. The first comparison found the summed CLK capacitance 20% low, because the macro's own CLK wiring (6.73 fF) was in no bit, and the bits' leakage 11.5% low in their Liberty. The Liberty now adds the macro's wiring on CLK and ISO, and on the bits' own clock nets, from its extraction, and the characteriser's window integral interpolates at the window's ends. The runs behind the macro's CLK to Q tables also give the energy of a write of every bit, which ``cureg macro`` prints beside eight times the bit's, and which was 7.6% above it at typ and 5.7% at slow in the work tree of ce9de4b.
   * - DR8
     - A tap slice spanning both domains would need its VDDH NWell about 2 um inside the cell, so it could not merge with the HV column. The routed block has no VDDH in its rows either.
     - medium
     - cureg_tap_1 is a 1.2 V row cell with a VDD NWell tie and a VSS substrate tie. Each HV block ties its own VDDH NWell and substrate.
     - signoff drc, lvs, lef and abutment on cureg_tap_1, which abuts itself, every other row cell and the kit's cells. signoff drc on the HV blocks and on cureg_reg8, whose eight flipped rows hold every junction of the bit's rows and a tap slice at the west end of each.
   * - DR9
     - Zero-activity energy compared with the clock pin's C times V squared is off by a factor of about 8. Signoff draws energy from the cell's supplies, and the internal clock nets dominate it.
     - medium
     - Zero-activity energy is compared with the sum of C times VDD squared over the internal clock nets of the extracted netlist.
     - ``tests/test_energy.py`` compares, at typ, the zero-activity energy per cycle of the extracted cureg_tff_1 and sg13g2_dfrbp_1 with the sum of C times VDD squared over their internal clock nets (CN and CP, clkneg and clkpos), each net's C being its wiring, gate and diffusion capacitance, within 0.7 to 1.4. ``cureg compare`` prints both figures and their ratio in ``doc/compare.md``.
   * - DR10
     - A pulse is filtered only while it is shorter than the faster edge of the delay element. If t-delta is taken from the slower edge or the mean, a 0.95 t-delta pulse can pass the filter and upset the TFF.
     - medium
     - t-delta is the lesser edge delay of the element as loaded in the TFF. We aim to balance the two edges within 5%.
     - The tdelta_min row at typ and slow on the extracted cureg_tdly_1, loaded by a C-element as in the TFF. The bench prints both edges and ``cureg/study/tdelta.py`` takes the lesser, with its tests in ``tests/test_tdelta.py``. The ``pulses`` bench takes the lesser edge inside the slice for its widths (DR12).
   * - DR11
     - One strike on adjacent hold and setup diffusions upsets both nodes. About one t-delta later both C-element inputs are wrong together, and the error comes back every t-delta, so the control line pulses and the latch may settle wrong. The delayed hold and feedback nodes behave the same way. Neither pair was listed for hardening spacing, so the tiler could place them side by side. Both latches are exposed.
     - high
     - Hold with setup and delayed hold with feedback are added to the TFF's pairs in ``rules/hardening.toml``, for the master and the slave. The full list has not yet been confirmed with simultaneous two-node strikes.
     - The hardening_spacing row, whose figure ``cureg spacing`` measures on the drawn cureg_tff_1 with klayout.db's net extraction, over all eight pairs of ``rules/hardening.toml``. The fault ``spacing_pairs`` places the master C-element beside the tri-state inverters that drive MHold and must fail that row. Unit tests in ``tests/test_spacing.py`` and ``tests/test_tile.py``. A two-node strike study is still to come (``plan:study:seu-pairs``).
   * - DR12
     - The pulse bench fixed widths, senses and clock phases but not when the pulses arrive. A flip-flop with no filter would pass it. D pulses away from the CLK edge are never captured, and a CLK pulse with D equal to the stored bit writes the same value again. A broken filter could ship.
     - high
     - The bench sweeps D pulses across the rising CLK edge. CLK pulses are applied with D opposite to the stored bit and the master settled. The same bench must fail on an unhardened flip-flop (sg13g2_dfrbp_1).
     - The ``pulses`` bench on the extracted cureg_tff_1 at typ and slow gives the pulse_immunity row its figure: D pulses centred from -3 to +1 t-delta around the rising CLK edge in steps of 0.25 t-delta, CLK pulses of both levels with D opposite to the stored bit, both stored bits, widths of 0.5 to 0.95 t-delta measured in the same run. The same cases run on the extracted sg13g2_dfrbp_1, and our row ``pulses_catch_dff`` asks that they upset it at least once. The design and the outcomes past t-delta are in ``doc/pulses.md``, and the judging code has its tests in ``tests/test_pulses.py``.
   * - DR13
     - Each latch accepts new data only if it stays open for more than about one t-delta. A clock with a short high or low phase can lose a write while setup and hold still pass, and the Liberty has no limit that shows it.
     - medium
     - Minimum CLK high and low widths are characterised at both corners, judged on the final QF with D changed beforehand. They go into the Liberty of the TFF, the bit and the macro, and into the datasheet.
     - ``cureg char tff`` finds the least CLK high and low widths at typ and slow by bisection, judged on Q, QN and QF 6 t-delta after the pulse with D moved long before, and states them as ``min_pulse_width`` in the TFF's Liberty and as ``$width`` checks in its Verilog model. signoff's arcs check finds the slice working at each width and disturbed 30% short of it. The bit and the macro state them too, and the datasheet takes them when it is written (``plan:doc:datasheet``).
   * - DR14
     - A trireg output in the C-element's Verilog shows the held value while A and B differ. The three-state Liberty view, and signoff's logic check on the transistors, take the output as floating there, so the two views disagree. Icarus Verilog 13 and Verilator 5 also refuse trireg.
     - medium
     - The model drives z while A and B differ. That the extracted cell keeps its value in those states, through charge sharing with the stack's inner node, is checked in ngspice.
     - signoff logic and liberty on ``cureg_celem_1`` at typ and slow. The hold test in ``tests/test_spice.py``.
   * - DR15
     - With VDD at zero, A at zero and ISO high, both pull-downs of the cross-coupled shifter are off and its low node is held by nothing. It drifts to 0.78 V at typ and 1.07 V at slow in DC, so a 3.3 V inverter fed by it draws microamps, far above the specification's 100 nA a bit. A transient of microseconds reads picoamps and would pass.
     - high
     - The shifter's output X is its latch node, with no inverter of its own. The clamp is two NOR2 gates on ISO, N1 = NOR(A, ISO) and Y = NOR(N1, ISO), so every pull-up path is cut by a PMOS on ISO while ISO is high. VDDH current is taken from DC operating points in both stored states.
     - The poweroff_current row at typ and slow on the extracted cureg_bit_1, from DC operating points in both states of the shifter's latch, each checked to be in its state (``cureg/study/poweroff.py``, tests in ``tests/test_poweroff.py``). sg13g2_LevelUp is reported beside it, driving the same clamp, in the same state.
   * - DR16
     - The LV row keeps the lowest NMOS edge at 0.48 um. An HV NMOS gate there is 0.30 um from the substrate tie's pSD, against pSD.j1 of 0.40 um.
     - medium
     - HV leaves take their row edges from the ``[hv]`` table of ``rules/slice.toml``, the NMOS between 0.58 and 1.18 um. A wider device is folded into equal fingers of at most 0.60 um.
     - signoff drc on cureg_lsup_1 and cureg_isoclamp_1. ``tests/test_hv.py`` holds every edge of the ``[hv]`` table to the kit's rules by name, and shows the shifter's 1.8 um pull-downs folded into three 0.6 um fingers.
   * - DR17
     - signoff takes a block's area as the bounding box of every drawn layer, wells and ThickGateOx included, not its LEF outline. The HV blocks draw about 4.5 um high, so a 28-site shifter measures 60.1 um2 and fails its 60 um2 row.
     - medium
     - ``cureg leaf`` takes the drawn outline's area, prints it beside the cell's locked area row, and writes no view when it is over the row.
     - The lsup_area and isoclamp_area rows at 53.98 and 23.71 um2. ``tests/test_hv.py`` checks the area as the bounding box of the drawn layers, a case just past each row that writes nothing, and a missing or garbled row.
   * - DR18
     - The plan's power-off limit was 10% of VDDH, 0.33 V at typ. A line at 0.31 V passes that and fails the specification's 0.3 V.
     - low
     - The bench's figure is judged by the specification's row, 0.3 V at both corners.
     - The poweroff_clamp row at typ and slow, on the extracted cureg_bit_1. In ``tests/test_poweroff.py`` a line at 0.31 V at typ gives a figure above the row's limit, read from the locked limits file, while lying within 10% of VDDH.
   * - DR19
     - The macro brought VDD, VSS and VDDH out as vertical Metal4 stripes, to be reached from TopMetal1. Both layers are vertical in this kit, and the block's TopMetal1 stripes are 2.2 um wide on a 75.6 um pitch, so a placed macro about 30 um high is left with a supply open. The flow's PDN step does not check the grid, so the open would first show in the routed LVS.
     - high
     - The routed block gives the macro its own grid: horizontal Metal5 straps of VDD, VSS and VDDH over the macro, joined down to its Metal4 pins and up to at least one TopMetal1 stripe of each net that crosses it. The macro leaves Metal5 free.
     - Not built. The pending row plan:block:macro-grid holds it until signoff's routed LVS on cfgblk shows every supply pin of cureg_reg8 joined.
   * - DR20
     - A whole SEU sweep (every net of the TFF and of sg13g2_dfrbp_1, two states, two clock phases, two source shapes, a bisection of about seven runs) is about 6,000 transients and several hundred core-minutes, far past the CI budget.
     - high
     - The whole sweep is the ``cureg seu`` report outside CI, committed with its run. CI runs the ``seu`` bench on a fixed list of nets with one source shape at both corners, one ngspice session a net, and prints its core-minutes.
     - Not built. The pending row plan:study:seu holds it until the ``seu`` bench runs in CI within its budget.
   * - DR21
     - With a 200 ps long-tail source, one strike of about 150 fC on MSetup keeps it wrong for longer than t-delta and upsets the latch alone. A rule that any pair upsetting below 1 pC is a hardening pair would then flag about half of all pairs, whatever the second net.
     - medium
     - A pair is a hardening pair only when its two-node critical charge is below half the lesser single-node critical charge of its two nets, with the same source shape. The pairs report prints the single-node figures beside each pair.
     - Not built. The pending row plan:study:seu-pairs holds it until the ``cureg seu --pairs`` report is committed.
   * - DR22
     - A C times V check on the least charge per net and state passes a swapped strike sense, because on a CMOS storage net an inverted source turns the n-hit into the p-hit and leaves the least unchanged.
     - medium
     - Every SEU figure is reported per hit kind. The hand check takes one named sg13g2_dfrbp_1 storage net: stored high, its n-hit upsets within a stated band of C times VDD and its p-hit takes 1 pC without upset, and the reverse stored low.
     - Not built. The pending row plan:study:seu holds it until the hand check's unit test and its sign-inverting test patch pass.
   * - DR23
     - signoff's logic check runs one transient a corner. The four-row stack's took 708 s of the 749 s signoff stage on 19957e3, and cureg_reg8 has about twice its devices, so about 20 minutes a corner. With the macro's arcs, the SEU bench and four more cells the two-core run comes to about 100 minutes against the 60 allowed.
     - high
     - The budget is kept in core-minutes with serial lines. The stack leaves the library when the macro is listed. The macro's logic is timed at one corner first, and over 5 minutes a corner it takes a designed ``vectors`` sequence (each bit written both ways with its neighbours opposite, ISO asserted and released with each pattern) while the listed bit keeps signoff's full default. Our own bench then checks the macro's setup and hold, which signoff notes as not simulated.
     - cureg_bitarray_4 has left the library. signoff's own sequence for cureg_reg8 came to a 4.5 us transient a corner, which was stopped after about 5 minutes in a timing run in the work tree of eda811f, against the 157 s that both corners of the designed sequence took side by side there. ``signoff/cureg.toml`` gives the macro such a sequence. Its first form, 16 vectors of 2 ns, ran at both corners in 141 s side by side in the work tree of da901c9, and the present one, 10 vectors with ISO held over every CLK edge, in 111 s in the work tree that became 6a60927. The ``macrohold`` bench and our row ``macro_setup_hold`` check setup and hold of bit 7, farthest from the CLK pin, at the Liberty's values and short of them, at both corners, with D arriving at the stated setup in the hold cases. The two-core time is in the README's CI time (``plan:ci:two-core``).
   * - DR24
     - cureg_ctdff_1 was a row cell with no work in the routed block. signoff's routed check needs every row cell in the block, so it would fail on every landing from the change that lists the CTDFF.
     - high
     - The CTDFF captures the voted status flag in cfgblk.
     - Not built. The pending row plan:cell:ctdff holds it until signoff's routed check passes with cureg_ctdff_1 in cfgblk.
   * - DR25
     - The CTDFF was to be tiled from the TFF's sub-leaves, which hold no DICE latch. Its master loop of two C-elements and our inverting feedback tri-state inverter has three inversions, so a closed master rings with a period near four t-delta, as in DR1.
     - high
     - The CTDFF has a DICE leaf of its own, solved like every leaf, and an inverter between the feedback C-element and the feedback tri-state inverter. Its DICE pairs go into ``rules/hardening.toml``, and its pulse upsets are a figure of its own, never part of pulse_immunity.
     - Not built. The pending row plan:cell:ctdff holds it until the hold-loop and spacing benches pass on cureg_ctdff_1.
   * - DR26
     - The tri-state inverter's kit cell was sg13g2_einvn_1, which the kit does not have (sg13g2_einvn_2 is its smallest, enable active low). Its work was a readback line with several drivers, and two three-state drivers on one net stop the flow's synthesis at ``check -assert``, so the block build fails.
     - high
     - sg13g2_einvn_2 stands beside it. The tri-state inverter drives the block's three-state readback port alone, enabled by a read strobe, with a mux ahead of it.
     - Not built. The pending row plan:cell:tinv holds it until the block stage and signoff's routed check pass with cureg_tinv_1 in cfgblk.
   * - DR27
     - The import rule (leaf never imports the tiler, char never imports a study) was false on 19957e3. ``leaf/split.py`` imported the tiler, which imported it back, and ``char/flop.py`` imported ``study/tdelta.py``.
     - medium
     - The split shifter's assembly is part of the tiler, ``cureg leaf`` reaches it through the tiler, and the t-delta measure (the lesser edge and its error) lives in ``cureg/char/measure.py``, where the characteriser and the studies take it.
     - ``tests/test_imports.py`` reads every import of the package with ``ast``, at any depth of the code, and fails on an import up the layers (cli and check, then tile and study, then leaf and char, then cells, spice and block, then netlist and rules) and on any module that reaches itself. Its planted cases add an import of the tiler to a leaf module and of a study to a char module in a copy of the package, and each must fail; so must a planted circle, a file that does not parse and a module in no layer.
   * - DR28
     - Setup and hold, each searched alone, left D at a new value for 146 to 283 ps, which the hold loops drop.
     - high
     - Holds are searched with D arriving at the stated setup.
     - The ``window`` bench, row ``setup_hold_window``.
   * - DR29
     - The bit's and the macro's Verilog models started storing 0, while the extracted macro powered up storing 0xFF.
     - high
     - Both models start unknown, as the slice's does.
     - The ``powerup`` bench, row ``powerup_model``.
   * - DR30
     - QN was Q through an inverter, so its delay followed Q's load, 15.6 to 24.6% off its table with unequal loads.
     - high
     - QN takes its own inverter off SHold.
     - The ``qnload`` bench, row ``qn_load``.
   * - DR31
     - Neighbouring inner rows' Q runs coupled by 6.08 fF, so CLK to Q moved by up to 12% with what the neighbour wrote.
     - high
     - A VSS shield on Metal3 lies between them.
     - The ``neighbours`` bench, row ``macro_neighbours``.
   * - DR32
     - The ISO to CTRL tables held three slews, and CTRL's fall bends between them, 16.6 ps (8%) off at 340 ps and 24 fF.
     - medium
     - Those tables take seven ISO slews.
     - The ``isoslew`` bench, row ``iso_ctrl_between_slews``.
   * - DR33
     - Scalar setup and hold from 20 and 150 ps D edges left D held between them unwritten from 250 ps D edges.
     - high
     - Setup and hold are tables over D and CLK slews.
     - The ``window`` bench between table points.
   * - DR34
     - Holds searched with one slew for both D edges left D unwritten after a fast arrival and a 600 ps leaving edge.
     - high
     - Holds take the latest of five arriving slews, and setups one room.
     - The ``window`` bench over pairs of D slews.
