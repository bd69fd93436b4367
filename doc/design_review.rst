Design review
=============

Before any cell was designed, the plan went to reviewers who had no part in writing it and who received only the requirements and the plan. Their task was to break it. They worked concrete cases through the plan step by step (headroom, range, stability and start-up at the worst corner), using small schematic ngspice runs on the PDK models at the starting sizes of the plan, and the numbers below come from those runs. The plan was changed wherever a finding held.

Little is built yet, so the last column mostly names the step of the architecture, section Order of work, that will build the covering test. A row name ending in ``*`` stands for a group of rows of the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 36 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The path check set the OpenSTA register-to-register path (Q, A to Y, D) against a circuit in which D moves only after evaluate starts, half a period later. The two arrivals differed by hundreds of times the 5% or 2 ps limit of the specification at both corners.
     - high
     - Both tools measure two segments from the same clock edge. Falling clk runs through INV_X4 and the domino gates to the capture D pin, and rising clk runs through the launch flop to the domino input. The domino input setup check holds Q to A.
     - Path bench, row ``path_agreement`` (step 5)
   * - 2
     - Fed from Q, a CCD gate computes the AND of the bits, so 0x0000 read as a hit and 0xFFFF as none, while the SFLD paths computed the OR.
     - high
     - The flops have QN, which the CCD gates take. Their outputs are asserted low (hit_ccd16_n, hit_ccd8x2_n).
     - Block logic test and path bench vectors (step 5)
   * - 3
     - At the starting sizes the reference current sat at the zero-bias leakage of M3, and VREF stayed 7 to 74 mV above VSS. M2 mirrored 2.6 to 4 times the PUN leakage, and CCDOR16 with every input high flipped in DC at tt, ss, ff and sf (after about 0.4 us at sf). Both replica rows still passed.
     - high
     - CCDOR8 and CCDOR16 are held at every corner to new hold, keeper margin and leg margin rows, listed in the architecture, section CCD OR gates. The replica scales the leakage up and the keeper scales it down, with M3 and Mk2 at one channel length.
     - Keeper bench, rows ``ccd8_*`` (step 3) and ``ccd16_*`` (step 6)
   * - 4
     - A 2 ns domino bench period cannot hold a CCD evaluation. The best CCDOR16 delay was 0.73 ns at typ and 1.66 ns at slow, so at slow the output had not crossed 50% when pre-charge began, and no pulse that fits in 1 ns reached unity gain.
     - high
     - The domino bench runs at a 12 ns period and the diode sweep at 40 ns. The noise pulse width lets both gate types cross at typ, and UNG above VDD is a reported figure. The block period row is 10 ns at the three Liberty corners, with 5 ns as a stretch row.
     - Domino, ung and diode benches (step 6), row ``block_period`` (step 5)
   * - 5
     - The CI budget did not close on two cores. ngspice start-up with the OSDI models took 4.7 s and a transient point 0.22 to 0.34 s, which put characterisation alone at 93 to 142 core-minutes (47 to 71 minutes on two cores). Fault builds characterised CCDOR8 again.
     - high
     - The budget is kept in core-minutes against 60 wall minutes on two cores. ngspice starts once per cell and corner, domino input setup is taken at one grid point, and fault builds redo only layout and extraction.
     - Every issue reports its measured CI step times against the budget table in the architecture, section Build and CI
   * - 6
     - With VREF listed as a logic input, the logic check drives it to the rails. At VREF equal to VDD the keeper holds DYN at 11 mV and Y stays high where the function gives 0.
     - medium
     - VREF is a bias port, fed in logic, arcs and characterisation by a fixture that instantiates CCDREF. Liberty gives it only a direction and a capacitance.
     - Logic and arcs checks of CCDOR8 (step 3)
   * - 7
     - The central-five block cannot run through OpenROAD-flow-scripts, because its clock tree and resizer steps need a buffer cell and BUF_X8 is drawn only after the central five route.
     - medium
     - The block is placed and routed by the OpenROAD script of the project, with no clock tree until BUF_X8 exists. A platform folder for OpenROAD-flow-scripts comes later.
     - Routed check of the central-five block (step 5)
   * - 8
     - DFF1 was a row cell that the block never placed, so the routed check would fail.
     - medium
     - The inputs are registered by two DFF4, three DFF2 and two DFF1.
     - Routed check of the full block (step 7)
   * - 9
     - The logic check does not see the M1 cut. With the gate of M1 floating, gate leakage settles it at 0.89 V when an input is low, the logic is unchanged and the cell is about twice as fast.
     - medium
     - The fault is aimed at the clamp row. In DC with one input low the first-stage swing over the five corners was 0.39 to 0.42 VDD intact and 0.56 to 0.63 VDD cut, against the limit of 0.5 VDD in the specification. Once SFLDOR8 exists, the equal-delay row sees the cut as well.
     - Fault ``ccd_m1_cut``, row ``ccd8_clamp`` (step 3)
   * - 10
     - With clk stopped high, each SFLD gate fights its pre-charge device (80 uA with one leg on, 190 uA with eight), about 1 mA for the block at the fast corner. The second SFLD stage breaks the input rule too, and with the keeper fault of finding 3 neither clock level was a safe stop state.
     - medium
     - The stop state is clk low (evaluate), which the keeper rows make safe. The current parked high is a reported stretch row, and the architecture states that the second stage breaks the input rule.
     - Row ``block_parked_high`` (step 7), keeper rows (steps 3 and 6)
   * - 11
     - Agreement within 10 mV between sweep and bisection means nothing without a stated sweep step. The output latches, so the response is a step and the interpolated crossing can be off by about 0.6 of a sweep step.
     - medium
     - The sweep step is 10 mV and the bisection stops at 2 mV, which keeps the two within 8 mV. The runs are counted in the CI budget.
     - Ung bench, rows ``ung_agree_*`` (step 6)
   * - 12
     - Liberty at three corners while five corners are judged was expected to fail the liberty and arcs checks at the cross corners.
     - none
     - Not a fault, so no change. A trial configuration with Liberty at one corner gave only a note (corners with no lib) and judged arcs where Liberty exists.
     - Trial signoff run on a skeleton configuration

