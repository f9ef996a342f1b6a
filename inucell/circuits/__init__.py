# hdl21 generators

import hdl21 as h
import ihp_hdl21 as ihp
from hdl21.prefix import µ

from inucell import records as rec

PORTS = {
    "diffpair": ("inp", "inn", "outp", "outn", "tail", "VSS"),
    "guardring": ("a", "b", "VSS"),
    "dummyrow": ("d", "g", "s", "VSS"),
    "mirror": rec.MIRROR.ports,
    "caparray": rec.CAPARRAY.ports,
    "resstring": rec.RESSTRING.ports,
    "intcap": rec.INTCAP.ports,
    "intsrc": rec.INTSRC.ports,
    "comparator": rec.COMPARATOR.ports,
}


def _um(value):
    return round(value, 6) * µ


def mos(record):
    """Kit transistor instance generator for one Mos record."""
    kind = h.MosType.PMOS if record.is_pmos else h.MosType.NMOS
    return h.Mos(tp=kind, w=_um(record.w), l=_um(record.l), nf=record.fingers, family=h.MosFamily.CORE)


def rppd(record):
    return ihp.ress["rppd"](ihp.IhpResParams(w=_um(record.w), l=_um(record.l)))


def cmim(record):
    return ihp.caps["cap_cmim"](ihp.IhpCapParams(w=_um(record.w), l=_um(record.l)))


def _module(name, ports=None):
    """An hdl21 module with its ports, from PORTS unless the caller gives them."""
    module = h.Module(name=name)
    for port in ports or PORTS[name]:
        module.add(h.Port(name=port))
    return module


def diffpair(record: rec.DifferentialPair, name="diffpair"):
    module = _module(name)
    side = mos(record.side)
    module.add(side(d=module.outn, g=module.inp, s=module.tail, b=module.VSS), name="ma")
    module.add(side(d=module.outp, g=module.inn, s=module.tail, b=module.VSS), name="mb")
    return module


def guardring(record: rec.GuardRing, name="guardring"):
    module = _module(name)
    module.add(rppd(rec.GUARDED_RESISTOR)(p=module.a, n=module.b, b=module.VSS), name="r0")
    return module


def dummyrow(record: rec.DummyRow, name="dummyrow"):
    module = _module(name)
    device = mos(record.device)
    module.add(device(d=module.d, g=module.g, s=module.s, b=module.VSS), name="m0")
    for index in range(2 * record.count):
        module.add(device(d=module.VSS, g=module.VSS, s=module.VSS, b=module.VSS), name=f"md{index}")
    return module


def mirror(record: rec.CurrentMirror, name="mirror"):
    module = _module(name, record.ports)
    module.add(mos(record.input)(d=module.iin, g=module.iin, s=module.VSS, b=module.VSS), name="min")
    module.add(mos(record.output)(d=module.iout, g=module.iin, s=module.VSS, b=module.VSS), name="mout")
    return module


def caparray(record: rec.CapArray, name="caparray"):
    """One cap_cmim a unit, top plate on its group's net and bottom plate on VSS; the dummies,
    both plates on VSS, are left out, as LVS drops them."""
    module = _module(name, record.ports)
    unit = cmim(record.unit)
    for letter, net, units in record.groups:
        for index in range(units):
            module.add(unit(p=getattr(module, net), n=module.VSS), name=f"c{letter.lower()}{index}")
    return module


def resstring(record: rec.ResistorString, name="resstring"):
    """One rppd a unit; in a series segment the units chain through nodes named after the
    segment's letter. Dummies, both ends on VSS, are left out."""
    module = _module(name, record.ports)
    unit = rppd(record.unit)
    for letter, units in record.segments:
        _, start, end = record.segment_of(letter)
        start, end = getattr(module, start), getattr(module, end)
        for index in range(units):
            if record.series:
                low = start if index == 0 else module.get(f"{letter.lower()}{index}")
                high = end if index == units - 1 else module.add(h.Signal(name=f"{letter.lower()}{index + 1}"))
            else:
                low, high = start, end
            module.add(unit(p=high, n=low, b=module.VSS), name=f"r{letter.lower()}{index}")
    return module


def intsrc(record: rec.SourceArray, name="intsrc"):
    """Each group's sub-units as one device, the diode's with its drain on the gate; the dummies,
    every terminal on the supply, are left out."""
    module = _module(name, record.ports)
    gate, supply = getattr(module, record.gate), getattr(module, record.supply)
    for letter, net, _ in record.groups:
        device = mos(record.group_device(letter))
        drain = gate if letter == record.diode else getattr(module, net)
        module.add(device(d=drain, g=gate, s=supply, b=supply), name=f"m{letter.lower()}")
    return module


