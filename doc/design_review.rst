Design review
=============

Before any cell was designed, the plan went to reviewers who had no part in writing it and who received only the requirements and the plan. Their task was to break it. They worked concrete cases through the plan step by step (headroom, range, stability and start-up at the worst corner), using small schematic ngspice runs on the PDK models at the starting sizes of the plan, and the numbers below come from those runs. The plan was changed wherever a finding held.

The last column names the test or run that covers each case and, in parentheses, the step of the architecture, section Order of work, that builds it. A row that is not built yet stays open in the pending list of the specification until its step lands. A row name ending in ``*`` stands for a group of rows of the specification.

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
     - Path bench (signoff bench ``path``) on the extracted routed block, row ``path_agreement`` at typ and slow (step 7). The clock segment agrees within 0.28 and 0.38 of its bound, and the launch segment misses at 1.32 and 1.34, because the routing over the launch flop loads its inner clock nets, so the row stays open (signoff at 355af92). Tests in ``tests/test_path_bench.py``
   * - 2
     - Fed from Q, a CCD gate computes the AND of the bits, so 0x0000 read as a hit and 0xFFFF as none, while the SFLD paths computed the OR.
     - high
     - The flops have QN, which the CCD gates take. Their outputs are asserted low (hit_ccd16_n, hit_ccd8x2_n).
     - Block Verilog test ``tests/test_block.py``, which must fail on a copy whose CCD gates take Q, and the block's logic vectors in signoff (step 6); path bench vectors (step 7)
   * - 3
     - At the starting sizes the reference current sat at the zero-bias leakage of M3, and VREF stayed 7 to 74 mV above VSS. M2 mirrored 2.6 to 4 times the PUN leakage, and CCDOR16 with every input high flipped in DC at tt, ss, ff and sf (after about 0.4 us at sf). Both replica rows still passed.
     - high
     - CCDOR8 and CCDOR16 are held at every corner to new hold, keeper margin and leg margin rows, listed in the architecture, section CCD OR gates. The replica scales the leakage up and the keeper scales it down, with M3 and Mk2 at one channel length.
     - Keeper bench (signoff bench ``keeper``), rows ``ccd8_hold``, ``ccd8_keeper_margin``, ``ccd8_leg_margin``, ``ccd8_clamp`` and ``ccd8_switch`` at all five corners on the extracted CCDOR8 with CCDREF as the bias (step 3). Rows ``ccd16_*`` once CCDOR16 exists and the replica rows (step 8)
   * - 4
     - A 2 ns domino bench period cannot hold a CCD evaluation. The best CCDOR16 delay was 0.73 ns at typ and 1.66 ns at slow, so at slow the output had not crossed 50% when pre-charge began, and no pulse that fits in 1 ns reached unity gain.
     - high
     - The domino bench runs at a 12 ns period and the diode sweep at 40 ns. The noise pulse width lets both gate types cross at typ, and UNG above VDD is a reported figure. The block period row is 10 ns at the three Liberty corners, with 5 ns as a stretch row.
     - Domino, ung and diode benches (step 8). Row ``block_period``, met by the path bench at the three Liberty corners with 3.332 ns at slow (step 7, signoff at 355af92)
   * - 5
     - The CI budget did not close on two cores. ngspice start-up with the OSDI models took 4.7 s and a transient point 0.22 to 0.34 s, which put characterisation alone at 93 to 142 core-minutes (47 to 71 minutes on two cores). Fault builds characterised CCDOR8 again.
     - high
     - The budget is kept in core-minutes against 60 wall minutes on two cores. ngspice starts once per cell and corner, domino input setup is taken at one grid point, and fault builds redo only layout and extraction.
     - Every issue reports its measured CI step times against the budget table in the architecture, section Build and CI
   * - 6
     - With VREF listed as a logic input, the logic check drives it to the rails. At VREF equal to VDD the keeper holds DYN at 11 mV and Y stays high where the function gives 0.
     - medium
     - VREF is a bias port, fed in logic, arcs and characterisation by a fixture that instantiates CCDREF. Liberty gives it only a direction and a capacitance.
     - VREF is a bias port with ``bias = {VREF = "open"}`` and the fixture ``xref VREF VDD VSS CCDREF`` in the signoff configuration (step 3). The logic check of CCDOR8 runs through that fixture and passes at all five corners in the CI run of step 3. Its liberty and arcs checks follow with the domino Liberty (step 4)
   * - 7
     - The central-five block cannot run through OpenROAD-flow-scripts, because its clock tree and resizer steps need a buffer cell and BUF_X8 is drawn only after the central five route.
     - medium
     - The block is placed and routed by the OpenROAD script of the project, with no clock tree until BUF_X8 exists. A platform folder for OpenROAD-flow-scripts comes later.
     - ``flow/block.tcl`` with no clock tree and no resizer, and signoff's routed check of the central-five block (step 6)
   * - 8
     - DFF1 was a row cell that the block never placed, so the routed check would fail.
     - medium
     - The inputs are registered by two DFF4, three DFF2 and two DFF1.
     - Routed check of the full block (step 9)
   * - 9
     - The logic check does not see the M1 cut. With the gate of M1 floating, gate leakage settles it at 0.89 V when an input is low, the logic is unchanged and the cell is about twice as fast.
     - medium
     - The fault is aimed at the clamp row. In DC with one input low the first-stage swing over the five corners was 0.39 to 0.42 VDD intact and 0.56 to 0.63 VDD cut, against the limit of 0.5 VDD in the specification. Once SFLDOR8 exists, the equal-delay row sees the cut as well.
     - Fault ``ccd_m1_cut``, a patch that cuts the gate of M1 from its drain in schematic and layout, caught by row ``ccd8_clamp`` in the faults check of signoff (step 3). The equal-delay row once SFLDOR8 exists (step 8)
   * - 10
     - With clk stopped high, each SFLD gate fights its pre-charge device (80 uA with one leg on, 190 uA with eight), about 1 mA for the block at the fast corner. The second SFLD stage breaks the input rule too, and with the keeper fault of finding 3 neither clock level was a safe stop state.
     - medium
     - The stop state is clk low (evaluate), which the keeper rows make safe. The current parked high is a reported stretch row, and the architecture states that the second stage breaks the input rule.
     - Row ``block_parked_high`` of the path bench, a stretch row, met at every corner with 20 to 354 nA (step 7, signoff at 355af92). Keeper rows (steps 3 and 8)
   * - 11
     - Agreement within 10 mV between sweep and bisection means nothing without a stated sweep step. The output latches, so the response is a step and the interpolated crossing can be off by about 0.6 of a sweep step.
     - medium
     - The sweep step is 10 mV and the bisection stops at 2 mV, which keeps the two within 8 mV. The runs are counted in the CI budget.
     - Ung bench, rows ``ung_agree_*`` (step 8)
   * - 12
     - Liberty at three corners while five corners are judged was expected to fail the liberty and arcs checks at the cross corners.
     - none
     - Not a fault, so no change. A trial configuration with Liberty at one corner gave only a note (corners with no lib) and judged arcs where Liberty exists.
     - Trial signoff run on a skeleton configuration

