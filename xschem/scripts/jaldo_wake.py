import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schematic import Schematic  # noqa: E402


def n(name, drain, gate, source, width, length, fingers, reason, model="nfet_01v8"):
    return ("n", name, model, width, length, fingers, drain, gate, source, "VSS", reason)


def p(name, drain, gate, source, width, length, fingers, reason, model="pfet_01v8"):
    return ("p", name, model, width, length, fingers, drain, gate, source, "VIN", reason)


def nat(name, drain, gate, source, width, length, fingers, reason):
    return n(name, drain, gate, source, width, length, fingers, reason, model="nfet_03v3_nvt")


def lvt(name, drain, gate, source, width, length, fingers, reason):
    return p(name, drain, gate, source, width, length, fingers, reason, model="pfet_01v8_lvt")


def r(name, plus, minus, length, reason):
    return ("r", name, "res_high_po_0p35", length, plus, minus, "VSS", reason)


def mim(name, top, bottom, side, reason):
    return ("m", name, side, side, top, bottom, reason)


A_SOURCE = 1.30
A_SINK = 1.38
FIRST_GAIN = 8
SOURCE_GAIN = 12
SINK_GAIN = 13
CLAMP_RATIO = 40
SINK_CLAMP_RATIO = 120
SINK_STOP = 1
SOURCE_STOP = 1
LEAD_SIDE = 9.2
MIRROR_L = 8
FILTER_L = 20
FILTER_SIDE = 20
REPLICA_W = 400
SENSE_L = 135
LOAD_W = 2
BLEED_L = 12


