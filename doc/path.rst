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

tests/path.test hands ``::irvex::path::run`` two more constraints, which the command line does not take.

- Net loads are capacitors on nets off the timed paths. STA takes each with ``set_load`` on its net. The played-back
  deck hangs it on the output of the load cell that drives the net, inside that cell's stage, and the whole-netlist
  deck on the net itself. A net load on a port or on a timed path fails. The report names any loaded net that no load
  cell of the played-back deck drives, since only the whole-netlist deck carries it.
- Through options give, for each input edge, the ``-rise_through`` or ``-fall_through`` pins that report_checks and
  write_path_spice take, so that a run can time a side state that STA would not pick on its own.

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
- write_path_spice joins the pins of a net by 0.1 mOhm. The operating point then fails on a net with several load
  pins, and ngspice's ``rshunt`` of 1 TOhm, which served before, fails it on buf_1 into inv_8 on sky130A at
  tt_025C_1v80. It converges with joins of 1 Ohm, so we play every resistor below 1 mOhm as 1 Ohm.

decks/path.sp then adds the corner's models, temperature and supply, replaces the transient with a 1 ps maximum
step and a stop time of three STA arrivals plus the ramp, and writes the stage nodes with ``wrdata``. Before
ngspice runs, the command reads back from the finished deck its ``.temp``, its model lines, every supply source,
the load capacitor and the net loads, and fails with that line when one differs from the corner or from the loads
that STA was given.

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

``irvex path`` on the libraries that ``make lib`` built at commit 944234f for each kit's CI corners gave these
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
     - 1284.38
     - -0.04 %
     - -0.001 %
     - -0.0001 %
   * - sky130A hot_1v2
     - a0 fall to y fall
     - 1304.67
     - 1308.71
     - -0.31 %
     - -0.001 %
     - +0.0000 %
   * - ihp-sg13g2 hot_1v0
     - a0 rise to y fall
     - 740.29
     - 734.38
     - +0.80 %
     - -0.004 %
     - +0.0001 %
   * - ihp-sg13g2 hot_1v0
     - a0 fall to y rise
     - 728.23
     - 685.30
     - +6.26 %
     - -0.004 %
     - -0.0001 %

- On the falling sky130A path a0 falls and u_xor1/X rises, so u_xor1/B must be high. write_path_spice held it at
  0 V, and the command set it to 1.2 V and said so. No other side level was wrong.
- The IHP falling path is the widest. STA gives each pin the slowest slew of all arcs into it, so at u_xor1/X it
  takes 90.0 ps, where the deck's own arc (A falling, B low) gives 53.4 ps. Each next stage then starts from a
  slower edge than the deck plays, and u_inv1 alone is timed 31.7 % slow.
- Single inverter stages differ by up to 13.5 % in both kits (u_inv5, at the 4 fF load), in both directions, while
  the whole paths stay within 1 % except the IHP falling one. A stage is timed from a ramp and played from the
  previous gate's curved edge.
- The whole-netlist deck agrees with the played-back one to 0.004 %, since both hold the same transistors and the
  same side levels. What differs comes from the played-back deck's joins of 1 Ohm.
- The libraries of commit ef0a9f1 gave the same STA arrivals, and the played-back decks with joins of 0.1 mOhm
  differed by at most 0.03 ps.

Heavily loaded net
------------------

tests/cases/nand2_fanout.v times a net that real gate inputs load heavily. buf_1 drives nand2_1 A with B high, and
nand2_1's output carries eight inv_8 A pins and the inv_1 at the path's end, whose output carries the path load. The
kit files map its cells NAND2, BUF and INV8 beside XOR2 and INV. The net holds 80 % of nand2_1's max_capacitance on
sky130A at tt_025C_1v80 and 66 % on ihp-sg13g2 at typ_1p20V_25C, by the charge over the swing. OpenSTA sums the rise
values on a rising net, so the sky130A net holds 89 % there. Each inv_8 output is left open, or carries as a net load
the middle load of inv_8's index (22.75 fF on sky130A, 37.92 fF on ihp-sg13g2) or 60 fF.

