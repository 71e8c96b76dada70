Calibration with an unbalanced load pair
========================================

The stress deck ``tests/cases/cal_stress.sp`` runs the calibration bench with a 600 nA current source beside
load 1 of the integrator's load pair, so the two loads differ by 600 nA. It is a testbench stimulus and changes
nothing in the cells. Both 20 nA cases must still be decided right, with the candidate as source X and as
source Y. ``make stress`` runs it.

Recorded results
----------------

Run: ``signoff sim signoff/woosa.toml cal_stress --corner typical --samples 0``, schematic, no mismatch.

.. list-table::
   :header-rows: 1

   * - Case
     - Candidate
     - Trim against the reference
     - Q - P at the strobe
     - Decision
     - Right
   * - 1
     - X
     - +20 nA
     - 26.3 mV
     - 1
     - yes
   * - 2
     - X
     - -20 nA
     - -28.1 mV
     - 0
     - yes
   * - 3
     - Y
     - +20 nA
     - -28.1 mV
     - 0
     - yes
   * - 4
     - Y
     - -20 nA
     - 26.3 mV
     - 1
     - yes

Wrong decisions: 0. Worst margin: 26.3 mV, against 27.2 mV in the same bench without the stress source
(``signoff sim signoff/woosa.toml cal --corner typical --samples 0``). The separation of the +20 and -20 nA
results is 54.4 mV in both roles. The other corners and the mismatch samples have not been run with the stress
source.