groups = [
    ("en buffer and clamp", [
        n("M1", "ENX", "EN", "VSS", 2, 0.15, 1, "drives the filter's charge device in about 1 ns"),
        p("M2", "ENX", "EN", "VIN", 4, 0.35, 1, "twice the nmos for a centred threshold; l 0.35 because at l 0.15 it leaked 150 na at ff 85 c"),
        p("M6", "EF", "ENX", "VIN", 4, 0.35, 1, "charges the filter in a few ns, so a rising en is never delayed; l 0.35 for its off leakage in sleep"),
        n("M7", "EF", "ENX", "VSS", 0.5, FILTER_L, 1, f"l {FILTER_L}: a few ua, so ef takes more than 100 ns to reach mid-rail at the fastest crossing"),
        mim("C6", "EF", "VSS", FILTER_SIDE, f"about {round(2 * FILTER_SIDE ** 2 / 10) * 10:.0f} ff of filter, low leakage"),
        n("M8", "ENB_I", "EF", "VSS", 2, 0.15, 1, "drives 0.3 pf of power-down gates in about 1 ns"),
        p("M9", "ENB_I", "EF", "VIN", 4, 0.35, 1, "twice the nmos; l 0.35 for its off leakage in regulation, as m2"),
        n("M3", "EN_I", "ENB_I", "VSS", 2, 0.15, 1, "same drive on en_i"),
        p("M4", "EN_I", "ENB_I", "VIN", 4, 0.35, 1, "same drive on en_i; l 0.35 for its off leakage in sleep"),
        n("M5", "VG", "ENB_I", "VSS", 2, 0.5, 1, "empties 12 pf at vg in a few ns; l 0.5 for leakage at 1.98 v"),
    ]),
    ("booster input", [
        nat("M10", "DA", "FB", "TAIL", 100, 0.9, 10, "w*l 90 um2: pair offset 2.7 mv at 3 sigma"),
        nat("M11", "DB", "VREF", "TAIL", 100, 0.9, 10, "w*l 90 um2: pair offset 2.7 mv at 3 sigma"),
        r("R1", "TAIL", "TB", 1500, "about 1.4 mohm: 0.45 ua tail from vref less the native vgs, five mirror branches hang on it"),
        n("M12", "TB", "EN_I", "VSS", 1, 0.5, 1, "tail switch, zero current in sleep"),
        lvt("M13", "DA", "DA", "VIN", 1, MIRROR_L, 1, "l 8 at w 1 runs at gm/id 6.3: 0.75 mv sigma at fb against 2.5 mv at l 2; l 12 gave 0.5 mv but slowed the wake release"),
        lvt("M14", "DB", "DB", "VIN", 1, MIRROR_L, 1, "as m13"),
        lvt("M15", "DI", "DA", "VIN", 1, MIRROR_L, 1, "fb-side current, as m13"),
        n("M16", "DI", "DI", "VSS", 1, MIRROR_L, 1, "fb-side current in nmos for both comparisons; l 8 at gm/id 13: 0.5 mv sigma at fb"),
        mim("C3", "VOUT", "DI", LEAD_SIDE, "170 ff lead from vout past the slow da; none on db, which a fast vout rise would lift above vin"),
    ]),
    ("dead band", [
        lvt("M20", "XS", "DB", "VIN", 1, MIRROR_L, 1, "vref-side current"),
        n("M21", "XS", "DI", "VSS", A_SOURCE, MIRROR_L, 1, f"{A_SOURCE} x the fb-side current: the source first passes 100 na near -12 mv, outside the 3-sigma offsets"),
        lvt("M22", "XK", "DB", "VIN", A_SINK, MIRROR_L, 1, f"{A_SINK} x the vref-side current: the sink first passes 100 na near +12 mv; body effect on the lvt side needs the larger ratio"),
        n("M23", "XK", "DI", "VSS", 1, MIRROR_L, 1, "fb-side current"),
    ]),
    ("source output", [
        n("M30", "XS", "XS", "VSS", 1, 1, 1, "takes the excess beyond the band; small so xs moves fast"),
        n("M31", "YS", "XS", "SM", FIRST_GAIN, 1, FIRST_GAIN, f"x{FIRST_GAIN} in 1 um fingers like m30: 5 ua within 7 mv of the first 100 na, so the idle band clears the offsets inside a 15 mv band"),
        p("M32", "YS", "YS", "VIN", 1, 0.5, 1, "unit of the output mirror"),
        p("M33", "VG", "YS", "VIN", SOURCE_GAIN, 0.5, SOURCE_GAIN, f"x{SOURCE_GAIN} in 1 um fingers like m32: at x24 the booster cycled source against sink at 1.4 mhz after a step at ff 85 c"),
        p("M34", "YS", "RUN", "VIN", 0.5, 0.15, 1, "holds m33 off in sleep and while pre-charging"),
        lvt("M35", "YS", "DB", "VIN", 1, 20, 1, "bleed of 0.4 of the vref-side current: turns m33 off once the excess ends; w 1 like the mirror, since a 0.42 um device all but stops when cold"),
    ]),
    ("source clamp", [
        lvt("M39", "CN", "DB", "VIN", 0.42, BLEED_L, 1, "clamp bias, about a quarter of the vref-side current"),
        n("M37", "CN", "CN", "CM", 1, 1, 1, "level shift, matched to m36"),
        n("M38", "CM", "CM", "VSS", CLAMP_RATIO, 1, 8, f"x{CLAMP_RATIO} of m30: m30 sits just below conduction while clamped"),
        n("M36", "VIN", "CN", "XS", 1, 1, 1, "as m37, and strong enough to hold xs when fb is far above vref"),
    ]),
    ("sink output", [
        p("M40", "XK", "XK", "VIN", 1, 1, 1, "takes the deficit beyond the band; standard vt keeps m22 saturated at ff 85 c"),
        p("M41", "YK", "XK", "SL", FIRST_GAIN, 1, FIRST_GAIN, f"x{FIRST_GAIN} in 1 um fingers like m40"),
        n("M42", "YK", "YK", "VSS", 1, 0.5, 1, "unit of the output mirror"),
        n("M43", "VG", "YK", "VSS", SINK_GAIN, 0.5, SINK_GAIN, f"x{SINK_GAIN} in 1 um fingers like m42, half of the first cut for the same reason as m33"),
        n("M44", "YK", "RUNB", "VSS", 0.5, 0.15, 1, "holds m43 off in sleep and while pre-charging"),
        n("M45", "YK", "DI", "VSS", 1, 20, 1, "bleed of 0.4 of the fb-side current: turns m43 off once the deficit ends; at w 0.42 it fell to 1 na when cold and the sink held on for 2 us"),
    ]),
    ("sink clamp", [
        n("M49", "PN", "DI", "VSS", 0.42, BLEED_L, 1, "clamp bias, about a sixth of the fb-side current"),
        p("M47", "PN", "PN", "PM", 1, 1, 1, "level shift, matched to m46"),
        p("M48", "PM", "PM", "VIN", SINK_CLAMP_RATIO, 1, SINK_CLAMP_RATIO // 5, f"x{SINK_CLAMP_RATIO} of m40: body effect lifts m46 above m47, and at x40 m40 passed 20 na inside the band at ff 85 c"),
        p("M46", "VSS", "PN", "XK", 1, 1, 1, "as m47, and strong enough to hold xk when fb is far below vref"),
    ]),
    ("load-scaled limits", [
        nat("M90", "RP", "VG", "VOUT", 5, 0.6, 1, "replica of a pass finger at 1/4 width: 1/800 of the pass current"),
        p("M96", "RH", "ENB_I", "VIN", 8, 0.5, 2, "replica header: a native conducts at vgs 0, so it is cut in sleep; l 0.5 for leakage at 85 c, wide for a small drop"),
        lvt("M91", "RP", "RP", "RH", 1, 0.5, 1, "small, so rp follows a falling replica current within 100 ns"),
        lvt("M95", "SL", "RP", "RH", SINK_STOP, 0.5, SINK_STOP, f"x{SINK_STOP} limit on m41: about 2.5 ua of sink at 50 ua load, falling with the pass current"),
        lvt("M92", "RN", "RP", "RH", 1, 0.5, 1, "replica current for the source limit"),
        n("M93", "RN", "RN", "VSS", 1, 1, 1, "replica current in nmos"),
        n("M97", "SM", "RN", "VSS", SOURCE_STOP, 1, SOURCE_STOP, f"x{SOURCE_STOP} limit on m31: about 2.5 ua of source at 50 ua load, so it cannot ring the light-load loop"),
    ]),
    ("pre-charge level", [
        p("M84", "RD", "PEB", "VIN", 4, 0.35, 1, "replica header: on only while pre-charging, since a native conducts at vgs 0"),
        nat("M85", "RD", "VG", "RS", REPLICA_W, 0.6, REPLICA_W // 20, f"replica of {REPLICA_W // 20} pass fingers: its vgs at the sense current sits below the pass vgs at 50 ua"),
        r("R2", "RS", "VGD", SENSE_L, "top of the 1:1 sense divider, about 125 kohm"),
        r("R3", "VGD", "DB0", SENSE_L, "bottom of the sense divider: vgd = vref when rs = 2 vref"),
        n("M86", "DB0", "RUNB", "VSS", 1, 0.5, 1, "holds rs at 0 in sleep and opens the divider in regulation"),
        nat("M51", "PG", "VREF", "CT", 20, 0.9, 4, "comparator pair, w*l 18 um2: 12 mv of level at 3 sigma"),
        nat("M52", "PD", "VGD", "CT", 20, 0.9, 4, "as m51"),
        r("R4", "CT", "CB", 100, "about 100 kohm: 5 ua tail while pre-charging"),
        n("M53", "CB", "PE", "VSS", 1, 0.5, 1, "tail switch"),
        p("M59", "PH", "PEB", "VIN", 4, 0.35, 1, "load header: the natives conduct at vgs 0, so the loads are cut when idle; l 0.35 for its off leakage"),
        lvt("M54", "PD", "PD", "PH", LOAD_W, 1, 1, "mirror load; l 1 for a smaller offset, while at w 4 its gate charge made pg flick high as the comparator woke at ff 85 c"),
        lvt("M55", "PG", "PD", "PH", LOAD_W, 1, 1, "mirror load, output pg, as m54"),
        n("M56", "PG", "PEB", "VSS", 0.5, 0.15, 1, "holds pg low when idle"),
        p("M57", "VG", "PEB", "VIN", 1, 0.8, 1, "pull-up, about 120 ua at 1.8 v; a fixed current so pg stays a clean decision"),
    ]),
    ("pre-charge one-shot", [
        n("M60", "DONEB", "PG", "VSS", 0.5, 0.15, 1, "level detect"),
        p("M61", "DONEB", "PG", "VIN", 1, 0.15, 1, "level detect"),
        n("M62", "DONE", "DONEB", "VSS", 0.5, 0.15, 1, "minimum logic, drives only m65"),
        p("M63", "DONE", "DONEB", "VIN", 1, 0.35, 1, "off in regulation, l 0.35 for leakage"),
        p("M64", "ARM", "EN_I", "VIN", 1, 0.5, 1, "arms in sleep; l 0.5 keeps its off leakage far below the leak"),
        n("M65", "ARM", "DONE", "VSS", 1, 0.15, 1, "disarms once vg reaches its level"),
        n("M66", "ARM", "EN_I", "LK", 0.5, 0.5, 1, "no leak current in sleep"),
        n("M67", "LK", "VREF", "VSS", 0.42, 4, 1, "tens of na from vref near threshold, so arm has one dc state in regulation"),
        mim("C5", "ARM", "VSS", 10, "about 200 ff: arm holds for a microsecond against the leak"),
        n("M68", "ARMB", "ARM", "VSS", 0.5, 0.15, 1, "arm inverter: small, so it adds little to c5"),
        p("M69", "ARMB", "ARM", "VIN", 1, 0.15, 1, "twice the nmos for a centred threshold"),
        n("M72", "PE", "ARMB", "VSS", 0.5, 0.15, 1, "pe = nor(armb, enb_i)"),
        n("M73", "PE", "ENB_I", "VSS", 0.5, 0.15, 1, "nor input, as m72"),
        p("M74", "N3", "ARMB", "VIN", 1, 0.15, 1, "series pmos of the nor, twice the nmos"),
        p("M75", "PE", "ENB_I", "N3", 1, 0.15, 1, "series pmos of the nor, as m74"),
        n("M76", "PEB", "PE", "VSS", 0.5, 0.15, 1, "pe inverter, minimum logic"),
        p("M77", "PEB", "PE", "VIN", 1, 0.15, 1, "twice the nmos; drives the gates of m57 and m59"),
        n("M78", "RUN", "PE", "VSS", 0.5, 0.15, 1, "run = nor(pe, enb_i): booster output released after the pre-charge"),
        n("M79", "RUN", "ENB_I", "VSS", 0.5, 0.15, 1, "nor input, as m78"),
        p("M80", "N4", "PE", "VIN", 1, 0.15, 1, "series pmos of the nor, twice the nmos"),
        p("M81", "RUN", "ENB_I", "N4", 1, 0.15, 1, "series pmos of the nor, as m80"),
        n("M82", "RUNB", "RUN", "VSS", 0.5, 0.15, 1, "run inverter, drives m44 only"),
        p("M83", "RUNB", "RUN", "VIN", 1, 0.35, 1, "off in regulation, l 0.35 for leakage"),
    ]),
]

ports = [("iopin", "VIN"), ("iopin", "VSS"), ("ipin", "EN"), ("opin", "EN_I"), ("opin", "ENB_I"),
         ("iopin", "VG"), ("ipin", "FB"), ("ipin", "VREF"), ("ipin", "VOUT")]

schematic = Schematic(__file__)
for column, (title, devices) in enumerate(groups):
    x = 350 * column
    schematic.note(2 * x, -120, title)
    for row, item in enumerate(devices):
        y = 120 * row
        if item[0] in "np":
            schematic.mos(item[0], x, y, *item[1:])
        elif item[0] == "r":
            schematic.res(x, y, *item[1:])
        else:
            schematic.mim(x, y, *item[1:])
schematic.pins(ports)
schematic.write(sys.argv[1])