Three more netlists time a single fanout on sky130A. buf_1 drives one input of a cell from the path's input ramp, and
an inv_1 follows the cell.

- tests/cases/buf_xor2.v, xor2_1 B with A high. STA takes A low on its own, so the run passes u_cell/X falling on the
  rising input as a through option.
- tests/cases/buf_inv8.v, inv_8 A.
- tests/cases/buf_nor3.v, nor3_4 C with A and B low. NOR3 maps to nor3_4 on sky130A alone.

A path is named by its input's edge, so on "a rise" the nand2_1 net falls. tests/path.test holds these arrivals on each
kit's committed sample, as gate cases.

.. list-table::
   :header-rows: 1

   * - cases
     - kit
     - bench
     - arrivals
     - bound
   * - path-10.1, 10.2
     - sky130A
     - inv_8 outputs open
     - net, end, both paths
     - 10 %
   * - path-10.3, 10.4
     - ihp-sg13g2
     - inv_8 outputs open
     - net, end, both paths
     - 10 %
   * - path-10.5, 10.6
     - sky130A
     - 60 fF on each inv_8 output
     - net, end, both paths
     - 10 %
   * - path-10.7, 10.8
     - ihp-sg13g2
     - 60 fF on each inv_8 output
     - net, end, both paths
     - 20 %
   * - path-11.1 to 11.6
     - sky130A
     - buf_1 into xor2_1 B, inv_8 A, nor3_4 C
     - net, end, a rise
     - 10 %

path-10.12 also holds the loaded runs' whole-netlist decks within 1 % of the played-back ones and their SDF read-back,
which checks that both decks carry the net loads.

Loaded-net bound
~~~~~~~~~~~~~~~~

The requirements allow one wider bound for a class of arcs on a measured reason. Our class is the arc into a net of
switching gate inputs that loads its driver over half its max_capacitance, with the stage past that net. Its bound is
20 % (``loaded_net_bound``).

- NLDM gives a pin one capacitance whatever its cell drives. An inv_8 with an open output draws its Miller charge
  while the net moves, and one with a load draws less of it, later. At ihp-sg13g2 typ_1p20V_25C we found no pair of
  inv_8 A values that held the open and the loaded benches within 10 %. A one-off scan of the rise value from 0.8 to
  1.2 and the fall value from 0.7 to 1.1 of the charge over the swing, in steps of 0.05, left at least 14.95 % on
  some arrival.
- The kit's own sg13g2_stdcell library of that corner, timed by the same command on the same netlists, misses by up
  to +34.1 % at the net and +21.2 % at the end (table below). path-10.10 holds that it misses on the 60 fF bench.

So path-10.7 and 10.8 run under it. Every other case keeps the 10 % bound. The kit ships no library at the other
IHP corners, nor at sky130A hot_1v2 and cold_1v2, so no measured reason widens the bound there.

Results at every CI corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran the benches at every CI corner on the libraries of ``make lib`` at commit 944234f, in a one-off script that
calls ``::irvex::path::run`` as tests/path.test does. The tables give the STA error of each arrival against ngspice.

