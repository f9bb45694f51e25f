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
.end
