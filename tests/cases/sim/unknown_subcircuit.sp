* circuit whose only instance names a subcircuit that no line defines
VIN in 0 1.8
XMISSING in out missing_subcircuit
RLOAD out 0 1e3
.end
