Control logic layout
====================

The control logic (pll_ctrl and its five modules in rtl/) is synthesised, placed and routed with
the kit's stock OpenROAD-flow-scripts for ASAP7, and the routed block is then timed at the slow and
the fast Liberty corner. One script, flow/flow.py, does all of it. It is the sign-off's bench
``flow``, and its figures are judged by the rows flow_setup, flow_hold and flow_route.

Running the flow
----------------

You run the bench at the typical corner, which is the only one it has, with::

    make flow

which is ``signoff sim signoff/pll.toml flow --corner tt --out build/flow``. The script takes its
run folder from SIGNOFF_DIR (or from ``--folder DIR`` when you run it by hand) and calls the flow's
Makefile with ``make --file=$FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=RUN/orfs
NUM_CORES=1``, from the run folder, so that every result, log and report lands in RUN/orfs and
nothing is written under $FLOW_HOME. It runs these steps in order, and stops with an error at the
first one that fails or leaves no output:

#. synthesis (Yosys with its built-in read_slang) and floorplan,
#. a constraint check on the floorplan, in which OpenROAD reads the SDC and every register's D
   pin must have a timed path. A design with untimed registers is not placed,
#. placement, clock tree, global and detailed routing, and the flow's finish step, which writes
   6_final.odb, the extracted 6_final.spef and 6_final.gds. The flow's ``make lvs`` is not run,
#. one OpenROAD session per corner (slow Liberty, then fast Liberty) on 6_final.odb with
   6_final.spef, the SDC and its derates, which reports slack, cells, area and power.

Every stage after synthesis is run through the flow's ``do-`` targets, which skip make's dependency
check. With the plain targets, an RTL file saved during a run made the finish step start again from
synthesis, so the run took twice the CPU time and was timed on a netlist it had not placed. The
finish step is run as its parts (``do-6_1_fill``, ``do-6_report`` and ``do-gds``), which leaves out
the flow's elapsed-time summary. The GDS is still written in every run, because ``make layout``
draws from it.