def ring(record: rec.RingOscillator, name="ring"):
    module = _module(name, record.ports)
    vdd, vss = module.VDD, module.VSS

    # stage nodes: stage k drives (p[k], n[k]); stage 3 drives the ports
    pos = [module.add(h.Signal(name=f"s{k}p")) for k in (1, 2)] + [module.outp]
    neg = [module.add(h.Signal(name=f"s{k}n")) for k in (1, 2)] + [module.outn]
    enb = module.add(h.Signal(name="enb"))
    vbg = module.add(h.Signal(name="vbg"))

    side = mos(record.pair.side)
    load = rppd(record.load)
    tail, tune = mos(record.tail), mos(record.tune)
    for k in range(3):
        stage = k + 1
        # the loop closes crossed, so three non-inverting stages invert once
        if k == 0:
            in_p, in_n = neg[2], pos[2]
        else:
            in_p, in_n = pos[k - 1], neg[k - 1]
        source = module.add(h.Signal(name=f"t{stage}s"))
        module.add(side(d=neg[k], g=in_p, s=source, b=vss), name=f"m{stage}a")
        module.add(side(d=pos[k], g=in_n, s=source, b=vss), name=f"m{stage}b")
        module.add(load(p=vdd, n=pos[k], b=vss), name=f"r{stage}p")
        module.add(load(p=vdd, n=neg[k], b=vss), name=f"r{stage}n")
        module.add(tail(d=source, g=vbg, s=vss, b=vss), name=f"m{stage}t")
        module.add(tune(d=module.vtune, g=pos[k], s=module.vtune, b=vss), name=f"m{stage}cp")
        module.add(tune(d=module.vtune, g=neg[k], s=module.vtune, b=vss), name=f"m{stage}cn")

        # coarse band bank: one device of 2**bit units on each node for each band bit
        for bit in range(record.band_bits):
            band = getattr(module, f"band{bit}")
            bank = mos(record.bank_device(bit))
            module.add(bank(d=band, g=pos[k], s=band, b=vss), name=f"m{stage}k{bit}p")
            module.add(bank(d=band, g=neg[k], s=band, b=vss), name=f"m{stage}k{bit}n")

    # driver first-stage copies on stages 1 and 2, tails held off
    dummy, dummy_tail = mos(record.driver_input), mos(record.driver_tail)
    for k in range(2):
        stage = k + 1
        source = module.add(h.Signal(name=f"d{stage}s"))
        module.add(dummy(d=vdd, g=pos[k], s=source, b=vss), name=f"m{stage}da")
        module.add(dummy(d=vdd, g=neg[k], s=source, b=vss), name=f"m{stage}db")
        module.add(dummy_tail(d=source, g=vss, s=vss, b=vss), name=f"m{stage}dt")

    # driver: first stage on stage 3, DC-coupled like a ring stage, then the switch gates' stage
    driver = record.driver
    first_p, first_n = module.add(h.Signal(name="dp")), module.add(h.Signal(name="dn"))
    first_source, second_source = module.add(h.Signal(name="d3s")), module.add(h.Signal(name="d4s"))
    module.add(dummy(d=first_n, g=module.outp, s=first_source, b=vss), name="m3da")
    module.add(dummy(d=first_p, g=module.outn, s=first_source, b=vss), name="m3db")
    module.add(dummy_tail(d=first_source, g=vbg, s=vss, b=vss), name="m3dt")
    first_load = rppd(driver.first_load)
    module.add(first_load(p=module.VDDLO, n=first_p, b=vss), name="r3dp")
    module.add(first_load(p=module.VDDLO, n=first_n, b=vss), name="r3dn")
    second = mos(driver.second_input)
    module.add(second(d=module.lon, g=first_p, s=second_source, b=vss), name="m4a")
    module.add(second(d=module.lop, g=first_n, s=second_source, b=vss), name="m4b")
    module.add(mos(driver.second_tail)(d=second_source, g=vbg, s=vss, b=vss), name="m4t")
    second_load = rppd(driver.second_load)
    module.add(second_load(p=module.VDDLO, n=module.lop, b=vss), name="r4p")
    module.add(second_load(p=module.VDDLO, n=module.lon, b=vss), name="r4n")

    # enable inverter and the tails' gate switch
    module.add(mos(record.inverter_p)(d=enb, g=module.en, s=vdd, b=vdd), name="minvp")
    module.add(mos(record.inverter_n)(d=enb, g=module.en, s=vss, b=vss), name="minvn")
    module.add(mos(record.bias_switch)(d=vbg, g=enb, s=module.vb_osc, b=vdd), name="mbiasp")
    module.add(mos(record.bias_switch_n)(d=vbg, g=module.en, s=module.vb_osc, b=vss), name="mbiasn")
    module.add(mos(record.bias_off)(d=vbg, g=enb, s=vss, b=vss), name="mbiasoff")

    # start kick: pulls s1p low from enable until the tails' gates are up
    kick_gate = module.add(h.Signal(name="kickg"))
    kick_mid = module.add(h.Signal(name="kickm"))
    module.add(mos(record.sense_p)(d=kick_gate, g=vbg, s=vdd, b=vdd), name="msensep")
    module.add(mos(record.sense_n)(d=kick_gate, g=vbg, s=vss, b=vss), name="msensen")
    kick = mos(record.kick)
    module.add(kick(d=pos[0], g=module.en, s=kick_mid, b=vss), name="mkicka")
    module.add(kick(d=kick_mid, g=kick_gate, s=vss, b=vss), name="mkickb")

    # replica of one side of a stage at 1/replica_ratio of its current
    previous = vdd
    for index in range(record.replica_ratio):
        node = module.vrep if index == record.replica_ratio - 1 else module.add(h.Signal(name=f"rep{index}"))
        module.add(load(p=previous, n=node, b=vss), name=f"rrep{index}")
        previous = node
    replica_mid = module.add(h.Signal(name="repm"))
    module.add(mos(record.replica_input)(d=module.vrep, g=vdd, s=replica_mid, b=vss), name="mrepi")
    module.add(mos(record.replica_tail)(d=replica_mid, g=module.vb_osc, s=vss, b=vss), name="mrept")
    return module


