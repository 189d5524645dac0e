# Device tables for doorza_comparator and doorza_rz_logic.
# Sizes are tuned here, then logic_schematic.py writes the schematics.

def n(name, d, g, s, W, L, note="", kind="nfet_01v8"):
    return dict(kind=kind, name=name, W=W, L=L, note=note,
                pins={"D": d, "G": g, "S": s, "B": "vss"})


def p(name, d, g, s, W, L, note="", kind="pfet_01v8"):
    return dict(kind=kind, name=name, W=W, L=L, note=note,
                pins={"D": d, "G": g, "S": s, "B": "vdd"})


def inverter(prefix, a, y, wn, wp, l=0.15, note=""):
    return [p(prefix + "p", y, a, "vdd", wp, l, note), n(prefix + "n", y, a, "vss", wn, l)]


def nand2(prefix, a, b, y, wn, wp, note=""):
    mid = prefix.lower() + "_stack"
    return [p(prefix + "pa", y, a, "vdd", wp, 0.15, note), p(prefix + "pb", y, b, "vdd", wp, 0.15),
            n(prefix + "na", y, a, mid, wn, 0.15), n(prefix + "nb", mid, b, "vss", wn, 0.15)]


def nand3(prefix, a, b, c, y, wn, wp, note=""):
    m1 = prefix.lower() + "_stack1"
    m2 = prefix.lower() + "_stack2"
    return [p(prefix + "pa", y, a, "vdd", wp, 0.15, note), p(prefix + "pb", y, b, "vdd", wp, 0.15),
            p(prefix + "pc", y, c, "vdd", wp, 0.15),
            n(prefix + "na", y, a, m1, wn, 0.15), n(prefix + "nb", m1, b, m2, wn, 0.15),
            n(prefix + "nc", m2, c, "vss", wn, 0.15)]


# COMPARATOR
W_IN, L_IN = 4, 1
comparator = dict(
    ports=[("ipin", "inp"), ("ipin", "inn"), ("ipin", "ck"), ("opin", "q"), ("opin", "qb"),
           ("iopin", "vdd"), ("iopin", "vss")],
    rows=[
        ("StrongARM", 0, [
            n("M1", "first_p", "inp", "tail", W_IN, L_IN, "4 um2, offset"),
            n("M2", "first_n", "inn", "tail", W_IN, L_IN, "4 um2, offset"),
            n("M3", "out_p", "out_n", "first_p", 1, 0.15, "latch, fast regeneration"),
            n("M4", "out_n", "out_p", "first_n", 1, 0.15),
            n("M0", "tail", "ck", "vss", 2, 0.15, "tail switch"),
        ]),
        ("", 1, [
            p("M5", "out_p", "out_n", "vdd", 1, 0.15, "latch, fast regeneration"),
            p("M6", "out_n", "out_p", "vdd", 1, 0.15),
            p("M7", "out_p", "ck", "vdd", 0.5, 0.15, "output reset"),
            p("M8", "out_n", "ck", "vdd", 0.5, 0.15),
            p("M9", "first_p", "ck", "vdd", 0.5, 0.15, "drain reset, no memory"),
            p("M10", "first_n", "ck", "vdd", 0.5, 0.15),
        ]),
        ("Output inverters, equal loads", 2,
         inverter("M19", "out_p", "decide_p", 0.5, 1, note="state-free load")
         + inverter("M20", "decide_p", "set_n", 0.5, 1, note="")
         + inverter("M21", "out_n", "decide_n", 0.5, 1, note="state-free load")
         + inverter("M22", "decide_n", "reset_n", 0.5, 1, note="")),
        ("NAND SR latch", 3, [
            p("M11", "q", "set_n", "vdd", 0.5, 0.15, "small, light load"),
            p("M12", "q", "qb", "vdd", 0.5, 0.15),
            n("M13", "q", "set_n", "set_stack", 0.5, 0.15),
            n("M14", "set_stack", "qb", "vss", 0.5, 0.15)]),
        ("", 4, [
            p("M15", "qb", "reset_n", "vdd", 0.5, 0.15, "mirror of set side"),
            p("M16", "qb", "q", "vdd", 0.5, 0.15),
            n("M17", "qb", "reset_n", "reset_stack", 0.5, 0.15),
            n("M18", "reset_stack", "q", "vss", 0.5, 0.15)]),
    ])

