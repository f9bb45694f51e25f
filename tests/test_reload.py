# ----------------------------------------------------------------------------
# test_reload.py : a circuit loaded afresh over a paused transient
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent

# A process can load libngspice only once, so the case runs in a child process.
SCRIPT = """\
import os, sys
from types import SimpleNamespace
from lucap.engine.ngspice import NgSpice
from lucap.engine.worker import load, reload
kit = os.environ["PDK_ROOT"] + "/sky130A"
lines = ["* reload case", f".lib {kit}/libs.tech/combined/sky130.lib.spice ff",
         f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", ".temp -40",
         "vdd vpwr 0 1.95", "vin a 0 PWL(0 0 1e-9 0 1.2e-9 1.95)",
         "x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1", "c1 y 0 1e-15", "vtck tck 0 PWL(0 0 1 1)", ".end"]
circuit = SimpleNamespace(lines=lines)
ngspice = NgSpice()
first = load(ngspice, circuit)
ngspice.command("stop when v(tck) > 1e-9")
ngspice.command("tran 1e-12 3e-9")
again = (reload if sys.argv[1] == "reload" else load)(ngspice, circuit)
print("same" if again == first and first else "differ")
"""


def test_a_circuit_loads_afresh_over_a_paused_transient_once_removed():
    # load() alone fails here, its operating point writing "losing old state" (ngspice-45, run here)
    done = subprocess.run([sys.executable, "-c", SCRIPT, "reload"], cwd=REPOSITORY, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["same"]