def comparator(record: rec.Comparator, name="comparator"):
    """Auto-zeroed inverter stages; the control chain rst, rstb, azf, azfb, azd, azdb sets the order
    in which the feedback switches open and the input plate moves from inn to inp."""
    module = _module(name, record.ports)
    vdd, vss = module.VDD, module.VSS
    nets = {}

    def net(label):
        if label in record.ports:
            return getattr(module, label)
        if label not in nets:
            nets[label] = module.add(h.Signal(name=label))
        return nets[label]

    def inverter(tag, n_dev, p_dev, gate, drain):
        module.add(mos(n_dev)(d=net(drain), g=net(gate), s=vss, b=vss), name=f"m{tag}n")
        module.add(mos(p_dev)(d=net(drain), g=net(gate), s=vdd, b=vdd), name=f"m{tag}p")

    chain = ("rst", "rstb", "azf", "azfb", "azd", "azdb")
    for index in range(len(chain) - 1):
        inverter(f"c{index + 1}", record.control_n, record.control_p, chain[index], chain[index + 1])

    switch = mos(record.input_switch)
    module.add(switch(d=net("pl"), g=net("azd"), s=module.inn, b=vss), name="msr")
    module.add(switch(d=net("pl"), g=net("azdb"), s=module.inp, b=vss), name="msi")

    previous = "pl"
    for stage in range(1, record.stages + 1):
        gate, drain = f"g{stage}", f"o{stage}"
        cap = cmim(record.first_cap if stage == 1 else record.second_cap)
        module.add(cap(p=net(previous), n=net(gate)), name=f"c{stage}")
        inverter(f"a{stage}", record.stage_n, record.stage_p, gate, drain)
        module.add(mos(record.feedback_n)(d=net(gate), g=net("azf"), s=net(drain), b=vss), name=f"mf{stage}n")
        module.add(mos(record.feedback_p)(d=net(gate), g=net("rstb"), s=net(drain), b=vdd), name=f"mf{stage}p")
        previous = drain

    outputs = ["ob"] * (record.output_inverters - 1) + ["out"]
    for index, drain in enumerate(outputs):
        inverter(f"d{index}", record.output_n, record.output_p, previous, drain)
        previous = drain
    return module


GENERATORS = {"diffpair": diffpair, "guardring": guardring, "dummyrow": dummyrow, "mirror": mirror,
              "caparray": caparray, "resstring": resstring, "ring": ring, "intcap": caparray,
              "intsrc": intsrc, "comparator": comparator}


def build(name):
    return GENERATORS[name](rec.CELLS[name], name=name)