Two budgets were recomputed and close, namely the reference current against the PUN leakage and the 5 nm grid against the 1% LVS tolerance of the M2 width fault. The faults ``ccd_clk_swap``, ``dff2_d_swap`` and ``ccd_m2_width`` were traced through the plan and are caught by the checks it names (logic, LVS port order against the LEF and LVS device size). The M2 width of the fault was later moved for the faster sizing (finding 22).


Second review
-------------

Two more cases were found after step 1 by reading the plan and the specification, with no simulation. Both held, and the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 36 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - VREF was routed as an ordinary signal net, so only its pins lay on the reserved Metal3 track and the router could run other nets on that track or beside it. A 1.2 V edge on a flop output running 50 um beside VREF couples about 5 fF (0.1 fF/um) into the roughly 50 fF of the net and moves VREF by about 110 mV, which is the whole leg margin at the subthreshold slope of Mk2. The ripple row, measured on CCDREF and the CCD gates alone, still read below 10 mV.
     - high
     - VREF is pre-routed as a second supply net on the reserved Metal3 track of every row, and the tracks beside it are blocked to other nets. The vref bench runs on the extracted routed block with the crossing nets switching. A trial in OpenROAD routed with no signal wire on those three tracks.
     - Every cell that has VREF carries it as a Metal3 pin along the reserved track over the whole cell width, and the LEF writer refuses a VREF pin that does not run along it (LEF writer test cases ``vref_short`` and ``vref_off_track``, step 3). VREF pre-routed on its track by ``flow/pdn.tcl``, and ``python -m kodyn.vref_tracks`` after every merge, which fails on any signal Metal3 on the VREF track or the track beside it (``tests/test_vref_tracks.py``, step 6). Vref bench (signoff bench ``vref``) on the extracted routed block with the crossing nets switching, row ``vref_ripple`` (step 7). The 56 routed nets that cross VREF couple 18.6 fF into it and move it by 45 to 136 mV, so the row stays open (signoff at 355af92). The second simulation in ``tests/test_vref_bench.py`` holds the crossing nets still and gives 11.2 mV at ff against 135.9 mV (``pytest -s`` at 5320e03)
   * - 14
     - The ung agreement rows passed when neither method found a crossing. A pulse width that trips a gate at typ can miss it at slow, where the delay is more than twice as long. Sweep and bisection then both report UNG above VDD, their difference is 0 mV, and the row passes with no UNG measured. A disconnected noise source passes the same way.
     - high
     - The pulse width is chosen per corner so that all four gates cross below VDD, and each compared pair uses the same pulse. When either method finds no crossing, the ung bench prints no agreement figure, so the row fails.
     - Ung bench, rows ``ung_agree_*`` (step 8)

