"""LDO netlist tests."""

import pytest

from arimul import kit, spice
from conftest import ROOT, need

NETLIST = ROOT / "netlist" / "ldo.spice"
NAMES = ("ng_v", "nd_v", "nf_v", "n1_v", "vout_v", "iin_ua")


def disabled_deck(vin):
    """The LDO with EN low, its bias source on and a 1 Mohm load, at tt, 27 C."""
    return f"""* LDO held off
.lib {kit.model_lib('sky130A')} tt
.include {NETLIST}
vin vin 0 {vin}
vref vref 0 0.6
ib vin ibias 0.3u
ven en 0 0
xdut vin 0 vout vout vref ibias en ldo
rload vout 0 1meg
.control
set num_threads=1
op
let ng_v = v(xdut.ng)
let nd_v = v(xdut.nd)
let nf_v = v(xdut.nf)
let n1_v = v(xdut.n1)
let vout_v = v(vout)
let iin_ua = -i(vin) * 1e6
print ng_v nd_v nf_v n1_v vout_v iin_ua
.endc
.end
"""


@pytest.mark.ngspice
@pytest.mark.parametrize("vin", [1.2, 1.8])
def test_enable_low_cuts_the_dynamic_sink_and_the_pass_gate(tmp_path, vin):
    need("ngspice")
    v = spice.run(disabled_deck(vin), tmp_path, NAMES)
    print(f"EN low, VIN {vin} V: ng {v['ng_v']:.4f} V, n1 {v['n1_v']:.4f} V, nd {v['nd_v'] * 1e3:.2f} mV, "
          f"nf {v['nf_v'] * 1e3:.2f} mV, VOUT {v['vout_v'] * 1e3:.2f} mV, I(VIN) {v['iin_ua']:.3f} uA")

    # Check the pass gate and the amplifier output at VIN, and the sink's gates at VSS
    assert v["ng_v"] > vin - 0.01 and v["n1_v"] > vin - 0.01
    assert abs(v["nd_v"]) < 0.01 and abs(v["nf_v"]) < 0.01

    # Check that the output and the supply current collapse
    assert v["vout_v"] < 0.05
    assert v["iin_ua"] < 1.0
