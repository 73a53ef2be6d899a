* Appended to the conveyor netlist: node late has a solution (about +-1 V) until 16 us and none after,
* since from then on the current V(late)^2 + 1 into it cannot match V(late) / 1 kOhm out.
Blate 0 late I = V(late) * V(late) + (time > 16u ? 1 : -1)
Rlate late 0 1k
