* lucap {purpose} circuit for {cell} at {corner}
.lib {models} {section}
.temp {temp}
.options {options}

* ---- cell, with its inner nets brought out as ports ----
{subcircuit}
{instance}

* ---- supplies ----
{supplies}

* ---- input drivers ----
{inputs}

* ---- output loads and logic probes ----
{loads}

* ---- releasing pulls ----
{pulls}

* ---- time probe ----
* A stop condition on time sets a breakpoint, which moves the time grid, and is refused once the
* circuit's time lies past it; a condition on this node pauses a transient with neither effect.
VTCK {time_node} 0 PWL(0 0 1 1)
.end
