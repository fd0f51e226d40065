"""DC, line and stop tests of the LDO testbenches."""

import pytest

from arimul import render, spice
from arimul import sizing as sizingmod
from conftest import ROOT, need

DUT = render.environment().get_template("ldo_dut.j2").module
LINE = render.BENCHES["line.sp.j2"]
STEP = render.BENCHES["load_step.sp.j2"]
VDD = 1.5
RQ_OHM = 187.5e3
LINE_PRINTS = ("line_reg_mv_v", "line_light_mv_v", "line_heavy_mv_v", "ng_low_heavy_mv", "n1_low_heavy_mv")
DC_PRINTS = ("iq_ua", "vout_err_pct", "vout_noload_err_pct", "vout_noload_v", "vout_light_v", "vout_heavy_v",
             "offset_mv")


@pytest.fixture(scope="module")
def context(spec):
    return render.context(spec, sizingmod.load(ROOT / "designs" / "ldo.sizing.yaml"))


def stand_in(spec, vout_v=None, r_out=1.0, fb_offset=0.0, nf_level=0.5, rq=RQ_OHM):
    """An ideal LDO with the real one's ports and start nodes. VOUT is vout_v behind r_out, FB is VSNS divided
    down to VREF plus fb_offset, rq draws the quiescent current from VIN and IBIAS sinks into a resistor."""
    vout_v = spec["output"]["v"] if vout_v is None else vout_v
    divide = spec["reference"]["v"] / spec["output"]["v"]
    nodes = "".join(f"v{n} {n} VSS {nf_level if n == 'nf' else 0.5}\n" for n in DUT.start_nodes if n != "fb")
    return (".subckt ldo VIN VSS VOUT VSNS VREF IBIAS EN\n"
            f"rq VIN VSS {rq:g}\n"
            "rbias IBIAS VSS 1meg\n"
            f"vset set VSS {vout_v:g}\n"
            f"rout set VOUT {r_out:g}\n"
            f"bfb fb VSS v = {divide:g} * v(VSNS) + {fb_offset:g}\n"
            + nodes + ".ends\n")


def with_stand_in(text, subcircuit):
    """A rendered deck with the supply parameters and the stand-in placed under its title line."""
    title, body = text.split("\n", 1)
    return f"{title}\n.param vdd={VDD:g} ibias_scale=1\n{subcircuit}{body}"


def bench_deck(context, template, subcircuit):
    """One of the project's testbenches, rendered as for sign-off, around a stand-in LDO."""
    text = render.environment().get_template(template).render(dict(context, bench=render.BENCHES.get(template, {})))
    return with_stand_in(text, subcircuit)


def check_deck(context, subcircuit):
    """A seed, an operating point and the check of one loaded LDO, then FB's offset printed."""
    text = ("* check test\n"
            '{% from "ldo_dut.j2" import dut, reference, nodeset, seed, check with context %}\n'
            "{{ reference() }}\n"
            '{{ dut("light", spec.load.min_a) }}\n'
            '{{ nodeset(["light"]) }}\n'
            ".control\nset num_threads=1\n\n"
            '{{ seed({"light": spec.load.min_a}) }}\n\n'
            "op\n"
            '{{ check(["light"]) }}\n'
            "let fb_mv = (v(xlight.fb) - v(vref)) * 1e3\n"
            "print fb_mv\n"
            ".endc\n.end\n")
    return with_stand_in(render.environment().from_string(text).render(context), subcircuit)


def line_deck(spec, light_slope, heavy_slope):
    """Two ideal regulators whose VOUT moves at the given slopes (V/V) between the ends of the VIN range and
    bows up by 1.8 mV between them, the heavy one with ng and n1 that follow VIN."""
    low, high = spec["input"]["min_v"], spec["input"]["max_v"]
    bow = f"0.02 * (v(vin) - {low:g}) * ({high:g} - v(vin))"
    text = ("* line measure test\n"
            f"vin vin 0 {low:g}\n"
            f"blight vout_light 0 v = 1 + {light_slope:g} * (v(vin) - {low:g}) + {bow}\n"
            "xheavy vin vout_heavy regulator\n"
            ".subckt regulator vin vout\n"
            f"bout vout 0 v = 1 + {heavy_slope:g} * (v(vin) - {low:g}) + {bow}\n"
            "bng ng 0 v = 0.5 * v(vin) - 0.1\n"
            "bn1 n1 0 v = 0.25 * v(vin)\n"
            ".ends\n"
            # Solve every point tightly, since a plain dc sweep stops within reltol of the bow
            ".options reltol=1e-7 vntol=1e-10\n"
            ".control\nset num_threads=1\n"
            f"dc vin {low:g} {high:g} {LINE['step_v']:g}\n"
            "{% include 'line_measure.j2' %}\n"
            ".endc\n.end\n")
    return render.environment().from_string(text).render(spec=spec, bench=LINE)


