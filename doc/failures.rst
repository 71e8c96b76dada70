Design failures
===============

Failures met while the first cut was built, with their cause and fix.

Start-up bench found a false operating point
--------------------------------------------

The first start-up run (by hand, typical corner) stopped at 0.7 us with "timestep too small". The operating point at t = 0 had put the
bias line at 167 V, because the bench's 20 uA reference drove a bias whose supply was still at 0 V and whose
only path was gmin. The reference now ramps with the supply, as a real reference does.

Whole-circuit run lost its logic
--------------------------------

The first whole-circuit runs printed "This VVP simulation has already run and can not be reused". The Icarus
run behind d_cosim serves one analysis only, and an operating point taken before the transient had used it, so
the transient ran with every logic output unknown. The top bench now runs a single transient and measures the
power-up currents at the end of reset.

Whole-circuit run was too slow
------------------------------

With a free-running 250 MHz clock and an analog 31.25 MHz calibration clock, the whole-circuit run reached
only 350 ns in 4 minutes (a run of the top bench by hand at the typical corner, with resistive stand-ins for
the integrator and comparator, which were not built yet). Every corner of a pulse source is a breakpoint, and a 4 ns maximum step was then
limited by breakpoints, not by the circuit. The calibration clock, which drives only the event-driven search
logic, is now a digital oscillator. The conversion clock runs in three windows: through reset and the start
of the search, and around both times at which ``cal_done`` can rise. The clock gate is closed between them,
so the latches see the same clock either way.

First codes after the search were 1.5 uA off
--------------------------------------------

Just after ``cal_done``, the negative output carried 1.5 uA more than its cells, decaying over about 100 ns
(the same run by hand of the top bench with stand-ins).
The candidate selected last had its drain collapsed while its position was searched, and the drain of its
large source device recharged through the cascode from the output. The search logic first kept ``clk_en`` low
for 8 more cycles (256 ns) after the last selection, and keeps it low for 32 cycles (1.02 us) since the unit
grew and its recovery kicks the bias line, before it raises ``cal_done``.

Chopper at P and Q lost a third of the signal
---------------------------------------------

The first integrator chopped the loads at P and Q. Every chopper transition carried the switch and drain
capacitance across the differential, which lost about 35 % of the signal in each phase. The chopper now sits
between the load devices and their cascodes, at about 1.4 V, and the cascodes stay with the lines.

Switches did not conduct at the slow cold corner
------------------------------------------------

At ss, 1.71 V and -40 C, an nfet switch at 0.9 V has about 48 kohm at W = 4 um, and a pfet switch is worse.
The common-mode target is now set one switch Vgs below vdd by a replica nfet follower biased from vb. It lies
between 0.78 V (slow cold) and 1.10 V (fast hot).

Comparator offset followed the stored state
-------------------------------------------

With the SR latch's NAND gates driven directly by the StrongARM outputs, the input offset moved by several
millivolts with the state the latch held. Inverters now buffer the StrongARM outputs.

Unit currents drifted during the whole-circuit run
--------------------------------------------------

In ``signoff sim signoff/woosa.toml top --corner typical``, every unit current rose to about 22 uA within 50 ns of the
start and fell to 19.8 uA by the end, against 20.0 uA in the settling bench. When a candidate's drain collapses
or recovers, its 800 um2 source moves between saturation and triode, and its channel charge, about 0.5 pC, is
taken from or returned to the bias line, which carries about 280 pF and recovers with a time constant of a few
microseconds. At power-up all 45 unselected drains collapse at once. Both sources of a comparison share the line,
so the decisions are not disturbed, but currents measured in different comparisons can no longer be compared.
The top bench's check now takes each difference within one comparison. A buffer now drives the bias line, and
the project row bias_kick bounds its recovery after a drain collapses or recovers.

Whole-circuit check read the line currents with the wrong sign
--------------------------------------------------------------

