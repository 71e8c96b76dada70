WOOSA calibration decision with the load pair 600 nA apart

.include ../../benches/cal_circuit.inc

* stress stimulus beside load 1 of the integrator, reached by its hierarchical node name
istress vdd xint.a1 600n