.. list-table::
   :header-rows: 1

   * - kit and corner
     - inv_8 outputs
     - a rise, net
     - a rise, end
     - a fall, net
     - a fall, end
   * - sky130A tt_025C_1v80
     - open
     - +8.15 %
     - -7.80 %
     - -7.37 %
     - -3.72 %
   * - sky130A tt_025C_1v80
     - 22.75 fF
     - +8.34 %
     - +0.09 %
     - -0.03 %
     - +4.39 %
   * - sky130A tt_025C_1v80
     - 60 fF
     - +8.48 %
     - +2.92 %
     - +8.26 %
     - +8.32 %
   * - sky130A hot_1v2
     - open
     - +6.43 %
     - -9.06 %
     - +2.43 %
     - -8.73 %
   * - sky130A hot_1v2
     - 22.75 fF
     - +7.98 %
     - +0.63 %
     - +6.14 %
     - +0.38 %
   * - sky130A hot_1v2
     - 60 fF
     - +8.42 %
     - +3.91 %
     - +7.22 %
     - +4.28 %
   * - sky130A cold_1v2
     - open
     - +7.12 %
     - -14.35 %
     - +20.14 %
     - -6.41 %
   * - sky130A cold_1v2
     - 22.75 fF
     - +5.88 %
     - -6.29 %
     - +15.85 %
     - +5.89 %
   * - sky130A cold_1v2
     - 60 fF
     - +5.61 %
     - -3.02 %
     - +15.16 %
     - +11.69 %
   * - ihp-sg13g2 typ_1p20V_25C
     - open
     - -1.06 %
     - -8.09 %
     - +9.36 %
     - -8.09 %
   * - ihp-sg13g2 typ_1p20V_25C
     - 37.92 fF
     - +15.76 %
     - +5.92 %
     - +18.55 %
     - +6.89 %
   * - ihp-sg13g2 typ_1p20V_25C
     - 60 fF
     - +17.77 %
     - +10.00 %
     - +19.87 %
     - +10.83 %
   * - ihp-sg13g2 hot_1v0
     - open
     - -4.90 %
     - -6.94 %
     - +11.68 %
     - -7.04 %
   * - ihp-sg13g2 hot_1v0
     - 37.92 fF
     - +13.77 %
     - +6.18 %
     - +18.74 %
     - +7.21 %
   * - ihp-sg13g2 hot_1v0
     - 60 fF
     - +16.99 %
     - +10.36 %
     - +20.02 %
     - +11.01 %
   * - ihp-sg13g2 cold_0v6
     - open
     - +46.96 %
     - -7.25 %
     - +35.37 %
     - -9.55 %
   * - ihp-sg13g2 cold_0v6
     - 37.92 fF
     - +42.12 %
     - +17.71 %
     - +30.77 %
     - +10.96 %
   * - ihp-sg13g2 cold_0v6
     - 60 fF
     - +41.50 %
     - +23.50 %
     - +30.18 %
     - +15.76 %

- sky130A holds every arrival within 10 % at tt_025C_1v80 and hot_1v2. On the libraries of commit ef0a9f1 its
  falling net came +20.7 % and +17.7 % late there with open outputs.
- ihp-sg13g2 typ_1p20V_25C holds the open bench within 10 % and the loaded ones within the loaded-net bound. The
  rising net with 60 fF, +19.87 %, is timed with inv_8 A's charge over the swing, which the rule keeps on a rise
  there, so it is the figure of commit ef0a9f1 too.
- The other corners miss, as given below.

The kits' own libraries, timed on the same netlists against the same ngspice runs, gave these errors.

.. list-table::
   :header-rows: 1

   * - kit and corner
     - inv_8 outputs
     - a rise, net
     - a rise, end
     - a fall, net
     - a fall, end
   * - sky130A tt_025C_1v80
     - open
     - +20.76 %
     - -4.64 %
     - -18.27 %
     - -9.48 %
   * - sky130A tt_025C_1v80
     - 22.75 fF
     - +20.97 %
     - +3.52 %
     - -11.80 %
     - -1.86 %
   * - sky130A tt_025C_1v80
     - 60 fF
     - +21.13 %
     - +6.44 %
     - -4.48 %
     - +1.84 %
   * - ihp-sg13g2 typ_1p20V_25C
     - open
     - +12.65 %
     - +1.29 %
     - +16.41 %
     - -5.52 %
   * - ihp-sg13g2 typ_1p20V_25C
     - 37.92 fF
     - +31.80 %
     - +16.74 %
     - +26.19 %
     - +9.88 %
   * - ihp-sg13g2 typ_1p20V_25C
     - 60 fF
     - +34.09 %
     - +21.24 %
     - +27.60 %
     - +13.93 %

Single fanout, on a rising input.