The script prints ``setup_slack_ns`` and ``hold_slack_ns`` (the worst over both corners),
``route_violations`` (the detailed router's count after its last iteration), ``power_uw`` and
``leakage_uw`` (the largest over both corners) and ``cpu_s`` (the CPU time of the script and every
tool it ran), then the slack and power at each corner, the cell count, the cell area and the
utilisation. A missing report section, a line it can't read, a step without output or an untimed
register endpoint fails the bench with no figures.

The sign-off's fault flow_clock_ports_swapped (tests/faults/flow_clock_ports_swapped.patch) creates
clk_ref on port fb and fb on port clk_ref. Every register is still clocked, so the flow routes the
block, but the clk_ref registers are timed at 1 GHz and row flow_setup fails. In the CI run of
commit d0c0faf the fault's flow run printed a setup slack of -2.364 ns at the slow corner and
-1.668 ns at the fast one, in 384 CPU s. The fault's synthesis maps the clk_ref logic for 1 GHz,
which gives about 8600 cells against 7285. The table comes from ``signoff sim`` runs of bench flow
on a patched copy of the work tree.

.. list-table::
   :header-rows: 1

   * - Commit
     - Setup slack, slow and fast corner
     - Floorplan, tree and global route steps, which repair timing
     - Detailed route
     - Bench (``cpu_s``)
   * - 6fdc3e1 (TNS_END_PERCENT 100)
     - -2.512 ns, -1.730 ns
     - 279 s
     - 622 s
     - 1035 s
   * - 724c4d9 (TNS_END_PERCENT 0)
     - -2.507 ns, -1.729 ns
     - 46 s
     - 722 s
     - 881 s

The second run's detailed routing spent 117 s in its last iteration, which cleared a single
violation.

A first version of the fault created clk_ref on a port named clk, as the kit's example constraints
do. clk_ref was then a virtual clock, at_mean_arrival refused it when synthesis first read the SDC,
and the bench stopped with no figures. The sign-off does not count a row without a value as caught
(CI run of commit 40d4077), so the fault was replaced.

Every tool runs on one thread, and the detailed router is limited to 30 iterations, so a run is
repeatable.

``make layout RUN=build/flow`` draws doc/img/layout.png from the 6_final.gds of a run with
doc/layout.py.

Flow settings
-------------

flow/config.mk holds the design's settings for the stock flow.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNER
     - WC
     - synthesis maps for the slow corner
   * - ABC_AREA
     - 1
     - area mapping, since every path has slack to spare
   * - CORNERS
     - slow fast, with the kit's WC and BC NLDM Liberty
     - repair sees both corners
   * - CORE_UTILIZATION, CORE_MARGIN
     - 40%, 2 um
     - a small die with room for the pins
   * - PLACE_DENSITY, cell padding
     - 0.45, one site each side
     - cells spread over the core, which leaves the router room to reach their pins
   * - HOLD_SLACK_MARGIN
     - 5 ps
     - a little margin over the timing session's hold check
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - the SDC is read again once the tree is built, so that port delays follow it, before
       timing repair and detailed placement
   * - SKIP_LAST_GASP
     - 1
     - no last-gasp repair iterations
   * - TNS_END_PERCENT
     - 0
     - setup repair works on the worst endpoint alone. The block needs no setup repair once its
       tree is built, and a block that misses on every clk_ref path is left to fail flow_setup
       rather than repaired endpoint by endpoint
   * - MAX_ROUTING_LAYER
     - M5
     - M6 and M7 carried almost no wire, and every layer adds tracks to each detailed-route worker
   * - DETAILED_ROUTE_END_ITERATION
     - 30
     - iterations are bounded by count
   * - SKIP_REPORT_METRICS
     - 1
     - the flow's metrics reports are not needed
   * - PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES
     - empty
     - the finish step skips its IR drop analysis, which no figure reads
   * - GLIBC_TUNABLES
     - large mmap and trim thresholds, huge pages
     - the detailed router keeps freed memory instead of faulting it in again for every worker

CPU time
--------

Detailed routing takes four fifths of the bench's CPU time. The table gives each stage's CPU time
(user and system, from the flow's logs) in two ``signoff sim`` runs of bench flow on the work tree,
at commit 6fdc3e1 and at commit 724c4d9. They differ only in TNS_END_PERCENT, which changes nothing
in this block, and print the same slack, power and cell figures. The 187 s between them come from
the load that other jobs put on the machine, and a third run of commit 6fdc3e1 printed 706 s, so
you should compare CPU times only over several runs.

.. list-table::
   :header-rows: 1

   * - Stage
     - Commit 6fdc3e1
     - Commit 724c4d9
   * - Synthesis
     - 15 s
     - 12 s
   * - Floorplan
     - 17 s
     - 14 s
   * - Placement
     - 49 s
     - 36 s
   * - Clock tree
     - 16 s
     - 12 s
   * - Global route
     - 34 s
     - 27 s
   * - Detailed route
     - 736 s
     - 591 s
   * - Fill and finish
     - 25 s
     - 18 s
   * - Timing sessions, make and the script
     - 28 s
     - 22 s
   * - Bench (``cpu_s``)
     - 919.9 s
     - 732.9 s

The detailed router cuts the die into 144 workers about 4 um square. Its first iteration leaves
about 1200 violations, half of them on the workers' edges, in 121 of the 144 workers, so the
second iteration routes nearly every worker again. The run of commit 724c4d9 went as follows.

.. list-table::
   :header-rows: 1

   * - Step
     - CPU time
     - Violations after it
   * - Pin access
     - 12 s
     -
   * - Iteration 0
     - 220 s
     - 1179
   * - Iteration 1
     - 245 s
     - 129
   * - Iteration 2
     - 84 s
     - 46
   * - Iteration 3
     - 15 s
     - 0

Each worker spends about half of its time building its grid and design-rule data and half routing.
Both grow with the cells, pins and wires in the worker rather than with its area or its layers, so
neither a smaller die nor fewer layers shortened the flow. These trials ran the whole flow once on a
scratch copy of the work tree (the first three through flow/flow.py, the last two as iteration 0
of detailed routing alone, from the global route of the run of commit 6fdc3e1).

.. list-table::
   :header-rows: 1

   * - Trial
     - Result
   * - CORE_UTILIZATION 60%, PLACE_DENSITY 0.65 (a 39 um die)
     - 1334 violations after iteration 0 and a longer iteration 2, 871 CPU s
   * - MAX_ROUTING_LAYER M4, with the pins on M3 and the clocks on M3 and M4
     - iteration 0 took 217 s as with M5, 742 CPU s, no gain beyond the load's spread
   * - MAX_ROUTING_LAYER M3, with the pins on M2 and M3
     - one M2 spacing violation was left from iteration 6 to 20, and the run was stopped
   * - Detailed routing with ``-no_pin_access`` (access points from global routing)
     - the same 229 s, iteration 0 took longer by what pin access saved
   * - jemalloc in place of glibc's allocator
     - iteration 0 took about 6% less (219 s against 229 to 239 s), not used because the library
       is not part of the kit

An earlier trial at 30% utilisation did not shorten the flow either (Design notes, Logic area of the
fractional mode).

Constraints
-----------

flow/pll_ctrl.sdc is in ps and fF, as the kit's Liberty is.

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Uncertainty (setup, hold)
   * - clk_ref
     - clk_ref
     - 4000 ps (250 MHz)
     - 40 ps, 10 ps
   * - fb
     - fb
     - 1000 ps (1 GHz)
     - 40 ps, 10 ps

Cell and net delays are derated by 5%, early and late. Inputs are driven by a BUFx2 and every output
has a 4 fF load. Once the tree is built, the port delays count from the mean clock arrival at the
registers (``at_mean_arrival`` of /opt/signoff/sdc.tcl), because the host's flops are clocked from
the same clk_ref tree.

.. list-table::
   :header-rows: 1

   * - Ports
     - Delay (max, min)
     - Reason
   * - sel, we, addr, wdata
     - input 1600 ps, 20 ps
     - register bus from the host's clk_ref flops, 40% of the period for its wiring
   * - rst_n
     - input 1600 ps, 20 ps
     - released by the host's reset synchroniser on clk_ref
   * - count
     - input 2000 ps, 0 ps
     - the ripple counter stops four reference cycles before count is read
   * - rdata, lock, lock_lost, cal_failed
     - output 1600 ps, 0 ps
     - sampled by the host's clk_ref flops
   * - en, pfd_en, preset, vsel, band, trim, m, cnt_en, cnt_clear
     - output 2000 ps, 0 ps
     - level shifters and switches in the analog blocks, which settle over many reference cycles

Exceptions
~~~~~~~~~~

The fb clock drives only the six-bit Gray counter of the lock monitor (pll_lock). Two crossings
join it to clk_ref, and each is bounded rather than cut:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Exception
     - Reason
   * - Gray count (fb) into the two-flop synchroniser (clk_ref)
     - set_max_delay 1000 ps -ignore_clock_latency, set_false_path -hold
     - the wires are held to one fb period, so the bits that one clk_ref edge samples differ by one
       count at most. The synchroniser samples asynchronously, so there is no hold check
   * - preset (clk_ref) into the Gray counter's clear (fb)
     - set_max_delay 1000 ps -ignore_clock_latency, set_false_path -hold
     - divn holds fb still while preset is high, and fb's first edge comes about a reference
       period after preset falls, so the clear is released far from any fb edge

Power
-----

Each corner's timing session runs OpenSTA's ``report_power`` on the routed block, with the
extracted SPEF and the propagated clocks of the SDC (clk_ref at 250 MHz, fb at 1 GHz). No switching
activity is annotated, so OpenSTA's defaults apply: every input toggles 0.1 times per period of the
fastest clock (fb), with a duty of 0.5, and the activity is propagated through the cells' functions
and across the registers. The register bus toggles far less often in use, so the figures serve to
compare layouts rather than to size a supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``power_uw``
     - the larger of the two corners' total power (internal, switching and leakage)
   * - ``leakage_uw``
     - the larger of the two corners' leakage power
   * - ``power_slow_uw``, ``leakage_slow_uw``
     - at the slow corner (SS Liberty, 0.63 V, 100 C)
   * - ``power_fast_uw``, ``leakage_fast_uw``
     - at the fast corner (FF Liberty, 0.77 V, 0 C)

The total is highest at the fast corner, because of its higher supply, and the leakage is highest
at the slow corner, because of its temperature. OpenSTA prints the table in watts whatever
``set_cmd_units`` says, and the script refuses a table in any other unit, a table without its Total
row, or a Total row whose parts do not add up to the total within 1%.

Results
-------

The figures below come from the routed logic (6_final.odb with its extracted SPEF) of bench flow in
the CI run of commit d0c0faf, whose lock monitor counts 512 cycles. That run printed the worst slack
of each corner, the power and the cell counts, not the paths themselves. The path-by-path report
made for the run of commit 40d4077 (the lock monitor of 128 cycles, 2240 cells) was not made again.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Row
   * - Worst setup slack
     - 396 ps
     - 709 ps
     - flow_setup, at least 0
   * - Worst hold slack
     - 14.7 ps
     - 8.5 ps
     - flow_hold, at least 0
   * - Power at 250 MHz, OpenSTA's default activity (total, leakage)
     - 327 uW, 2.65 uW
     - 547 uW, 0.14 uW
     -

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Standard cells (fillers, decaps and endcaps left out)
     - 2212
   * - Cell area, utilisation of the core
     - 273 um², 45%
   * - Die
     - 28.9 um by 28.9 um
   * - Detailed route violations
     - 0
   * - CPU time of the bench
     - 329 s in the CI run, about 215 s of it in detailed routing

The rows print the worst of the two corners: setup_slack_ns = 0.3962, hold_slack_ns = 0.0085 and
route_violations = 0. The flow's own DRC (``make drc``) and LVS (``make lvs``) were not run, so the
violation count is the detailed router's own.

.. figure:: img/layout.png

   The routed block, drawn by ``make layout RUN=...`` (doc/layout.py) from the 6_final.gds of
   bench flow in the CI run of commit d0c0faf. Grey boxes are the logic cells (fillers, decaps and endcaps left out).
   M1 is blue, M2 red, M3 green, M4 ochre, M5 purple and M6 cyan. The power grid is the rails
   along every row and the wide M5 and M6 stripes, and nothing is routed on M7.