Review of the changes after step 1
----------------------------------

The changes made after step 1 (the VREF pre-route, the block as a cell of its own in signoff, the ung pulse per corner, the sizing trial, the order of work split into more steps and the temporary lock rows for the domino Liberty) went to one reviewer together with the requirements and the whole plan. The thread count of the ngspice build on this machine and the behaviour of rsync were checked by reading them. The ripple figures come from schematic runs of the review, which also reproduced the keeper margins of the sizing trial at sf (3.48 and 377).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 36 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - The ngspice build on this machine uses OpenMP and starts two threads per process. Two characterisation decks run side by side on two cores took 216 s with the default and 12.7 s with one thread each, so the characterisation step, budgeted at 25 minutes, could not end within 60.
     - high
     - Every characterisation run folder gets ``set num_threads=1`` in its ``.spiceinit``, and the signoff configuration sets it in ``[spice] init``.
     - CI step times on two cores, reported in every issue from step 2 on
   * - 16
     - The clamp row reads V(A), but under a layout fault signoff can probe only nets that are labelled in the top cell, and A is not a port. The run of ``ccd_m1_cut`` would void the bench run instead of failing the row, which does not count as a catch.
     - medium
     - A, E, DYN and K (and DYNB, YB and CLKB) are labelled on Metal1 in the top cell of CCDOR8 as internal nets. The LEF writer accepts labels of nets that the schematic names and leaves them out of the LEF.
     - LEF writer test case ``internal_net``. Fault run of ``ccd_m1_cut``, which row ``ccd8_clamp`` catches without voiding the bench run (step 3)
   * - 17
     - A CD sized from the typical ripple fails at the fast corner. With CD 8/1 um the ripple was 9.4 mV at typ and 11.5 mV at ff, before any routed crossing. Note that VREF sits at only 0.05 to 0.2 V, so an nMOS capacitor with its gate on VREF works in depletion.
     - medium
     - CD is sized at ff and leaves room for the routed crossings. The sizing trial of step 3 is given in the table below, and the cell takes CD = 1.4/24 um.
     - CD sizing trial at ff (step 3). Row ``vref_ripple`` of the vref bench on the extracted routed block (step 7), which misses at every corner (135.9 mV at ff, signoff at 355af92) because of the routed crossings, and stays open. With the crossings held still the ripple is 11.2 mV at ff (``pytest -s`` at 5320e03)
   * - 18
     - The path bench is a command bench, which signoff runs at all five corners, but OpenSTA has no Liberty at fs and sf. The run would fail there and be void. The parked-current row names no corners, so it is judged at all five.
     - low
     - The path bench runs OpenSTA only at the three Liberty corners, states this at the cross corners, and prints the parked current at all five.
     - Path bench (step 7), which runs OpenSTA only at the three Liberty corners, says at fs and sf that they have no Liberty, and prints the parked current at all five corners
   * - 19
     - A plain rsync of the lock overwrites the pending list that the project has narrowed and puts back rows that are already met (``kodyn:liberty:run``, for example). signoff then fails them, because nothing fails under them.
     - low
     - The specification is synced with ``rsync -rl --exclude pending ../shared/lock/ .``, and rows that the locked pending list newly allows are added to the pending list of the project one at a time.
     - Every sync of the lock from step 3 on, and the lock check of signoff, which compares both files in every run

The sizing trial of step 3 ran on schematics. One CCDREF drove four CCDOR8, each with one input low and 10 fF on Y, and CLK rose on all four together at the fast corner (1.32 V, -40 C). The ripple is the peak rise of VREF over its pre-charge value.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - CD (W/L, um)
     - VREF ripple at ff
   * - none
     - 143 mV
   * - 8/1
     - 19.7 mV
   * - 1.4/16
     - 11.3 mV
   * - 1.4/24
     - 7.8 mV

VREF sat at about 95 mV, where the nMOS capacitor works in depletion. With CD = 1.4/24 um about 2 mV of the 10 mV ripple row is left for the routed crossings.

The review found no fault in the agreement of sweep and bisection when UNG lies near VDD. At typ the response of CCDOR16 is graded there, and both methods land within about 1 mV.

