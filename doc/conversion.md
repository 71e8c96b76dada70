# Conversion path

The conversion clock clk passes the kit clock gate sky130_fd_sc_hd__dlclkp_4 in woosa_core, which is open while clk_en is high, and its output gclk clocks 15 woosa_latch cells. Each latch retimes one thermometer bit and drives the gates of one woosa_steer pair. The pair sends the 20 uA of its unit source to outp or to outn. A code step therefore reaches the outputs through the clock gate, the flip-flop, the gate drivers, the switch handover and the settling of the cell node and the output.

## Latch

A kit flip-flop (sky130_fd_sc_hd__dfxbp_1) samples d on the rising edge of gclk and gives q and qb. Two NAND gates, cross-coupled, drive the switch gates:

- qp = NAND(qb, qn), high when d was high
- qn = NAND(q, qp), high when d was low

A gate can be pulled down only while the other gate is high, so the two gates are never low together and the unit source always has a path. On a code change the rising gate moves first, and the falling gate follows once the rising one has passed the NAND threshold. In the copy of the settle testbench described under Settling, the gates cross between 1.42 V and 1.58 V at every corner of the limits and every crossing, and the cell node of position 1 moves by at most 25 mV during the handover.

The flip-flop's qb comes from one more inverter than q, so it lags q by about 50 ps at slow_hot. The pull-up of qn (xmpc) is therefore weaker than that of qp (xmpa), so that a rising and a falling code cross at about the same level.

## Switch

woosa_steer is a pair of nfet_01v8 2/0.15 devices with their sources on the unit's cell node. The gate area of 0.3 um2 keeps the feedthrough of the gate edges into the outputs small. At 20 uA the on switch sits 105 mV below the output at slow_hot and 53 mV at typical, so it still isolates the cell node from the output there. This matters because the extracted cell nodes carry about 90 fF of wiring at the six fixed positions and about 190 fF at the nine selected positions.

## Settling

After the handover the cell node must return to its operating point. It does so through the transconductance of the on switch, which is at most the unit current over n Ut (about 0.5 mS at 85 C), so a selected position recovers with a time constant of about 0.4 ns. The disturbance that the handover leaves on the cell node, rather than the delay to the handover, therefore sets the settling time. A crossing too high leaves both switches on and lifts the node, and a crossing too low leaves both off and drops it.

Delays at slow_hot, from the 50 % point of clk, measured with a copy of the settle testbench that also saves the internal nodes (not kept in the project):

| Point | Rising code (ps) | Falling code (ps) |
|---|---|---|
| gclk at 50 % | 313 | 313 |
| q at 50 % | 667 | 640 |
| qb at 50 % | 723 | 711 |
| gates cross | 786 (1.45 V) | 748 (1.50 V) |
| output step at 50 % | 928 | 923 |
| output step at 99 % | 1444 | 1522 |
| within 0.6 uA | 2235 | 1975 |

The clock gate takes 40 % of the delay to the handover. It is already the strongest of the kit's dlclkp gates.

## Results

The settling time is t_settle_ns of `signoff sim benches/crossings.toml settle --corner CORNER`, the later of the two code steps. The power is power.mw of `signoff sim benches/crossings.toml power --corner CORNER`. Both were run on the schematics of the latch and the switch with the extracted array. The table was recorded with commit 1bcd1f5, before the array was redrawn as a 7 x 9 grid. The clean-clone CI run of commit bc9b6ac, with the present array, gave settling of 2.06, 1.98, 2.04 and 2.03 ns at typical, slow_cold, fast_hot and slow_hot, and 0.669 mW at typical.

| Corner | Settling (ns) | Power (mW) |
|---|---|---|
| typical | 2.06 | 0.669 |
| slow_cold | 1.98 | 0.618 |
| fast_hot | 2.04 | 0.737 |
| slow_hot | 2.22 | 0.637 |
| fast_hot_low_supply | 1.84 | 0.654 |
| fast_cold | 1.76 | 0.703 |
| slow_low_passives | 2.10 | 0.619 |
| fast_high_passives | 2.71 | 0.735 |

The settle testbench judges the first step after the operating point. A step that follows an earlier 15 to 0 step settles later, because each NAND stack of woosa_latch keeps on its internal node the level that the falling step left. At slow_cold and slow_hot it comes close to the 3 ns limit.

At fast_high_passives the switch gate at 1.89 V lifts the cell node to 0.837 V, 26 mV below the output, so the on switch is in triode. The cell node then follows the output and its wiring adds to the output load, which slows the last part of the step. The same happens at fast_hot, where the smaller output resistor keeps the step within 2.04 ns.

The cross-coupled drivers add less than 1 uW at typical to the inverter drivers they replaced (0.669 mW against 0.668 mW in a copy of the power testbench with the inverter drivers, not kept in the project).

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| woosa_latch | vdd, vss | supply | 1.71 to 1.89 V, ground |
| woosa_latch | clk | input | gclk from the clock gate, rising edge |
| woosa_latch | d | input | thermometer bit, high steers the unit to outp |
| woosa_latch | qp, qn | output | switch gates, never low together |
| woosa_steer | com | inout | cell node of the unit source |
| woosa_steer | dp, dn | input | switch gates from the latch |
| woosa_steer | outp, outn | output | output lines |
| woosa_steer | vss | supply | body of the switches |

## Sizes

| Device | Size (W/L, um) | Reason |
|---|---|---|
| xmpa | 2/0.15 pfet | fast rise of qp |
| xmpc | 0.84/0.15 pfet | rise of qn slowed by the lag of qb behind q |
| xmpb, xmpd | 0.42/0.15 pfet | hold a gate high only until the other gate has risen |
| xmna, xmnb, xmnc, xmnd | 1/0.15 nfet | series pull-down, slow enough to cross near 1.5 V |
| xmp, xmn | 2/0.15 nfet | small gate for low feedthrough, and narrow enough to hold the cell node 50 mV or more below the output at the slow and typical corners |
