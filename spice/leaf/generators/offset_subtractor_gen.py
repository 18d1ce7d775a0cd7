#!/usr/bin/env python3
"""Types out the offset_ref and trim_subtractor leaf netlists."""
import json
import sys
from pathlib import Path

PFX = "sky130_fd_pr__"


def num(x):
    s = f"{x:.4f}".rstrip("0").rstrip(".")
    return s if s else "0"


class Net:
    def __init__(self):
        self.lines = []

    def note(self, text):
        self.lines.append(f"* {text}")

    def mos(self, name, kind, d, g, s, b, w, l, nf=1):
        wf = w / nf
        ad = ((nf + 1) // 2) * wf * 0.29
        as_ = ((nf + 2) // 2) * wf * 0.29
        pd = 2 * ((nf + 1) // 2) * (wf + 0.29)
        ps = 2 * ((nf + 2) // 2) * (wf + 0.29)
        self.lines.append(
            f"X{name} {d} {g} {s} {b} {PFX}{kind} L={num(l)} W={num(w)} nf={nf} "
            f"ad={num(ad)} as={num(as_)} pd={num(pd)} ps={num(ps)} mult=1 m=1")

    def res(self, name, r0, r1, b, w, l):
        self.lines.append(f"X{name} {r0} {r1} {b} {PFX}res_high_po w={num(w)} l={num(l)} mult=1 m=1")

    def mim(self, name, c0, c1, w, l):
        self.lines.append(f"X{name} {c0} {c1} {PFX}cap_mim_m3_1 w={num(w)} l={num(l)} mult=1 m=1")

    def wire(self, net, ff):
        self.lines.append("* estimated wire load")
        self.lines.append(f"Cw_{net} {net} vss {num(ff)}f")


def offset_ref(p):
    n = Net()
    n.note("enable complement")
    n.mos("EN_P", "pfet_01v8", "en_b", "en_a", "vdd", "vdd", 1, 0.5)
    n.note("enable complement")
    n.mos("EN_N", "nfet_01v8", "en_b", "en_a", "vss", "vss", 0.5, 0.5)
    n.note("The lvt devices leak tens of nA at ff and 125 C with the gate at the source, so a high-Vt header cuts their rail in power-down.")
    n.mos("HEAD", "pfet_01v8_hvt", "rail", "en_b", "vdd", "vdd", p["head_w"], 0.5)
    n.note("bias input diode, lvt to keep the pin above 0.6 V at ss and -40 C")
    n.mos("BIAS", "pfet_01v8_lvt", "ibias", "ibias", "rail", "vdd", p["tail_w"], p["tail_l"])
    n.note("tail, copy of ibias")
    n.mos("TAIL", "pfet_01v8_lvt", "tail", "ibias", "rail", "vdd", p["tail_w"] * p["tail_ratio"], p["tail_l"])
    n.note("input pair, well at source")
    n.mos("IN_REF", "pfet_01v8_lvt", "load", "vth", "tail", "tail", p["pair_w"], p["pair_l"])
    n.note("input pair, well at source")
    n.mos("IN_FB", "pfet_01v8_lvt", "ota_out", "fb", "tail", "tail", p["pair_w"], p["pair_l"])
    n.note("load mirror, long L")
    n.mos("LOAD_D", "nfet_01v8", "load", "load", "vss", "vss", p["load_w"], p["load_l"])
    n.note("load mirror, long L")
    n.mos("LOAD_O", "nfet_01v8", "ota_out", "load", "vss", "vss", p["load_w"], p["load_l"])
    n.note("dominant pole")
    n.mim("COMP", "ota_out", "vss", p["comp_w"], p["comp_w"])
    n.note("Follower body is tied to its source, in its own deep-nwell p-well, so its gate stays inside the OTA output range at 125 C.")
    n.mos("FOLLOW", "nfet_01v8_lvt", "follow", "ota_out", "fb", "fb", p["fol_w"], p["fol_l"], p["fol_nf"])
    n.note("R_off, same body as the core R_b")
    n.res("ROFF_A", "fb", "roff_mid", "vss", 0.35, p["roff_l"] / 2)
    n.note("R_off, same body as the core R_b")
    n.res("ROFF_B", "roff_mid", "vss", "vss", 0.35, p["roff_l"] / 2)
    n.note("output mirror input, low-voltage cascode")
    n.mos("MIR_D", "pfet_01v8_lvt", "mirror_mid", "follow", "rail", "vdd", p["mir_w"], p["mir_l"])
    n.note("output mirror input cascode")
    n.mos("MIR_DC", "pfet_01v8_lvt", "follow", "bias_cp", "mirror_mid", "vdd", p["mir_w"], p["casc_l"])
    n.note("output mirror leg")
    n.mos("MIR_O", "pfet_01v8_lvt", "out_mid", "follow", "rail", "vdd", p["mir_w"], p["mir_l"])
    n.note("output mirror leg cascode")
    n.mos("MIR_OC", "pfet_01v8_lvt", "ioff", "bias_cp", "out_mid", "vdd", p["mir_w"], p["casc_l"])
    n.note("Small W/L in strong inversion sets the cascode gate low enough for the mirror devices.")
    n.mos("CASC_B", "pfet_01v8_lvt", "bias_stack", "bias_cp", "rail", "vdd", 0.42, p["cb_l"])
    n.note("second half of the series pair, as one device of twice the length")
    n.mos("CASC_B2", "pfet_01v8_lvt", "bias_cp", "bias_cp", "bias_stack", "vdd", 0.42, p["cb_l"])
    n.note("cascode bias current from the load mirror")
    n.mos("CASC_S", "nfet_01v8", "bias_cp", "load", "vss", "vss", p["load_w"] * p["cb_ratio"], p["load_l"])
    n.note("power-down clamps")
    n.mos("OFF_OUT", "nfet_01v8", "ota_out", "en_b", "vss", "vss", 0.5, 0.5)
    n.note("power-down clamps")
    n.mos("OFF_LOAD", "nfet_01v8", "load", "en_b", "vss", "vss", 0.5, 0.5)
    for net, c in (("ota_out", 3), ("fb", 3), ("follow", 2), ("tail", 2), ("bias_cp", 2)):
        n.wire(net, c)
    head = ["* offset reference, I_OFF = V_TH / R_off (typed out by spice/leaf/generators/offset_subtractor_gen.py with offset_subtractor.json)",
            ".subckt offset_ref vdd vss en_a vth ibias ioff"]
    return "\n".join(head + n.lines + [".ends"]) + "\n"


def chunks(fingers, most=200):
    """Split a device into near-equal parts of at most `most` fingers, each at least 8."""
    parts = -(-fingers // most)
    base, extra = divmod(fingers, parts)
    return [base + (1 if k < extra else 0) for k in range(parts)]


def nleg(n, name, out, gate, fingers, l, switch=None, cascoded=True, casc_gate="bias_cn", cl=None, casc_div=1, casc_kind="nfet_01v8", casc_fingers=None):
    """NMOS mirror leg of 1 um fingers, optional series switch and cascode."""
    fingers = int(round(fingers))
    bottom = gate if (cascoded and casc_gate == out) else f"{name.lower()}_b"
    parts = chunks(fingers)
    if parts == [4] and FW.get("split4"):
        parts = [2, 2]
    for k, f in enumerate(parts):
        suffix = "" if len(parts) == 1 else str(k)
        n.mos(f"{name}_M{suffix}", "nfet_01v8", bottom if cascoded else out, gate, "vss", "vss", f * FW["n"], l, f)
    top = bottom
    if switch:
        top = f"{name.lower()}_s"
        n.mos(f"{name}_S", "nfet_01v8", top, switch, bottom, "vss", 1, 0.5)
    if cascoded:
        cfingers = casc_fingers or max(8, int(round(fingers / casc_div)))
        cparts = chunks(cfingers)
        for k, f in enumerate(cparts):
            suffix = "" if len(cparts) == 1 else str(k)
            n.mos(f"{name}_C{suffix}", casc_kind, out, casc_gate, top, "vss", f * FW["n"], cl or l, f)


FW = {"n": 1.0}


def trim_subtractor(p):
    FW["n"] = p.get("nfw", 1.0)
    FW["split4"] = p.get("split4", 0)
    n = Net()
    ul = p["unit_l"]
    sl = p["stack_l"]
    scl = p["stack_cl"]
    cl = p["ncasc_l"]
    n.note("enable complement")
    n.mos("EN_P", "pfet_01v8", "en_b", "en_a", "vdd", "vdd", 1, 0.5)
    n.note("enable complement")
    n.mos("EN_N", "nfet_01v8", "en_b", "en_a", "vss", "vss", 0.5, 0.5)

    n.note("The lvt devices leak tens of nA at ff and 125 C with the gate at the source, so a high-Vt header cuts their rail in power-down.")
    n.mos("HEAD", "pfet_01v8_hvt", "rail", "en_b", "vdd", "vdd", p["head_w"], 0.5)
    n.note("iptat input diode, cascode stacked on it")
    nleg(n, "PTAT_D", "iptat", "ptat_gate", p["ptat_d"], p["ptat_l"], casc_gate="iptat", cl=scl, casc_div=p["ncasc_div"], casc_fingers=p.get("ptat_dcf"))
    n.note("PTAT copies into the translinear loop")
    nleg(n, "PTAT_A", "loop_a", "ptat_gate", p["ptat_a"], p["ptat_l"], casc_gate="iptat", cl=p.get("ptat_acl", scl), casc_div=p["ncasc_div"], casc_fingers=p.get("ptat_acf"))
    nleg(n, "PTAT_C", "loop_b", "ptat_gate", p["ptat_a"], p["ptat_l"], casc_gate="iptat", cl=p.get("ptat_acl", scl), casc_div=p["ncasc_div"], casc_fingers=p.get("ptat_acf"))
    n.note("Plain leg without cascode, so the cascode bias starts on its own.")
    nleg(n, "PTAT_B", "bias_cp", "ptat_gate", p["ptat_b"], p["ptat_l"], cascoded=False)

    nleg(n, "PTAT_L", "bias_cpl", "ptat_gate", p.get("ptat_lb", p["ptat_b"]), p["ptat_l"], cascoded=False)
    n.note("lvt cascode bias, small W/L in strong inversion")
    n.mos("CASCL_D", "pfet_01v8_lvt", "bias_stack", "bias_cpl", "rail", "vdd", 0.42, p["cbl_l"])
    n.note("second half of the series pair, as one device of twice the length")
    n.mos("CASCL_D2", "pfet_01v8_lvt", "bias_cpl", "bias_cpl", "bias_stack", "vdd", 0.42, p["cbl_l"])
    n.note("cascode bias, small W/L in strong inversion")
    n.mos("CASCP_D", "pfet_01v8", "bias_cp", "bias_cp", "vdd", "vdd", p["cbp_w"], p["cbp_l"])
    n.note("At ff and 125 C these legs run near 0.1 V of V_GS, too little for a low-voltage cascode, so the cascode is stacked on the diode and every bottom device sits at the diode V_DS.")
    nleg(n, "OFF_D", "ioff", "off_gate", 8 * p["off_d"], sl, casc_gate="ioff", cl=scl, casc_div=p["ncasc_div"], casc_kind=p.get("off_casc", "nfet_01v8"))
    n.note("I_X for the translinear loop")
    nleg(n, "OFF_X", "loop_fb", "off_gate", 8 * p["off_x"], sl, casc_gate="ioff", cl=scl, casc_div=p["ncasc_div"], casc_kind=p.get("off_casc", "nfet_01v8"))
    n.note("fixed offset leg")
    nleg(n, "OFF_F", "diff", "off_gate", 8 * p["off_f"], sl, casc_gate="ioff", cl=scl, casc_div=p["ncasc_div"], casc_kind=p.get("off_casc", "nfet_01v8"))
    n.note("offset trim legs, binary")
    for k in range(6):
        nleg(n, f"OFF_{k}", "diff", "off_gate", p.get("trim_unit", 8) * 2 ** k, sl, switch=f"to{k}", casc_gate="ioff", cl=scl, casc_div=p["ncasc_div"], casc_kind=p.get("off_casc", "nfet_01v8"))

    pl = p["tl_l"]
    n.note("translinear loop, I_CC = I_PTAT^2 / I_X, common well at vdd")
    n.mos("LOOP_A", "pfet_01v8", "loop_a_mid", "loop_a", "vdd", "vdd", p["tl_a_w"], pl, int(round(p["tl_a_w"])))
    n.note("translinear loop input cascode")
    n.mos("LOOP_AC", "pfet_01v8", "loop_a", "bias_cp", "loop_a_mid", "vdd", int(round(p["tl_a_w"] / p["pcasc_div"])), p["pcasc_l"], int(round(p["tl_a_w"] / p["pcasc_div"])))
    n.note("translinear loop")
    n.mos("LOOP_B", "pfet_01v8", "loop_fb", "loop_a", "loop_x", "vdd", p["tl_b_w"], pl, int(round(p["tl_b_w"])))
    n.note("translinear loop")
    n.mos("LOOP_C", "pfet_01v8", "loop_b", "loop_b", "loop_x", "vdd", p["tl_c_w"], pl, int(round(p["tl_c_w"])))
    n.note("translinear loop output, I_CC")
    n.mos("LOOP_D", "pfet_01v8", "loop_d_mid", "loop_b", "vdd", "vdd", p["tl_d_w"], pl, int(round(p["tl_d_w"])))
    n.note("I_CC cascode")
    dcw = p.get("tl_dc_w", int(round(p["tl_d_w"] / p["pcasc_div"])))
    n.mos("LOOP_DC", "pfet_01v8", "diff", "bias_cp", "loop_d_mid", "vdd", dcw, p["pcasc_l"], dcw)
    n.note("The common source node is held by this device, whose gate is driven from LOOP_B drain, so LOOP_B carries exactly I_X.")
    n.mos("LOOP_X", "pfet_01v8_lvt", "loop_x", "loop_fb", "rail", "vdd", p["x_w"], p["x_l"])
    n.note("local loop compensation, MIM")
    n.mim("LOOP_COMP", "loop_fb", "vdd", p["xc_w"], p["xc_w"])

    n.note("I_PTAT copy into the subtraction node, four units of LOOP_A")
    for k in range(p["push_units"]):
        n.mos(f"PUSH_{k}", "pfet_01v8", "push_mid", "loop_a", "vdd", "vdd", p["tl_a_w"], pl, int(round(p["tl_a_w"])))
    n.note("I_PTAT copy cascode")
    n.mos("PUSH_C", "pfet_01v8", "diff", "bias_cp", "push_mid", "vdd", int(round(p["tl_a_w"] * p["push_units"] / p["pcasc_div"])), p["pcasc_l"], int(round(p["tl_a_w"] * p["push_units"] / p["pcasc_div"])))

    n.note("subtraction node diode, cascode stacked on it")
    nleg(n, "DIFF_D", "diff", "diff_gate", 8 * p["gain_d"], sl, casc_gate="diff", cl=scl, casc_div=p["ncasc_div"])
    n.note("fixed gain leg")
    nleg(n, "GAIN_F", "gain", "diff_gate", 8 * p["gain_f"], sl, casc_gate="diff", cl=scl, casc_div=p["ncasc_div"])
    n.note("gain trim legs, binary")
    for k in range(7):
        nleg(n, f"GAIN_{k}", "gain", "diff_gate", p.get("gain_unit", p.get("trim_unit", 8)) * 2 ** k, sl, switch=f"tg{k}", casc_gate="diff", cl=scl, casc_div=p["ncasc_div"])

    ow, ol = p["out_w"], p["out_l"]
    n.note("output mirror input, low-voltage cascode")
    n.mos("OUT_D", "pfet_01v8_lvt", "gain_mid", "gain", "rail", "vdd", ow, ol)
    n.note("output mirror input cascode")
    n.mos("OUT_DC", "pfet_01v8_lvt", "gain", "bias_cpl", "gain_mid", "vdd", ow, p["ocasc_l"])
    n.note("output source")
    n.mos("OUT_O", "pfet_01v8_lvt", "out_mid", "gain", "rail", "vdd", ow, ol)
    n.note("output cascode, keeps I_OSC flat over the ramp")
    n.mos("OUT_OC", "pfet_01v8_lvt", "iosc", "bias_cpl", "out_mid", "vdd", ow, p["ocasc_l"])

    if p.get("boost_f"):
        n.note("Wake-up timer, charged to vdd in power-down and run down by a PTAT leg after enable.")
        n.mos("TIMER_P", "pfet_01v8", "timer", "en_a", "vdd", "vdd", 1, 0.5)
        n.note("timer discharge leg, enable device in series against leakage")
        n.mos("TIMER_N", "nfet_01v8", "timer_b", "ptat_gate", "vss", "vss", p["timer_f"], p["ptat_l"], int(p["timer_f"]))
        n.mos("TIMER_S", "nfet_01v8", "timer", "en_a", "timer_b", "vss", 1, 0.5)
        n.note("timer capacitor, MIM")
        n.mim("TIMER_C", "timer", "vss", p["timer_c"], p["timer_c"])
        if p.get("ptimer"):
            n.note("The boost ends once the timer has fallen by one PMOS threshold, so its length follows the loop_a swing.")
            n.mos("CTL_P", "pfet_01v8", "boost_ctl", "timer", "vdd", "vdd", 1, 0.5)
            n.note("holds boost_ctl low while the timer is high")
            n.mos("CTL_N", "nfet_01v8", "boost_ctl", "ptat_gate", "vss", "vss", p["ctl_f"], p["ptat_l"], int(p["ctl_f"]))
            n.note("boost enable, inverted boost_ctl")
            n.mos("BOOST_INV_P", "pfet_01v8", "boost_on", "boost_ctl", "vdd", "vdd", 1, 0.5)
            n.mos("BOOST_INV_N", "nfet_01v8", "boost_on", "boost_ctl", "vss", "vss", 0.5, 0.5)
            n.note("extra PTAT leg on loop_a while boost_on is high")
            n.mos("BOOST_M", "nfet_01v8", "boost_b", "ptat_gate", "vss", "vss", p["boost_f"], p["ptat_l"], int(p["boost_f"]))
            n.mos("BOOST_S", "nfet_01v8", "loop_a", "boost_on", "boost_b", "vss", 2, 0.5)
        else:
            n.note("While the timer is high an extra PTAT leg pulls loop_a down to its operating point.")
            n.mos("BOOST_M", "nfet_01v8", "boost_b", "ptat_gate", "vss", "vss", p["boost_f"], p["ptat_l"], int(p["boost_f"]))
            n.mos("BOOST_S", "nfet_01v8", "loop_a", "timer", "boost_b", "vss", 2, 0.5)
        if p.get("boost_c"):
            n.note("the same for loop_b")
            n.mos("BOOST_C_M", "nfet_01v8", "boost_c_b", "ptat_gate", "vss", "vss", p["boost_c"], p["ptat_l"], int(p["boost_c"]))
            n.mos("BOOST_C_S", "nfet_01v8", "loop_b", "timer", "boost_c_b", "vss", 2, 0.5)

    if p.get("det_a"):
        n.note("Wake-up boost on loop_a, on until a quarter-size copy of LOOP_A carries twice the reference leg.")
        n.mos("DET_A_P", "pfet_01v8", "det_a", "loop_a", "vdd", "vdd", p["det_a"], p["tl_l"], int(p["det_a"]))
        n.note("reference leg of the detector")
        n.mos("DET_A_N", "nfet_01v8", "det_a", "ptat_gate", "vss", "vss", p["det_a_ref"], p["ptat_l"], int(p["det_a_ref"]))
        n.note("boost leg and its switch, opened by the detector")
        n.mos("BOOST_A_M", "nfet_01v8", "boost_a_b", "ptat_gate", "vss", "vss", p["det_boost"], p["ptat_l"], int(p["det_boost"]))
        n.mos("BOOST_A_S", "pfet_01v8", "boost_a_b", "det_a", "loop_a", "vdd", 2, 0.5)
        n.note("The same on loop_b, sensed by a half-size copy of LOOP_D.")
        n.mos("DET_B_P", "pfet_01v8", "det_b", "loop_b", "vdd", "vdd", p["det_b"], p["tl_l"], int(p["det_b"]))
        n.note("reference leg of the detector")
        n.mos("DET_B_N", "nfet_01v8", "det_b", "ptat_gate", "vss", "vss", p["det_b_ref"], p["ptat_l"], int(p["det_b_ref"]))
        n.note("boost leg and its switch, opened by the detector")
        n.mos("BOOST_B_M", "nfet_01v8", "boost_b_b", "ptat_gate", "vss", "vss", p["det_boost"], p["ptat_l"], int(p["det_boost"]))
        n.mos("BOOST_B_S", "pfet_01v8", "boost_b_b", "det_b", "loop_b", "vdd", 2, 0.5)

    n.note("power-down clamps")
    for net in ("iptat", "ptat_gate", "ioff", "off_gate", "diff", "diff_gate"):
        n.mos(f"PD_{net.upper()}", "nfet_01v8", net, "en_b", "vss", "vss", 0.5, 0.5)
    n.note("power-down clamps")
    for net in ("loop_a", "loop_b", "bias_cp") + (("gain",) if p.get("gain_clamp") else ()) + (("boost_ctl",) if p.get("ptimer") else ()):
        n.mos(f"PD_{net.upper()}", "pfet_01v8", net, "en_a", "vdd", "vdd", 0.5, 0.5)
    for net, c in (("iptat", 3), ("ioff", 4), ("diff", 4), ("gain", 4), ("loop_x", 2),
                   ("loop_fb", 2), ("loop_a", 2), ("loop_b", 2), ("bias_cp", 3)):
        n.wire(net, c)
    head = ["* trim subtractor, I_OSC = G (I_PTAT + I_CC - O I_OFF) (typed out by spice/leaf/generators/offset_subtractor_gen.py with offset_subtractor.json)",
            ".subckt trim_subtractor vdd vss en_a iptat ioff tg0 tg1 tg2 tg3 tg4 tg5 tg6 "
            "to0 to1 to2 to3 to4 to5 iosc"]
    return "\n".join(head + n.lines + [".ends"]) + "\n"


OFFSET_DEFAULT = dict(fol_w_=0, head_w=4, tail_w=10, tail_l=4, tail_ratio=1, pair_w=2, pair_l=8, load_w=2, load_l=8,
                      comp_w=22, fol_w=200, fol_l=0.5, fol_nf=20, roff_l=1760, mir_w=2, mir_l=8,
                      casc_l=1, cb_l=20, cb_ratio=0.5)
SUB_DEFAULT = dict(ncasc_div=1, pcasc_div=1, ptat_l=0.18, stack_l=0.18, stack_cl=1, head_w=8, unit_l=0.25, ncasc_l=0.25, ptat_d=128, ptat_a=32, ptat_b=16, cbp_l=20, cbp_w=0.5, cbn_l=16,
                   off_d=203, off_x=61, off_f=171, tl_l=2, pcasc_l=1, tl_a_w=32, tl_b_w=128, tl_c_w=128,
                   tl_d_w=32, x_w=1, x_l=4, xc_w=22, push_units=4, gain_d=167, gain_f=127,
                   out_w=4, out_l=8, out_ratio=1, ocasc_l=1, cbl_l=20)

if __name__ == "__main__":
    out = Path(sys.argv[1])
    po = dict(OFFSET_DEFAULT)
    ps = dict(SUB_DEFAULT)
    pf = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).with_name("params.json")
    if pf.exists():
        d = json.loads(pf.read_text())
        po.update(d.get("offset_ref", {}))
        ps.update(d.get("trim_subtractor", {}))
    (out / "offset_ref.spice").write_text(offset_ref(po))
    (out / "trim_subtractor.spice").write_text(trim_subtractor(ps))
