#!/usr/bin/env python3
"""Type out the thermo_core leaf from a size table (numeric values only)."""
import json, sys

P = dict(
    # precision path: peaking pair, reference mirror, output leg, resistors
    ref_w=10, ref_l=10, ref_in=2, ref_rb=2, ref_out=5, casr_l=2,
    mp_w=20, mp_l=10, mp2_n=5,
    rb_w=0.7, rb_l=526, rp_w=0.7, rp_l=806,
    # loop path: sized for speed, its errors only move the loop along the flat top of the peak
    m5_w=10,
    pair_w=8, pair_l=4, mb_w=40, sub_w=6.4,
    tl_w=16, tl_l=4, tail_w=4, tail_l=2, m6o_w=20, cc=16,
    px_w=8, px_l=8, pxc_l=2, pk_n=3,
    ib_w=54,
    vcp_w=2, vcp_l=20, vcpn_w=16, vcpn_l=4,
    ms_w=32, ms_l=4, pu_w=1, pu_l=16, clr_n=12, pk_w=9,
    inj_w=1, inj_l=20, csense=4, sv_w=1, sv_l=4,
    # start-up: bounded current, replicas and followers
    bias_n=2, mn_w=4, cas_w=4, rep_w=6.7, rep_l=2, fr_w=16, fol_w=6.4, fd_w=1, fo_w=0.42, fo_l=4,
    ps_w=1, nf_w=2, nr_w=10, fpk_w=1.4, frb_w=1, hold_w=0.84, hold_l=12,
    out_src='ref', mpc_n=1, mpc_w=20, mpc_l=1, vcnp_w=2, vcn_w=1, vcn_l=20, vcnl_w=4, vcnl_l=4, hdr_w=8, lcas=1, lc_w=8,
)

def mos(kind, name, d, g, s, b, w, l, note):
    a = round(w * 0.29, 4); p = round(2 * (w + 0.29), 4)
    dev = {'n': 'sky130_fd_pr__nfet_01v8', 'p': 'sky130_fd_pr__pfet_01v8',
           'nl': 'sky130_fd_pr__nfet_01v8_lvt', 'pl': 'sky130_fd_pr__pfet_01v8_lvt'}[kind]
    return [f"* {note}", f"X{name} {d} {g} {s} {b} {dev} L={l} W={w} nf=1 ad={a} as={a} pd={p} ps={p} mult=1 m=1"]

