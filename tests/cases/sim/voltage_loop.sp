* two voltage sources across one node, which loads but has no operating point
V1 a 0 1.8
V2 a 0 0.9
R1 a 0 1e3
.end
