* Appended to the conveyor netlist: two voltage sources hold one node at 1 V and at 2 V, so no operating point exists.
Vboth_a both 0 1
Vboth_b both 0 2
