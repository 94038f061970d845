Path playback
=============

``irvex path`` times a short path with OpenSTA on our own Liberty of one corner, plays the same path back in ngspice
with the kit's transistor netlists and models, and prints both arrivals stage by stage and for the whole path.

::

    bin/irvex path -kit ihp-sg13g2 -netlist tests/cases/parity4.v -corner hot_1v0

Design
------

tests/cases/parity4.v is the first document's four-bit parity chain of three XORs followed by five inverters. It
instantiates the kit-neutral cells XOR2 (A B X) and INV (A Y). Each kit file maps them to its own cells in
``cell_map``, and the pins keep their names.

.. list-table::
   :header-rows: 1

   * - kit
     - XOR2
     - INV
     - input transition
     - output load
   * - sky130A
     - sky130_fd_sc_hd__xor2_1
     - sky130_fd_sc_hd__inv_1
     - 122.47 ps
     - 4 fF
   * - ihp-sg13g2
     - sg13g2_xor2_1
     - sg13g2_inv_1
     - 96.6 ps
     - 4 fF

The input transition is a slew of the kit's own index (``path_slew``), and the output load is the kit's
``path_load``, 4 fF on both kits. On sky130A it covers the largest net of parity4 (3.84 fF at tt_025C_1v80), and on
ihp-sg13g2 it does not (5.70 fF at hot_1v0). The command works in build/path/KIT/CORNER/ and runs these
steps.

1. It reads the structural Verilog, maps each instance through the cell map and writes the mapped netlist. A
   cell that the map lacks, a net with no driver or two, a pin that the kit's cell lacks and a loop of instances
   each fail with their names.
2. It needs our merged library of the corner, build/lib/KIT/CORNER/irvex_KIT_CORNER.lib, and stops with the
   commands that build it (``irvex fit`` and ``irvex merge``) when it is missing.
3. sta/path.tcl reads the library and the mapped netlist, sets a virtual clock, zero input and output delays, the
   input transition on every input and the output load on every output, and sets
   ``sta_cond_default_arcs_enabled`` to 0, so that each stage is timed by the ``when`` group of the side state that
   the deck plays. It runs report_checks for the worst path, whose start is the chain's input, and then from that
   input with ``-rise_from`` and ``-fall_from``. write_path_spice writes one deck for each of the two paths, and
   write_sdf the design's SDF.
4. We check and complete each written deck (below) and run it in ngspice.
5. sta/read_check.tcl reads the SDF into a fresh OpenSTA with the same constraints and reports the two paths again.

write_path_spice
----------------

The installed OpenSTA (3.1.0) has two faults here.

- Its subcircuit reader takes the last token of every X line of a subcircuit for a cell name, so it refuses the
  kit netlists. We hand it a file of the used cells' ``.subckt`` lines alone, and our deck includes the kit
  netlist in its place.
- It holds every side input of a non-unate arc low, whatever sense the path needs (OpenSTA issue 474). On the
  falling path of sky130A at hot_1v2, a0 falls and u_xor1/X rises, which needs B high, and the deck holds B at 0 V.

For each stage we read the gate line, the pin order from the kit netlist and the side-input sources, and evaluate
the cell's function from our library with the written side levels. When the sense does not give the edges that
report_checks printed at the stage's input and output, we take the one side state that does, set its sources in
the deck and print the correction. No such state, or more than one, fails the command with the instance's name,
since the report does not say which of several states STA timed.

The same check covers the stimulus.

- Every supply source must be at the corner's supply or at 0 V, as the library's ``voltage_map`` says.
- The input source must ramp from one rail to the other in the input transition over the slew thresholds' share of
  the swing, times the library's slew derate (100/60 of it at 20 and 80 %). write_path_spice prints four
  significant digits, so the ramp may differ from that by 0.05 % at most.
- write_path_spice puts no capacitor for the output load, so our deck adds one of ``path_load`` at the path's end.
- Our library declares no wire load and the design has no parasitics yet, so STA loads each net with the pin
  capacitances of its cells and the deck with the cells themselves.
- write_path_spice writes each pin of a net that is off the path as a load cell in the stage that drives the net,
  with its own supply sources. Each load cell's supplies must be at their levels, and an input that it holds must be
  at a rail.
- write_path_spice joins the pins of a net by 0.1 mOhm, and a load pin has no other path at DC. With several load pins
  on one net the operating point fails, so decks/path.sp gives every node a shunt of 1 TOhm, which draws picoamperes.

decks/path.sp then adds the corner's models, temperature and supply, replaces the transient with a 1 ps maximum
step and a stop time of three STA arrivals plus the ramp, and writes the stage nodes with ``wrdata``. Before
ngspice runs, the command reads back from the finished deck its ``.temp``, its model lines, every supply source
and the load capacitor, and fails with that line when one differs from the corner or from the load that STA was
given.

Measures
--------

