* proof of {cell} pin {pin} at {corner}
.lib {models} {section}
.temp {temp}
.options {options}

* ---- cell, inner nets brought out as ports ----
.subckt {cell}__proof {ports}
{devices}
.ends
XDUT {nodes} {cell}__proof

* ---- supplies ----
{supplies}

* ---- side inputs ----
{inputs}

* ---- pin and reference capacitors, each driven through its own R ----
VPIN src_pin 0 PWL({idle}) AC 1
RPIN src_pin {pin_node} 1e3
{references}

* ---- output loads ----
{loads}

* ---- holds on the pin's channel nets, open until the held sweep ----
{holds}

.control
set num_threads=1
set numdgt=12
{control}
.endc
.end