# RZ LOGIC
R_L = 40
C_W = 5
logic = dict(
    ports=[("ipin", "clk"), ("ipin", "q"), ("ipin", "qb"), ("opin", "ck"), ("opin", "up"),
           ("opin", "upb"), ("opin", "dn"), ("opin", "dnb"), ("opin", "join"), ("opin", "joinb"),
           ("opin", "dout"), ("iopin", "vdd"), ("iopin", "vss")],
    rows=[
        ("Clock buffer", 0,
         inverter("M1", "clk", "ckb", 0.5, 1, note="small clock input")
         + inverter("M2", "ckb", "ck", 1, 2, note="drives comparator")),
        ("Td delay, first RC stage", 1,
         inverter("M3", "ck", "delay0", 0.5, 1, note="drives R1")
         + [dict(kind="res_high_po", name="R1", W=0.35, L=R_L, note="41 kOhm, Td stage",
                 pins={"P": "delay0", "M": "ramp1", "B": "vss"}),
            dict(kind="cap_mim_m3_1", name="C1", W=C_W, L=C_W, note="54 fF, Td stage",
                 pins={"c0": "ramp1", "c1": "vss"})]
         + inverter("M4", "ramp1", "sense1", 0.5, 1.5, 0.5, "long L, low crowbar")
         + inverter("M5", "sense1", "stage1", 0.5, 1, note="sharpens edge")),
        ("Td delay, second RC stage", 2,
         inverter("M6", "stage1", "delay1", 0.5, 1, note="same as M3")
         + [dict(kind="res_high_po", name="R2", W=0.35, L=R_L, note="equal to R1",
                 pins={"P": "delay1", "M": "ramp2", "B": "vss"}),
            dict(kind="cap_mim_m3_1", name="C2", W=C_W, L=C_W, note="equal to C1",
                 pins={"c0": "ramp2", "c1": "vss"})]
         + inverter("M7", "ramp2", "sense2", 0.5, 1.5, 0.5, "same as M4")
         + inverter("M8", "sense2", "window", 0.5, 1, note="same as M5")),
        ("Window taps", 3,
         inverter("M21", "window", "windowb", 0.5, 1, note="opens join first")
         + inverter("M22", "window", "window_d1", 0.5, 2, 0.4, "long L, waits for join")
         + inverter("M23", "window_d1", "window_d2", 0.5, 2, 0.4)
         + inverter("M24", "window_d2", "window_d3", 0.42, 2.5, 0.6, "skewed, slow open")
         + inverter("M25", "window_d3", "window_delay", 1.2, 0.7, 0.6, "skewed, fast close")),
        ("Head switch gating", 4,
         nand3("M9", "window_delay", "q", "joinb", "up_enb", 1, 1, "small gate")),
        ("", 5,
         nand3("M10", "window_delay", "qb", "joinb", "dn_enb", 1, 1, "small gate")),
        ("Joining gate gating", 6,
         nand3("M11", "windowb", "upb", "dnb", "join_enb", 1, 1, "small gate")),
        ("Line drivers", 7,
         inverter("M12", "up_enb", "up", 2, 4, note="nfet gates, 90 fF")
         + inverter("M13", "up", "upb", 4, 8, note="lvt pfet gates, 270 fF")
         + inverter("M14", "dn_enb", "dn", 2, 4, note="nfet gates, 90 fF")
         + inverter("M15", "dn", "dnb", 4, 8, note="lvt pfet gates, 270 fF")),
        ("", 8,
         inverter("M16", "join_enb", "join", 1, 2.5, note="lvt nfet gates, 50 fF")
         + inverter("M17", "join", "joinb", 1, 2.5, note="lvt pfet gates, 50 fF")),
        ("Output buffer", 9,
         inverter("M18", "q", "doutb", 0.5, 1, note="light load on q")
         + inverter("M19", "doutb", "dout", 1, 2, note="50 fF off block")
         + inverter("M20", "qb", "spare", 0.5, 1, note="balances q load")),
    ])

comparator["texts"] = [
    (1900, -640, "M19 to M22 give the StrongARM outputs a load that does not depend on the latch state.\\n"
                "Driving the NAND gates directly gave about 1 mV of hysteresis toward the last decision."),
]
logic["texts"] = [
    (3000, -640, "Each RC stage inverts, so either clock edge meets one rising and one falling ramp\\n"
                "and Td is the same for both edges."),
    (3000, -500, "M24 and M25 are skewed to close the heads about 0.35 ns early. This cancels the\\n"
                 "head charge that still flows through Rd in the gap before join closes."),
    (3000, -360, "Each enable waits for the other side's complement line (joinb, upb, dnb), so the\\n"
                 "head switches and the joining gate never overlap."),
]

CELLS = {"doorza_comparator": comparator, "doorza_rz_logic": logic}