Each node of the path must cross its threshold once. The chain's input and each stage's input pin are read at the
library's ``input_threshold_pct`` of their edge, and each stage's output pin at its ``output_threshold_pct``. A
node that crosses its threshold more than once or never, or ends more than 1 % of the supply from its final rail,
fails the command with its name. The SPICE arrival of a node is its crossing time less the chain input's, so the
input arrives at 0 as in STA, and a stage's delay runs from its input pin's crossing to its output pin's.

Second simulation
-----------------

For every path we also write a deck of the whole mapped netlist, with no write_path_spice. Its side inputs are
found by a logic simulation of the netlist: among all vectors of the other primary inputs, those in which every
node of the path takes the edges that report_checks printed. They must all give the same levels at the side pins
of the path's cells, and the first of them is played. None, or two with different side levels, fails. The deck
takes its own template, decks/design.sp, filled from the kit file and the corner. The two decks must give the
path's arrival within 1 %, which catches a swapped edge or a wrong side level in either.

Gate
----

The whole-path arrival of STA must agree with ngspice within 10 % for each edge. This is an accuracy gate. The
command exits non-zero when it misses, and make check runs it on sky130A at hot_1v2 and on ihp-sg13g2 at hot_1v0.
The report also prints each stage's delay and its error, because STA propagates the slowest slew of a pin over all
its arcs, so a single stage can differ by more than the whole path.

SDF
---

write_sdf writes six decimals of the library's time unit (``-digits 6``, since its default of three moves the IHP
arrivals by 0.14 %). A fresh OpenSTA reads the SDF back. Each path's arrival must agree within 0.1 % with the
first session, and so must every arc delay of every instance, which both sessions print with ``report_edges``. Any
error or warning in either log fails.

An SDF IOPATH without COND annotates every timing group between the same two pins, so the last of them would set
the delays of all. Each timing group of our Liberty that shares its pins with another therefore carries an
``sdf_cond``.

- A group with a ``when`` takes its Verilog form, such as ``B == 1'b0`` for ``!B``.
- A sky130A unate group of a non-unate pair, which has no ``when``, takes the condition of its side states.
- The IHP ``non_unate`` default group, which holds every state, takes none. OpenSTA's reader lets its IOPATH
  annotate every group of the two pins, so we write it after the conditional groups of its pin. write_sdf writes
  the groups of a pin in reverse, so its IOPATH comes first and the COND entries then set their own groups.

Results
-------

``irvex path`` on the libraries that ``make lib`` built at commit ef0a9f1 for each kit's CI corners gave these
arrivals. The figures are in picoseconds.

.. list-table::
   :header-rows: 1

   * - kit and corner
     - path
     - STA
     - SPICE
     - error
     - whole netlist
     - after read_sdf
   * - sky130A hot_1v2
     - a0 rise to y fall
     - 1283.89
     - 1284.36
     - -0.04 %
     - +0.001 %
     - -0.0001 %
   * - sky130A hot_1v2
     - a0 fall to y fall
     - 1304.67
     - 1308.72
     - -0.31 %
     - -0.001 %
     - +0.0000 %
   * - ihp-sg13g2 hot_1v0
     - a0 rise to y fall
     - 740.29
     - 734.35
     - +0.81 %
     - -0.000 %
     - +0.0001 %
   * - ihp-sg13g2 hot_1v0
     - a0 fall to y rise
     - 728.23
     - 685.27
     - +6.27 %
     - -0.000 %
     - -0.0001 %

- On the falling sky130A path a0 falls and u_xor1/X rises, so u_xor1/B must be high. write_path_spice held it at
  0 V, and the command set it to 1.2 V and said so. No other side level was wrong.
- The IHP falling path is the widest. STA gives each pin the slowest slew of all arcs into it, so at u_xor1/X it
  takes 90.0 ps, where the deck's own arc (A falling, B low) gives 53.4 ps. Each next stage then starts from a
  slower edge than the deck plays, and u_inv1 alone is timed 31.7 % slow.
- Single inverter stages differ by up to 13.5 % in both kits (u_inv5, at the 4 fF load), in both directions, while
  the whole paths stay within 1 % except the IHP falling one. A stage is timed from a ramp and played from the
  previous gate's curved edge.
- The whole-netlist deck agrees with the played-back one to 0.001 %, since both hold the same transistors and the
  same side levels.
- The libraries of commit 21b0aed, before the pin capacitance took the larger of its two charges, gave the same
  arrivals within 0.05 %.

Heavily loaded net
------------------

tests/cases/nand2_fanout.v times a net that real gate inputs load heavily. buf_1 drives nand2_1 A with B high, and
nand2_1's output carries eight inv_8 A pins and the inv_1 at the path's end, whose output carries the path load. The
inv_8 outputs are left open. The kit files map its cells NAND2, BUF and INV8 beside XOR2 and INV. The net holds 80 % of
nand2_1's max_capacitance on sky130A at tt_025C_1v80 and 66 % on ihp-sg13g2 at typ_1p20V_25C, by the charge over the
swing.