def build(P):
    L = ["* thermo_core: subthreshold PTAT core with peaking reference, start-up and power-down (typed out by spice/leaf/generators/thermo_core_gen.py with thermo_core.json)",
         ".subckt thermo_core vdd vss en_a iptat ibias_ref ibias_osc"]
    def n(*a): L.extend(mos('n', *a))
    def p(*a): L.extend(mos('p', *a))
    def pl(*a): L.extend(mos('pl', *a))
    def nl(*a): L.extend(mos('nl', *a))
    def blank(): L.append("")

    def leg(tag, gate, out, units, w, l, cl, note):
        """PMOS low-voltage cascode leg of repeated units."""
        mid = f"{tag.lower()}_mid"
        for i in range(units):
            pl(f"{tag}M{i}", mid, gate, 'vdd', 'vdd', w, l, note if i == 0 else "repeated unit")
            pl(f"{tag}C{i}", out, 'vcp', mid, 'vdd', w, cl, "cascode")

    # enable inverter
    p('EnP', 'en_b', 'en_a', 'vdd', 'vdd', 1, 1, "enable inverter")
    n('EnN', 'en_b', 'en_a', 'vss', 'vss', 0.42, 1, "enable inverter")
    L.append("@HDR")
    blank()

    # cascode bias
    pl('Vcp', 'vcp', 'vcp', 'vdd', 'vdd', P['vcp_w'], P['vcp_l'], "narrow long diode sets the cascode gates about 150 mV beyond the mirror gates")
    n('VcpN', 'vcp', 'rb_bot', 'vss', 'vss', P['vcpn_w'], P['vcpn_l'], "cascode bias sink, a copy of I_REF kept off the slow peaking node")
    blank()

    # reference mirror (precision)
    rw, rl, cl = P['ref_w'], P['ref_l'], P['casr_l']
    leg('RefIn', 'ref_p', 'ref_p', P['ref_in'], rw, rl, cl, "reference mirror input, I_REF from the peaking output")
    leg('RefRb', 'ref_p', 'rb_top', P['ref_rb'], rw, rl, cl, "I_REF into R_b, matched to the output leg")
    if P['out_src'] == 'ref':
        leg('Out', 'ref_p', 'iptat', P['ref_out'], rw, rl, cl, "iptat leg, 2.5 I_REF, matched to the R_b leg")
    leg('RefTl', 'ref_p', 'tl_g5', 1, P['m5_w'], rl, cl, "I_REF fraction into M5")
    blank()

    # bias section
    L.append("* R_b sets dV between D1 and D2")
    L.append(f"XRb rb_top rb_bot vss sky130_fd_pr__res_high_po w={P['rb_w']} l={P['rb_l']} mult=1 m=1")
    n('Mb', 'rb_bot', 'rb_bot', 'vss', 'vss', P['mb_w'], P['pair_l'], "diode under R_b")
    n('D1', 'd1_c' if P['lcas'] else 'd1_p', 'rb_bot', 'vss', 'vss', P['pair_w'], P['pair_l'], "pair device D1")
    n('D2', 'd2_c' if P['lcas'] else 'd2_p', 'rb_top', 'vss', 'vss', P.get('d2_w', P['pair_w']), P['pair_l'], "pair device D2")
    n('D1Sub', 'tl_n4', 'rb_bot', 'vss', 'vss', P['sub_w'], P['pair_l'], "sinks 0.8 I_D1 so the subtractor stays positive under pair offset")
    n('IbRef', 'ibias_ref', 'rb_bot', 'vss', 'vss', P['ib_w'], P['pair_l'], "ibias_ref sink")
    n('IbOsc', 'ibias_osc', 'rb_bot', 'vss', 'vss', P['ib_w'], P['pair_l'], "ibias_osc sink")
    blank()

    # adder and subtractor mirrors
    xw, xl, xc = P['px_w'], P['px_l'], P['pxc_l']
    leg('D1In', 'd1_p', 'd1_p', 1, xw, xl, xc, "I_D1 mirror input")
    leg('D1Tl', 'd1_p', 'tl_g1', 1, xw, xl, xc, "I_D1 into M1")
    leg('D1Sum', 'd1_p', 'tl_n2', 1, xw, xl, xc, "I_D1 into the adder")
    leg('D2In', 'd2_p', 'd2_p', 1, xw, xl, xc, "I_D2 mirror input")
    leg('D2Tl', 'd2_p', 'tl_g3', 1, xw, xl, xc, "I_D2 into M3")
    leg('D2Sum', 'd2_p', 'tl_n2', 1, xw, xl, xc, "I_D2 into the adder")
    leg('D2Dif', 'd2_p', 'tl_n4', 1, xw, xl, xc, "I_D2 into the subtractor")
    blank()

    # translinear loop
    tw, tl = P['tl_w'], P['tl_l']
    for nm, d, g, s in [('M1', 'tl_g1', 'tl_g1', 'tl_s61'), ('M2', 'tl_n2', 'tl_g1', 'tl_s23'),
                        ('M3', 'tl_g3', 'tl_g3', 'tl_s23'), ('M4', 'tl_n4', 'tl_g3', 'tl_s45'),
                        ('M5', 'tl_g5', 'tl_g5', 'tl_s45'), ('M6', 'out_p', 'tl_g5', 'tl_s61')]:
        if nm == 'M6' and P['lcas']: d = 'm6_d'
        nl(nm, d, g, s, 'vss', tw, tl, "translinear loop" if nm == 'M1' else "translinear loop, matched to M1")
    nl('M2o', 'tl_s23', 'tl_n2', 'vss', 'vss', P['tail_w'], P['tail_l'], "narrow tail lifts the M2 drain for headroom")
    nl('M4o', 'tl_s45', 'tl_n4', 'vss', 'vss', P['tail_w'], P['tail_l'], "narrow tail lifts the M4 drain for headroom")
    nl('M6o', 'tl_s61', 'tl_s61', 'vss', 'vss', P['m6o_w'], P['tail_l'], "tail diode sets the loop source level")
    L.append("* tail loop compensation, the tail acts as a diode at high frequency")
    L.append(f"XCc2 tl_n2 tl_s23 sky130_fd_pr__cap_mim_m3_1 w={P['cc']} l={P['cc']} mult=1 m=1")
    L.append("* tail loop compensation")
    L.append(f"XCc4 tl_n4 tl_s45 sky130_fd_pr__cap_mim_m3_1 w={P['cc']} l={P['cc']} mult=1 m=1")
    blank()

    if P['lcas']:
        nl('M6c', 'out_p', 'vcn', 'm6_d', 'vss', P['lc_w'], 1, "cascode keeps the loop output off vdd")
        nl('D1c', 'd1_p', 'vcn', 'd1_c', 'vss', P['lc_w'], 1, "cascode keeps the pair drains off vdd")
        nl('D2c', 'd2_p', 'vcn', 'd2_c', 'vss', P['lc_w'], 1, "cascode keeps the pair drains off vdd")
    blank()

    # loop output mirror into the peaking input
    leg('LoopIn', 'out_p', 'out_p', 1, xw, xl, xc, "loop output mirror input, I_PTAT of the translinear loop")
    leg('Pk', 'out_p', 'peak_a', P['pk_n'], P['pk_w'], xl, xc, "peaking reference input leg, wide enough to put the loop on top of the peak")
    if P['out_src'] == 'tl':
        leg('Out', 'out_p', 'iptat', P['ref_out'], xw, xl, xc, "iptat leg")
    blank()

    # peaking reference (precision)
    L.append("* R_p is the same kind as R_b so the loop equations hold no temperature")
    L.append(f"XRp peak_a peak_b vss sky130_fd_pr__res_high_po w={P['rp_w']} l={P['rp_l']} mult=1 m=1")
    n('Mp1', 'peak_b', 'peak_a', 'vss', 'vss', P['mp_w'], P['mp_l'], "peaking input device")
    for i in range(P['mp2_n']):
        n(f"Mp2_{i}", 'mp2_d', 'peak_b', 'vss', 'vss', P['mp_w'], P['mp_l'], "peaking output, five units of Mp1 with R_p put the loop on the peak" if i == 0 else "repeated unit")
    for i in range(P['mpc_n']):
        n(f"MpC{i}", 'ref_p', 'vcn', 'mp2_d', 'vss', P['mpc_w'], P['mpc_l'], "cascode keeps the peaking output drain off vdd" if i == 0 else "repeated unit")
    leg('Vcn', 'ref_p', 'vcn', 1, P['vcnp_w'], P['ref_l'], P['casr_l'], "cascode bias current, a fraction of I_REF")
    n('Vcn', 'vcn', 'vcn', 'vcn_low', 'vss', P['vcn_w'], P['vcn_l'], "narrow long diode sets the peaking cascode gate")
    nl('VcnLow', 'vcn_low', 'vcn_low', 'vss', 'vss', P['vcnl_w'], P['vcnl_l'], "wide diode lifts the cascode gate by its own V_GS")
    blank()

    # start-up sense and latch
    def stack(tag, top, out, gate, count, w, l, note):
        nodes = [top] + [f"{tag.lower()}_{i}" for i in range(1, count)] + [out]
        for i in range(count):
            p(f"{tag}{i}", nodes[i + 1], gate, nodes[i], 'vdd', w, l, note if i == 0 else "repeated stack unit")
    n('SuDn', 'sense', 'peak_b', 'sense_mid', 'vss', P['ms_w'], P['ms_l'], "senses I_REF, a copy of the peaking output")
    n('SuDn2', 'sense_mid', 'peak_b', 'vss', 'vss', P['ms_w'], P['ms_l'], "second stack device cuts the hot leakage that would beat the ramp coupling")
    p('SuPre', 'sense', 'en_a', 'vdd', 'vdd', 1, 0.5, "preset high in power-down so wake-up starts with the start-up on")
    L.append("* keeps sense high while vdd ramps")
    L.append(f"XSuCap vdd sense sky130_fd_pr__cap_mim_m3_1 w={P['csense']} l={P['csense']} mult=1 m=1")
    pl('SuUp', 'sense', 'out_p', 'vdd', 'vdd', P['pu_w'], P['pu_l'], "pull-up, a copy of the loop output, wins when u and so I_REF are too small")
    pl('SuHold', 'hold_mid', 'replica_p', 'vdd', 'vdd', P['hold_w'], P['hold_l'], "sense threshold, a fraction of the start-up current")
    p('SuHoldEn', 'sense', 'start_n', 'hold_mid', 'vdd', 1, 0.5, "threshold drops once started")
    p('SuInvP', 'start_n', 'sense', 'vdd', 'vdd', 0.84, 1, "sense buffer")
    n('SuInvN', 'start_n', 'sense', 'vss', 'vss', 0.42, 1, "sense buffer")
    p('SuBufP', 'start', 'start_n', 'vdd', 'vdd', 0.84, 1, "sense buffer")
    n('SuBufN', 'start', 'start_n', 'vss', 'vss', 0.42, 1, "sense buffer")
    blank()

    # bounded start-up current
    stack('SuBias', 'vdd', 'start_bias', 'start_n', P['bias_n'], 1, 20, "long stack sets the start-up current within a factor of two over corners")
    n('SuMn', 'start_bias', 'start_bias', 'vss', 'vss', P['mn_w'], 4, "start-up current mirror")
    n('SuMnOff', 'start_bias', 'start_n', 'vss', 'vss', 0.42, 1, "off once started")
    n('SuSk', 'follow_p', 'start_bias', 'vss', 'vss', P['mn_w'], 4, "replica branch sink")
    n('SuCas', 'vcp', 'start_bias', 'vss', 'vss', P['cas_w'], 4, "holds the cascode bias up while I_REF is still small")
    blank()

    # PMOS replica and followers
    pl('SuRep', 'replica_p', 'replica_p', 'vdd', 'vdd', P['rep_w'], P['rep_l'], "reference mirror replica at the final current density, short for a small gate")
    pl('SuFr', 'follow_p', 'follow_p', 'replica_p', 'vdd', P['fr_w'], 1, "follower gate drop replica")
    p('SuFrOff', 'follow_p', 'start', 'vdd', 'vdd', 0.42, 1, "off once started")
    for net, w, l in [('ref_p', P['fol_w'], 1), ('d1_p', P['fd_w'], 1), ('d2_p', P['fd_w'], 1), ('out_p', P['fo_w'], P['fo_l'])]:
        pl(f"SuFol_{net}", 'vss', 'follow_p', net, 'vdd', w, l,
           "pulls ref_p down hard and stops near the replica level, so every mirror copy starts near its final value" if net == 'ref_p'
           else "weak follower, the loop output sits above the replica level" if net == 'out_p' else "follower")
    blank()

    # NMOS replica and followers
    pl('SuPs', 'replica_feed', 'replica_p', 'vdd', 'vdd', P['ps_w'], P['rep_l'], "NMOS replica feed")
    p('SuPsEn', 'follow_n', 'start_n', 'replica_feed', 'vdd', 1, 0.5, "off once started")
    n('SuNf', 'follow_n', 'follow_n', 'replica_n', 'vss', P['nf_w'], 1, "follower gate drop replica")
    n('SuNr', 'replica_n', 'replica_n', 'vss', 'vss', P['nr_w'], P['rep_l'], "peaking output replica, short for a small gate")
    n('SuNfOff', 'follow_n', 'start_n', 'vss', 'vss', 0.42, 1, "off once started")
    n('SuFol_peak_b', 'vdd', 'follow_n', 'peak_b', 'vss', P['fpk_w'], 1, "charges the peaking output gates and fades near the replica level")
    n('SuFol_rb_bot', 'vdd', 'follow_n', 'rb_bot', 'vss', P['frb_w'], 1, "follower")
    blank()

    # high-current clearing and peaking cascode lift
    p('SuClrEn', 'clr_top', 'en_b', 'vdd', 'vdd', 1, 0.5, "off in power-down")
    stack('SuClr', 'clr_top', 'rb_top', 'start_n', P['clr_n'], P['inj_w'], P['inj_l'], "injects into R_b so u clears the pair offset and the high-current state collapses")
    p('SuEn', 'lift_top', 'en_b', 'vdd', 'vdd', 1, 0.5, "off in power-down")
    p('SuVcn', 'vcn', 'start_n', 'lift_top', 'vdd', P['sv_w'], P['sv_l'], "lifts the peaking cascode gate while starting, its bias comes from I_REF")
    blank()

    # power-down clamps
    for net in ['rb_bot', 'tl_g1', 'tl_g3', 'tl_g5', 'tl_n2', 'tl_n4', 'peak_a', 'vcn', 'vcp']:
        n(f"Pd_{net}", net, 'en_b', 'vss', 'vss', 0.42, 1,
          "power-down clamp to vss, the cascodes then start fully on" if net == 'vcp' else "power-down clamp to vss")
    for net in ['ref_p', 'd1_p', 'd2_p', 'out_p']:
        p(f"Pd_{net}", net, 'en_a', 'vdd', 'vdd', 0.42, 1, "power-down clamp to the switched supply")
    blank()

    for net in ['ref_p', 'd1_p', 'd2_p', 'out_p', 'vcp', 'rb_top', 'rb_bot', 'tl_g1', 'tl_g3', 'tl_g5', 'peak_a', 'peak_b', 'sense', 'vddi', 'replica_p', 'follow_p', 'follow_n']:
        L.append("* wire load estimate")
        L.append(f"Cw_{net} {net} vss 2f")
    L.append(".ends")
    out = []
    for ln in L:
        if ln.startswith('X') and not ln.startswith(('XEnP', 'XEnN')):
            f = ln.split(' ')
            f = [('vddi' if t == 'vdd' else t) for t in f]
            ln = ' '.join(f)
        out.append(ln)
    i = out.index("@HDR")
    out[i:i + 1] = ["* supply switch, cuts the lvt mirror leakage in power-down",
                    f"XHdr vddi en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W={P['hdr_w']} nf=1 ad={round(P['hdr_w']*0.29,4)} as={round(P['hdr_w']*0.29,4)} pd={round(2*(P['hdr_w']+0.29),4)} ps={round(2*(P['hdr_w']+0.29),4)} mult=1 m=1"]
    return "\n".join(out) + "\n"

if __name__ == '__main__':
    out = sys.argv[1]
    over = json.loads(sys.argv[2]) if len(sys.argv) > 2 else {}
    Q = dict(P); Q.update(over)
    open(out, 'w').write(build(Q))