Once the top bench read each source's current on its calibration line from the integrator's devices, the
first run (``signoff sim signoff/woosa.toml top --corner typical``) reported the reference at -21.1 uA and every
difference below 10 nA, so each decision fell inside the 20 nA band that counts as right either way and the
check could not fail. A pfet's drain current in ngspice flows out of its drain and an nfet's into it, and the
sum had taken both as flowing in. The sum is mended, and the measurement code now refuses a record whose
source currents lie more than 10 % from the mean cell current.

Leakage bench measured a floating node
--------------------------------------

The leakage bench reads the select switches' leakage as the current of cell 8 with none of its candidates
selected. In a 14 ns transient at slow_hot that node was still rising through the steering switch in weak
inversion, and the bench read 5.2 nA of charging current as leakage
(``signoff sim benches/crossings.toml leak --corner slow_hot``). The bench now takes both states as operating
points, which gave 0.04 nA there.

Decision noise above its budget
-------------------------------

The first .noise estimate of a comparison (``signoff sim signoff/woosa.toml cal_noise`` at typical, slow_cold
and fast_hot) gave 5.4 to 7.5 mV at 3 sigma at P - Q, against a budget of 5 mV. The white current noise of
the two 20 uA unit sources and of the load pair, integrated for 4.1 us on about 2.2 pF a side, makes nearly
all of it. As a current it is 3.3 to 3.5 nA at 3 sigma, so the 20 nA decisions of the cal_decision row keep
their margin, but at the 5 nA resolution aimed at the noise and the comparator offset take most of it. No
change has been made yet. Lower noise needs a longer integration or sources and loads with less
transconductance for their current, and either changes the integrator or the search timing.

Source followers could not drive the bias line
----------------------------------------------

A source follower from a replica of the mirror was the first choice for a low-impedance vb, because it
needs no loop. With its source at vb (0.94 V) its body effect is large: a 10/1 nfet_01v8 needed 1.82 V on
its gate at 20 uA and the low-threshold nfet 1.67 V at the typical corner, and both needed more at
slow_cold (1.87 V and 1.72 V) than the 1.71 V supply gives (a DC sweep of the two devices by hand at each
corner). vb is now driven by a single-stage buffer with pfet outputs, which need only vdd - vb.

Bias buffer left the units 2.8 % low
------------------------------------

The first buffer pulled vb up with a pfet mirrored from one load diode and down with a fixed nfet sink. The
diode and the output pfet sat at source-drain voltages of 1.21 V and 0.86 V, so the 14 to 1 mirror gave
only 10 to 1, and the loop balanced the currents with the input pair 6 mV apart. Every unit carried
19.43 uA instead of 20 uA (the kick testbench by hand at the typical corner). The buffer is now symmetric:
the pull-down is mirrored from the other load through an nfet diode whose gate sits near vb, so both
outputs see the same voltages and the offset is about 0.01 mV.

Cascode gate too high when hot
------------------------------

The old cascode gate came from a weak nfet diode at 5 uA. It gave 1.51 V at slow_hot and 1.42 V at
fast_hot, where the unit's output resistance at a 0.70 V drain peaks near 1.30 V and 1.25 V, and the unit
had only 5.3 and 6.8 Mohm there (a drain sweep of one unit on the real bias by hand at each corner). The
gate is now one diode voltage above a replica of the unit's stack fed 0.9 of its saturated current, which
tracks the stack's own saturation voltage. The unit has 34 Mohm or more at every corner and crossing
(unit_rout_mohm of the bias testbench).

Start-up testbench stalled at the slow cold corner
--------------------------------------------------

The start-up testbench at slow_cold had not reached 3 us after 8 minutes, with the new bias and with the
old one alike. With ngspice's KLU solver the first 1.6 us took 63069 iterations on 1383 time points, and
557 iterations on 98 time points without it (the testbench by hand at slow_cold). The start-up testbench
and the bias testbench now run without KLU, and a start-up run takes about 20 s.