Review of the faster CCD sizing
-------------------------------

A speed trial changed the CCD gate to an output chain of three inverters with the keeper switch driven by the first inverter, Mk2 next to DYN and M = 4.8. The change went to one reviewer. The findings were checked against the decks of the review and the figures of the earlier trial, which those decks reproduced (11.2 mV against 11.5 mV for the first sizing).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 36 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20
     - With Mk2 next to DYN, its drain swings with DYN and kicks VREF through the gate-drain capacitance. Four CCDOR16 moved VREF by 36.9 mV at ff with CD 8/1 um (11.5 mV before the change), and the two CCDOR8 of the central-five block moved it by 13.3 mV with CD 12/1 um. The routed block would fail the 10 mV row.
     - high
     - Mk1 is placed next to DYN again, which gave 18.4 mV at ff with CD 8/1 um at a cost of about 5% in delay. CD is sized for that kick at ff.
     - Mk1 next to DYN in CCDOR8 (step 3). CD sized at ff (step 3). Row ``vref_ripple`` (step 7), open. With the routed crossings held still, the two CCDOR8 and the clocks of the block move VREF by 11.2 mV at ff with CD 1.4/24 um (``pytest -s`` at 5320e03), just past the row
   * - 21
     - The first output inverter (0.45/0.15 um) switched at 0.472 VDD at fs and 0.494 VDD at ff. The keeper margin of CCDOR16 at fs read 3.00 only because DYNB sat at 0.18 V with DYN at VDD/2, and it fell to 1.66 when DYN rose by a further 12 mV.
     - medium
     - The first inverter gets a 0.80 um pMOS, which switched at 0.506 VDD or more at every corner. The keeper bench prints the switching point, and rows hold it at 0.5 VDD or more.
     - Keeper bench, rows ``ccd8_switch`` (step 3) and ``ccd16_switch`` (step 8)
   * - 22
     - The M2 width fault was worked out for M2 = 0.80 um. With M2 = 1.20 um a 10 nm change is 0.83%, inside the 1% LVS tolerance, so LVS passes and the fault would be reported as not caught.
     - low
     - Fault ``ccd_m2_width`` draws M2 at 1.215 um, the first 5 nm grid point past the 1% tolerance.
     - Fault ``ccd_m2_width``, caught by lvs in the faults check of signoff (step 3)

The review found no fault in the M1 cut (0.605 to 0.652 VDD cut against 0.458 to 0.482 VDD intact), in the pre-charge edge (248 ps at typ and 396 ps at slow, which adds hold margin for the capture flop), in the settling of VREF (12 to 32 us at ff, inside the 100 us stretch row) or in the current parked in evaluate (1.8 to 15.6 uA per gate).

Hold state of the CCD gate
--------------------------

A schematic trial of step 3 showed the first case below, which concerns the keeper bench. The kit's mismatch samples of the extracted gate showed the second.

.. list-table::
   :header-rows: 1
   :widths: 44 8 36 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The hold state of a CCD gate is bistable. A plain operating point, even with ``.nodeset``, landed on the flipped state (Y at 0.1 uV at typ), while a DC sweep of CLK and a 500 us transient of the same schematic both held Y at VDD. The hold row would report a failure that the circuit does not have.
     - medium
     - The keeper bench reaches every DC point by a DC sweep of CLK from low to high, which is the path that the circuit takes into evaluate.
     - Keeper bench test of a sweep that stops short of the hold state, which must fail (step 3)
   * - With mismatch, CCDOR8 with every input high lost its hold and gave a false hit, in the stop state and in a slow evaluate phase.
     - medium
     - None yet. The documents state it.
     - Monte Carlo on the mirror (next release)

Input setup of the CCD gate
---------------------------

The characterisation of step 4 showed one more case, on the extracted CCDOR8 at typ with its own CCDREF and 1 fF on Y.

.. list-table::
   :header-rows: 1
   :widths: 44 8 36 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - An input that rises shortly after CLK leaves node A low once its leg is off, and A recovers only through M1, which M2 mirrors into DYN. With the input rising 0.25 ns after CLK, Y stayed high for 10 ns and switched before 20 ns. A setup taken over a 5 ns evaluate (-0.28 ns) let such an input pass, and a second simulation over a longer evaluate switched Y at that figure. Even with the input rising 0.3 ns before CLK, DYN drifted to 0.37 V over 2 us while Y held.
     - high
     - The setup is stated for an evaluate phase of 100 ns, and each bisection trial watches Y for 200 ns, as the characterisation guide states under Domino cells. The gate itself is unchanged. A long stop in evaluate after a late input is outside what the figure covers.
     - Characteriser test of the setup on time and 30% late through 100 ns of evaluate (step 4)