tests/path.test runs ``irvex path`` on it with each kit's committed sample. It holds two arrivals of each path to the
whole-path bound of 10 %, the loaded net's (path-10.1 on sky130A, path-10.3 on ihp-sg13g2) and the path end's (path-10.2
and path-10.4). A path is named by its input's edge, so on "a rise" the net falls.

We ran the same netlist at every CI corner on the libraries of ``make lib`` at commit 21b0aed and at commit ef0a9f1,
where rise and fall capacitance became the larger of the charge over the swing and the charge up to the delay threshold
(characterisation note, section "Input capacitance"). The table gives the STA error of each arrival against ngspice.
The whole-netlist deck agreed with the played-back one within 0.001 % in every run.

.. list-table::
   :header-rows: 1

   * - kit and corner
     - path
     - net, 21b0aed
     - net, ef0a9f1
     - end, 21b0aed
     - end, ef0a9f1
   * - sky130A tt_025C_1v80
     - a rise, net falls
     - +20.24 %
     - +20.66 %
     - +1.49 %
     - +1.75 %
   * - sky130A tt_025C_1v80
     - a fall, net rises
     - -15.66 %
     - -1.67 %
     - -11.47 %
     - +1.57 %
   * - sky130A hot_1v2
     - a rise, net falls
     - +17.65 %
     - +17.66 %
     - -0.53 %
     - -0.53 %
   * - sky130A hot_1v2
     - a fall, net rises
     - +2.44 %
     - +2.43 %
     - -8.72 %
     - -8.73 %
   * - sky130A cold_1v2
     - a rise, net falls
     - +16.20 %
     - +16.21 %
     - -6.91 %
     - -6.91 %
   * - sky130A cold_1v2
     - a fall, net rises
     - +20.14 %
     - +20.14 %
     - -6.41 %
     - -6.41 %
   * - ihp-sg13g2 typ_1p20V_25C
     - a rise, net falls
     - +4.53 %
     - +4.54 %
     - -3.36 %
     - -3.36 %
   * - ihp-sg13g2 typ_1p20V_25C
     - a fall, net rises
     - +9.34 %
     - +9.35 %
     - -8.10 %
     - -8.10 %
   * - ihp-sg13g2 hot_1v0
     - a rise, net falls
     - -0.28 %
     - -0.28 %
     - -2.82 %
     - -2.82 %
   * - ihp-sg13g2 hot_1v0
     - a fall, net rises
     - +11.67 %
     - +11.68 %
     - -7.05 %
     - -7.04 %
   * - ihp-sg13g2 cold_0v6
     - a rise, net falls
     - +47.10 %
     - +46.96 %
     - -7.17 %
     - -7.25 %
   * - ihp-sg13g2 cold_0v6
     - a fall, net rises
     - +35.49 %
     - +35.37 %
     - -9.47 %
     - -9.55 %

- On sky130A at tt_025C_1v80 inv_8 draws its Miller charge before the 50 % point of a rising net, and its rise value
  went from 16.45 to 19.54 fF. The rising net and the end past it came within the bound.
- The falling net at tt_025C_1v80 stays 20.7 % late, and path-10.1 stands on signoff/pending. Its delay wants the
  charge up to the threshold, 13.25 fF a pin, while the inv_1 past it waits on the slow tail of the net below 50 % and
  needs at least the charge over the swing. In a one-off run on the sample with the charges up to the threshold of
  inv_8 and inv_1 patched in, the falling net came within 0.2 % and the inv_1 output past it 14.3 % early.
- At the other corners the charge up to the threshold is below the charge over the swing on nearly every pin, so the
  written values and the arrivals hardly moved. The nets that miss stay late, by up to 47.0 % at ihp-sg13g2
  cold_0v6, where inv_8 draws 0.68 and 0.63 of its charge over the swing before the threshold. Every path end stays
  within the bound. These corners run outside tcltest, because only the typical libraries are committed.
- OpenSTA sums the rise values on a rising net, so the sky130A bench net holds 95 % of nand2_1's max_capacitance
  there, against 80 % by the charge over the swing.

Limits
------

- ``sta_cond_default_arcs_enabled 0`` also turns off a group without ``when`` on a pin that has groups with one.
  On IHP mux2_1 that leaves A0 with no path, and the command fails on "No paths found". The cell map of parity4
  does not reach it.
- With default arcs turned off, write_sdf gives the IHP default group a zero IOPATH. Our read-back turns them off
  as well, but a tool that reads this SDF with default arcs enabled would time the ``non_unate`` groups at zero.
- The command plays the two worst paths from the chain's input. Paths through other side states, such as the
  ``when B`` arcs of the IHP XORs, are held only by the arc comparison of the SDF read-back.