Settling missed 3 ns at slow_hot
--------------------------------

The full-scale step took 3.87 ns at slow_hot (``signoff sim benches/crossings.toml settle --corner slow_hot``
on the schematic array). The output reached 99 % of the step 1.96 ns after the clock edge and spent another
1.9 ns on the last 0.9 %. With the array extracted the step took 3.98 ns. Two causes made that tail. The
unit cascode had 56 mV across it at 85 C under the old cascode gate, so the node behind it joined the cell
node. The new bias removed that (3.08 ns with the earlier drivers and the extracted array, in a copy of the
settle testbench that saves the internal nodes, not kept in the project). The rest came from the gate
drivers. qp followed q and qn followed qb through two inverters each, and qb lags q by one inverter inside
the flip-flop. A rising code crossed at 1.67 V with both switches fully on for about 80 ps, and a falling
code crossed at 0.44 V with both off. The cell node moved by about 20 mV and recovered through the switch
transconductance with a time constant near 0.4 ns. The drivers are now cross-coupled NAND gates, so a gate
falls only once the other has risen, and the weaker pull-up on qn absorbs the lag of qb. Both codes cross
between 1.45 V and 1.50 V at slow_hot, and the step settles in 2.22 ns (the same command).

Whole-circuit run stopped by a co-simulation time reversal
----------------------------------------------------------

With the first, plain-mirror bias and the extracted array, one of two samples of
``signoff sim signoff/woosa.toml top --corner slow_cold`` ended in "time reversal in Icarus Shim VPI". ngspice
had rejected a time step at the first comparison, where a drain collapse kicks vb, after the Icarus run had
already been advanced to the end of it, and d_cosim cannot abandon a step. Once the bias buffer held vb, the
six whole-circuit runs of the clean-clone CI run met no such step. The error voids a run, so a recurrence
would show as a failed row, not as a pass.

Settled cell currents were read while the code switched
-------------------------------------------------------

The top bench first took each cell's settled current as its mean over the last 100 ns of random codes, and
the central cells then read up to 0.27 % away from their static value at cal_done
(``signoff sim signoff/woosa.toml top --corner slow_cold``). Each handover of a steering pair carries a spike
of tens of microamps, and the mean over a window holds a different number of spikes for each cell. The code
sequence now ends 110 ns before the run does, and the cells are read while the last code is held.

Model bench read half of each unit's noise
------------------------------------------

The first output noise deck referred v(outp, outn) to a current source between the outputs and divided the
units' part among the fifteen units. Such a source moves I_p - I_n by twice its current, so the deck gave
0.95 pA/rtHz a unit at typical. A second testbench that reads one unit's drain current alone gave
1.89 pA/rtHz. The deck now doubles the referred densities, and both agree.

Calibration noise estimate failed with mismatch
-----------------------------------------------

Run with the mismatch models, the .noise estimate of the calibration path gave a flicker exponent of -1.2 and
a decision noise of 7 nA sigma in one sample. Its operating point integrates the net difference of the two
sources, so P or Q sits against a rail and the transfer to P - Q is no longer that of a comparison. The model
bench now runs that estimate on the nominal models of its corner.

Fit testbench read an unsettled conductance
-------------------------------------------

The transient fit testbench gave 29 to 88 nS of output conductance per cell, while the cm_sensitivity row
implies about 15 nS. It stepped the held outputs by 30 mV and read the current 4 to 8 ns later, before the
circuit had settled (its own drift figure reached 21.6 nA between periods at slow_cold). Two operating points
of a scratch copy of the deck at typical moved the cells by 6.4 nS for the same step. The fit testbench now
runs operating points and a small-signal analysis only (Static transfer model).

Operating points left the latches in any state
----------------------------------------------

