WOOSA calibration decision for a candidate 20 nA above and below the reference

.include cal_circuit.inc