Two budgets were recomputed and close, namely the reference current against the PUN leakage and the 5 nm grid against the 1% LVS tolerance of the M2 width fault. The faults ``ccd_clk_swap``, ``dff2_d_swap`` and ``ccd_m2_width`` were traced through the plan and are caught by the checks it names (logic, LVS port order against the LEF and LVS device size).

Second review
-------------

Two more cases were raised against the plan by reading it, and nothing was simulated for them. Both concern parts that are not built yet, so each rule will be written into the description of its part. Until then, the rule stands in the reason of the open row that the part will close (``vref_ripple`` and ``ung_agree_*``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 10 16

   * - No.
     - Failing case
     - Rule to build
     - Status
     - Covered by
   * - 1
     - VREF is routed as an ordinary signal net, so only its pins lie on the reserved Metal3 track, and the router can place other nets on that track or beside VREF. A 1.2 V edge on a neighbour, coupled through about 5 fF into the roughly 50 fF of the VREF net, moves VREF by about 110 mV and the near-subthreshold keeper current of Mk2 about tenfold. The ripple row, measured on CCDREF and the CCD gates alone, still reads below 10 mV.
     - VREF is pre-routed on its reserved Metal3 track, and that track is blocked to other nets in the block. The ripple is measured on the extracted netlist of the routed block with the neighbouring nets switching.
     - not built yet
     - Step 5 (block), vref bench, row ``vref_ripple``
   * - 2
     - The ung agreement rows hold at all five corners, but a pulse width chosen at typ may trip no gate at slow. The sweep and the bisection then both report UNG above VDD, their difference is 0 mV and the row passes with no UNG measured. A disconnected noise source passes the same way.
     - The pulse width is chosen per corner so that all four gates cross below VDD, and each compared pair uses the same pulse. When either method finds no crossing, the ung bench prints no agreement figure, so the row fails.
     - not built yet
     - Step 6, ung bench, rows ``ung_agree_*``