The first DC fit testbench put every latch at code 0 whatever its d, so every code of the sweep read the
same current (``signoff sim signoff/woosa.toml fit --corner typical --samples 0``). With the clock stopped
the slave latch of the kit flip-flop is bistable. A .nodeset on the flip-flop's outputs does not reach the
loop, and one on the loop node was dropped by the gmin stepping that the whole core needs. A bench source
through 1 kohm now holds each slave's loop node at the code's level, and the testbench checks the steering
gates and prints the sources' current, which is 0.1 nA for all fifteen.

Whole-circuit run stopped by a longer time step
-----------------------------------------------

With its maximum step raised from 4 ns to 16 ns to save time between edges, both samples of
``signoff sim signoff/woosa.toml top --corner typical`` ended in "time reversal in Icarus Shim VPI", at the
start of the first comparison and at a chopper edge. A longer step is more often rejected after the Icarus run
has advanced past it, which d_cosim cannot undo. The step stays at 4 ns, and the run's time was cut by
shortening the clock windows instead.

Return-to-zero conversion path, first cuts
------------------------------------------

A return-to-zero conversion path (position cascode, saturated switch pair with its gates on a vgh rail,
drivers that turn both switches on for a return interval) was built on the branch ``rz`` and has not landed.
Each cell's charge a period was measured with a characterization testbench of the fifteen cells, their
drivers and loads, each cell through sources of its own and driven by bits of its own, and fitted as
q[n] = a + b s[n] + c s[n-1] + d s[n] s[n-1] jointly against the other cells. The runs were copies of that
testbench in plain ngspice outside the project, with the corner's models and mismatch as signoff writes them
(seed 1, 2 and 3), 24 periods at 10 ps and reltol 1e-4. The figures below are the spread of the static term
(b against the cell's own DC current) over the fifteen cells, and the means of the memory (c) and cross (d)
terms, each relative to a cell's charge.

.. list-table::
   :header-rows: 1

   * - Cut
     - Cause found
     - Static spread (typical)
   * - toggle flip-flop and XOR for the return pulse
     - the pulse came from a rising and then a falling output, so its width alternated by 26 ps from period
       to period and moved every cell's charge at half the clock rate
     - fit residual 0.28 fC a period
   * - one flip-flop set by the rising edge and cleared after the falling edge; nor and inverter drivers
     - the slow return line and the two-stage drivers put each cell's edges 5 to 10 ps apart
     - 1840 to 3240 ppm
   * - one nand a gate on vgh, 16 um switches and cascode
     - the data edges in the return interval kicked the gates through the pull-ups' gates and the nands'
       inner nodes, so the charge followed the previous data (memory 1 %, cross -800 ppm)
     - 500 to 800 ppm
   * - nands fed by inverters of the data, four drivers on the window line (170 ps edges)
     - memory 870 ppm and cross near zero at typical, but 1280 to 1360 ppm of static spread at slow_cold.
       The output is still 40 uA from its final value when the return interval begins, so the settling row
       fails. The window's rising edge lifts the gate that stays high by 35 to 140 mV through the nand's
       devices, but with a stronger holder the gate settles within 0.4 ns and the cell current still
       trails by about 1 uA for 1 ns: the release disturbs the switched node, and the cell node's 215 fF
       recovers through the position cascode's 1/gm. A stronger holder also raised the static spread to
       800 to 1030 ppm
     - 330 to 380 ppm
   * - a shared pulse line on vgh switched onto each gate by transmission gates
     - the line's driver loaded vgh so that it fell to vcp
     - 2070 ppm

In the loop model the third cut's typical terms cost 2.4 to 2.7 dB at the 99th percentile with a unit sigma
of 0.045 %, of which the static spread alone costs 2.1 to 2.3 dB. The vgh regulator also had to lose its
cross-coupled loads (31 and 24 degrees of phase margin at typical and fast_hot) and gain a wider output
stage, because at slow_hot vgh sits 0.16 V under vdd and the first output device ran in triode with no loop
gain. The sqnr_loss row stays pending until a path that meets it and every other row lands.