def refusal(error):
    """The check's message in a run that ngspice ended with exit status 1."""
    text = str(error)
    assert "ngspice exited 1" in text, text[:300]
    return text[text.find("Error: LDO"):].splitlines()[0]


@pytest.mark.ngspice
def test_dc_figures_of_a_resistor_load(tmp_path, spec, context):
    need("ngspice")
    vout_v, r_out = 0.98, 2.0
    deck = bench_deck(context, "dc.sp.j2", stand_in(spec, vout_v=vout_v, r_out=r_out))
    v = spice.run(deck, tmp_path, DC_PRINTS)

    # Work out the figures by hand
    iq_ua = (VDD / RQ_OHM + context["sizing"]["bias"]["ibias_a"]) * 1e6
    target = spec["output"]["v"]
    light = vout_v - r_out * spec["load"]["min_a"]
    heavy = vout_v - r_out * spec["load"]["max_a"]
    offset_mv = (light * spec["reference"]["v"] / target - spec["reference"]["v"]) * 1e3
    print(f"Iq {v['iq_ua']:.4f} uA against {iq_ua:.4f} uA; VOUT {v['vout_noload_v']:.5f}, {v['vout_light_v']:.5f}, "
          f"{v['vout_heavy_v']:.5f} V; offset {v['offset_mv']:.3f} mV against {offset_mv:.3f} mV")

    # Hold Iq with its sign, because a swapped sign reads -8.3 uA and passes the 10 uA limit
    assert v["iq_ua"] == pytest.approx(iq_ua, rel=1e-4)
    assert v["vout_noload_v"] == pytest.approx(vout_v, abs=1e-6)
    assert v["vout_light_v"] == pytest.approx(light, abs=1e-6)
    assert v["vout_heavy_v"] == pytest.approx(heavy, abs=1e-6)
    assert v["vout_err_pct"] == pytest.approx(abs(light - target) / target * 100, rel=1e-4)
    assert v["vout_noload_err_pct"] == pytest.approx(abs(vout_v - target) / target * 100, rel=1e-4)
    assert v["offset_mv"] == pytest.approx(offset_mv, abs=1e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("light_slope, heavy_slope", [(4e-3, 1e-3), (1e-3, -4e-3)],
                         ids=["light worse", "heavy worse"])
def test_line_regulation_is_the_worse_end_point_slope(tmp_path, spec, light_slope, heavy_slope):
    need("ngspice")
    v = spice.run(line_deck(spec, light_slope, heavy_slope), tmp_path, LINE_PRINTS)
    low = spec["input"]["min_v"]
    print(f"slopes {light_slope * 1e3:g} and {heavy_slope * 1e3:g} mV/V: line {v['line_light_mv_v']:.4f} and "
          f"{v['line_heavy_mv_v']:.4f} mV/V, worse {v['line_reg_mv_v']:.4f} mV/V")

    # Hold each end-point slope to 0.01 mV/V, well under the 1 mV/V that the bow's own peak would add to a
    # max-less-min figure
    assert v["line_light_mv_v"] == pytest.approx(abs(light_slope) * 1e3, abs=0.01)
    assert v["line_heavy_mv_v"] == pytest.approx(abs(heavy_slope) * 1e3, abs=0.01)
    assert v["line_reg_mv_v"] == pytest.approx(4.0, abs=0.01)
    assert v["ng_low_heavy_mv"] == pytest.approx((0.5 * low - 0.1) * 1e3, abs=1e-3)
    assert v["n1_low_heavy_mv"] == pytest.approx(0.25 * low * 1e3, abs=1e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("fb_offset_mv", [49, -49])
def test_check_passes_fb_inside_regulation(tmp_path, spec, context, fb_offset_mv):
    need("ngspice")
    v = spice.run(check_deck(context, stand_in(spec, fb_offset=fb_offset_mv * 1e-3)), tmp_path, ("fb_mv",))
    print(f"FB {fb_offset_mv:+d} mV: run went on, FB {v['fb_mv']:.3f} mV from VREF")
    assert DUT.regulation_v * 1e3 > abs(fb_offset_mv)
    assert v["fb_mv"] == pytest.approx(fb_offset_mv, abs=0.01)


@pytest.mark.ngspice
@pytest.mark.parametrize("fb_offset_mv", [51, -51])
def test_check_stops_fb_out_of_regulation(tmp_path, spec, context, fb_offset_mv):
    need("ngspice")
    with pytest.raises(spice.SimulationError) as e:
        spice.run(check_deck(context, stand_in(spec, fb_offset=fb_offset_mv * 1e-3)), tmp_path, ("fb_mv",))
    message = refusal(e.value)
    print(f"FB {fb_offset_mv:+d} mV: {message}")
    assert "light does not regulate" in message
    assert "fb_mv =" not in (tmp_path / "deck.out").read_text()


@pytest.mark.ngspice
@pytest.mark.parametrize("level", [-0.099, 1.999])
def test_check_passes_start_node_just_in_range(tmp_path, spec, context, level):
    need("ngspice")
    v = spice.run(check_deck(context, stand_in(spec, nf_level=level)), tmp_path, ("fb_mv",))
    low, high = DUT.node_range_v
    print(f"nf at {level:g} V inside {low:g} to {high:g} V: run went on")
    assert low < level < high
    assert abs(v["fb_mv"]) < 0.1


@pytest.mark.ngspice
@pytest.mark.parametrize("level", [-0.101, 2.001])
def test_check_stops_start_node_just_out_of_range(tmp_path, spec, context, level):
    need("ngspice")
    with pytest.raises(spice.SimulationError) as e:
        spice.run(check_deck(context, stand_in(spec, nf_level=level)), tmp_path, ("fb_mv",))
    message = refusal(e.value)
    print(f"nf at {level:g} V: {message}")
    assert "light has node nf out of range" in message
    assert "fb_mv =" not in (tmp_path / "deck.out").read_text()


@pytest.mark.ngspice
def test_load_step_of_a_regulating_stand_in_runs(tmp_path, spec, context):
    need("ngspice")
    r_out = 5.0
    deck = bench_deck(context, "load_step.sp.j2", stand_in(spec, r_out=r_out))
    v = spice.run(deck, tmp_path, ("undershoot_mv", "overshoot_mv"))
    swing_mv = r_out * (spec["load"]["max_a"] - spec["load"]["min_a"]) * 1e3
    print(f"r_out {r_out:g} ohm: undershoot {v['undershoot_mv']:.3f} mV, overshoot {v['overshoot_mv']:.3f} mV "
          f"against {swing_mv:.3f} mV")
    assert v["undershoot_mv"] == pytest.approx(swing_mv, rel=0.02)
    assert v["overshoot_mv"] == pytest.approx(swing_mv, rel=0.02)


@pytest.mark.ngspice
def test_load_step_stops_when_regulation_is_lost_in_the_window(tmp_path, spec, context):
    need("ngspice")
    # Droop 150 mV at 5 mA, so FB is 90 mV low while the load is heavy and in regulation before and after
    r_out = 30.0
    deck = bench_deck(context, "load_step.sp.j2", stand_in(spec, r_out=r_out))
    with pytest.raises(spice.SimulationError) as e:
        spice.run(deck, tmp_path, ("undershoot_mv",))
    message = refusal(e.value)
    print(f"r_out {r_out:g} ohm: {message}")
    assert "step does not regulate" in message
    assert "undershoot_mv =" not in (tmp_path / "deck.out").read_text()


@pytest.mark.ngspice
@pytest.mark.parametrize("r_out, stops", [(5.0, False), (16.0, True)], ids=["regulating", "lost in the step"])
def test_ringing_checks_the_whole_step(tmp_path, spec, context, r_out, stops):
    need("ngspice")
    # At 16 ohm FB is 48 mV low at 5 mA and 52.8 mV low once the load has stepped up by a tenth
    deck = bench_deck(context, "ringing.sp.j2", stand_in(spec, r_out=r_out))
    if stops:
        with pytest.raises(spice.SimulationError) as e:
            spice.run(deck, tmp_path, ())
        message = refusal(e.value)
        assert "heavy does not regulate" in message
    else:
        spice.run(deck, tmp_path, ())
        message = "run went on"
    written = sorted(p.name for p in tmp_path.glob("ringing_*.txt"))
    print(f"r_out {r_out:g} ohm: {message}; wrote {', '.join(written) or 'nothing'}")
    assert bool(written) != stops