.. list-table::
   :header-rows: 1

   * - kit and corner
     - cell
     - net
     - end
   * - sky130A tt_025C_1v80
     - xor2_1 B, A high
     - +2.34 %
     - +1.23 %
   * - sky130A tt_025C_1v80
     - inv_8 A
     - +6.73 %
     - +3.77 %
   * - sky130A tt_025C_1v80
     - nor3_4 C, A and B low
     - +2.50 %
     - +1.79 %
   * - sky130A hot_1v2
     - xor2_1 B, A high
     - +0.12 %
     - -2.79 %
   * - sky130A hot_1v2
     - inv_8 A
     - +3.42 %
     - +0.36 %
   * - sky130A hot_1v2
     - nor3_4 C, A and B low
     - +3.66 %
     - +0.45 %
   * - sky130A cold_1v2
     - xor2_1 B, A high
     - +0.98 %
     - -0.22 %
   * - sky130A cold_1v2
     - inv_8 A
     - +8.60 %
     - +0.49 %
   * - sky130A cold_1v2
     - nor3_4 C, A and B low
     - +7.56 %
     - +0.96 %

The kit's sky130_fd_sc_hd tt_025C_1v80 library gave these on the same three netlists.

.. list-table::
   :header-rows: 1

   * - kit and corner
     - cell
     - net
     - end
   * - sky130A tt_025C_1v80
     - xor2_1 B, A high
     - +30.13 %
     - +20.36 %
   * - sky130A tt_025C_1v80
     - inv_8 A
     - +8.88 %
     - +4.64 %
   * - sky130A tt_025C_1v80
     - nor3_4 C, A and B low
     - +17.69 %
     - +13.32 %

Misses that remain
~~~~~~~~~~~~~~~~~~

Three CI corners miss the whole-path bound on the heavily loaded net. The kits ship no library there, so no measured
reason widens the bound, and only the typical libraries are committed, so tcltest does not run them.

- sky130A cold_1v2. The rising net comes +20.14 % late with open outputs and +15.85 and +15.16 % late with loads,
  the end past the falling net -14.35 % early with open outputs and the end past the rising net +11.69 % late with
  60 fF. The rule brought the falling nets within 10 %, from +16.21 % with open outputs on the libraries of commit
  ef0a9f1 and +14.86 and +14.57 % with loads in a one-off run of that commit's rule. It cost the open end past the
  falling net, which was -6.91 %. Three rows gained against one lost, so the rule stays at this corner too.
- ihp-sg13g2 hot_1v0. The rising net comes +11.68 % late with open outputs and up to +20.02 % late with loads, the
  falling net up to +16.99 %, and the ends with 60 fF +10.36 and +11.01 %.
- ihp-sg13g2 cold_0v6. The nets come +30.18 to +46.96 % late and the ends up to +23.50 %. The lag factor keeps inv_8
  A's charge over the swing there, the value of commit ef0a9f1.

The same scan as at typ_1p20V_25C left at least 14.47 % at cold_1v2 and 14.00 % at hot_1v0, so no single pair of
values holds those corners either. These misses stay open. inv_8 is not left out of those libraries. signoff judges
every cell of its configuration at every corner, and in a trial on the IHP build of commit f689588 with sg13g2_inv_8
merged out of cold_0v6 its verdict was SIGNOFF OPEN, which fails make check. inv_8's own arcs pass signoff at every
corner. What misses is the one pin value that NLDM gives a receiver for both an open and a loaded output.

Limits
------

- ``sta_cond_default_arcs_enabled 0`` also turns off a group without ``when`` on a pin that has groups with one.
  On IHP mux2_1 that leaves A0 with no path, and the command fails on "No paths found". The cell map of parity4
  does not reach it.
- With default arcs turned off, write_sdf gives the IHP default group a zero IOPATH. Our read-back turns them off
  as well, but a tool that reads this SDF with default arcs enabled would time the ``non_unate`` groups at zero.
- The command plays the two worst paths from the chain's input. Paths through other side states, such as the
  ``when B`` arcs of the IHP XORs, are held only by the arc comparison of the SDF read-back.
