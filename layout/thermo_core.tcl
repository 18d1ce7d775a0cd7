# thermo_core layout, run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/thermo_core.tcl

# Device table: name, model, W and L in um, pieces, nets
# A device drawn in more than one piece gets pieces of W / pieces, named with a letter suffix (XIbRefa, XIbRefb ...).
# MOS nets are d g s b, resistor nets a b, MIM nets top bottom, as in the schematic.
set devices {
    XEnP          pfet_01v8         1     1     1  {en_b en_a vdd vdd}
    XEnN          nfet_01v8         0.42  1     1  {en_b en_a vss vss}
    XHdr          pfet_01v8         8     0.5   1  {vddi en_b vdd vdd}

    XVcp          pfet_01v8_lvt     1     20    1  {vcp vcp vddi vddi}
    XVcpN         nfet_01v8         16    4     2  {vcp rb_bot vss vss}

    XRefInM0      pfet_01v8_lvt     10    10    1  {refin_mid ref_p vddi vddi}
    XRefInM1      pfet_01v8_lvt     10    10    1  {refin_mid ref_p vddi vddi}
    XRefRbM0      pfet_01v8_lvt     10    10    1  {refrb_mid ref_p vddi vddi}
    XRefRbM1      pfet_01v8_lvt     10    10    1  {refrb_mid ref_p vddi vddi}
    XOutM0        pfet_01v8_lvt     10    10    1  {out_mid ref_p vddi vddi}
    XOutM1        pfet_01v8_lvt     10    10    1  {out_mid ref_p vddi vddi}
    XOutM2        pfet_01v8_lvt     10    10    1  {out_mid ref_p vddi vddi}
    XOutM3        pfet_01v8_lvt     10    10    1  {out_mid ref_p vddi vddi}
    XOutM4        pfet_01v8_lvt     10    10    1  {out_mid ref_p vddi vddi}
    XRefTlM0      pfet_01v8_lvt     10    10    1  {reftl_mid ref_p vddi vddi}
    XVcnM0        pfet_01v8_lvt     2     10    1  {vcn_mid ref_p vddi vddi}
    XRefInC0      pfet_01v8_lvt     10    2     1  {ref_p vcp refin_mid vddi}
    XRefInC1      pfet_01v8_lvt     10    2     1  {ref_p vcp refin_mid vddi}
    XRefRbC0      pfet_01v8_lvt     10    2     1  {rb_top vcp refrb_mid vddi}
    XRefRbC1      pfet_01v8_lvt     10    2     1  {rb_top vcp refrb_mid vddi}
    XOutC0        pfet_01v8_lvt     10    2     1  {iptat vcp out_mid vddi}
    XOutC1        pfet_01v8_lvt     10    2     1  {iptat vcp out_mid vddi}
    XOutC2        pfet_01v8_lvt     10    2     1  {iptat vcp out_mid vddi}
    XOutC3        pfet_01v8_lvt     10    2     1  {iptat vcp out_mid vddi}
    XOutC4        pfet_01v8_lvt     10    2     1  {iptat vcp out_mid vddi}
    XRefTlC0      pfet_01v8_lvt     10    2     1  {tl_g5 vcp reftl_mid vddi}
    XVcnC0        pfet_01v8_lvt     2     2     1  {vcn vcp vcn_mid vddi}

    XRb_0         res_high_po       0.69  38.85 1  {rb_top rb_1}
    XRb_1         res_high_po       0.69  38.85 1  {rb_1 rb_2}
    XRb_2         res_high_po       0.69  38.85 1  {rb_2 rb_3}
    XRb_3         res_high_po       0.69  38.85 1  {rb_3 rb_4}
    XRb_4         res_high_po       0.69  38.85 1  {rb_4 rb_5}
    XRb_5         res_high_po       0.69  38.85 1  {rb_5 rb_6}
    XRb_6         res_high_po       0.69  38.85 1  {rb_6 rb_7}
    XRb_7         res_high_po       0.69  38.85 1  {rb_7 rb_8}
    XRb_8         res_high_po       0.69  38.85 1  {rb_8 rb_9}
    XRb_9         res_high_po       0.69  38.85 1  {rb_9 rb_10}
    XRb_10        res_high_po       0.69  38.85 1  {rb_10 rb_11}
    XRb_11        res_high_po       0.69  38.85 1  {rb_11 rb_12}
    XRb_12        res_high_po       0.69  38.85 1  {rb_12 rb_bot}
    XMb           nfet_01v8         40    4     5  {rb_bot rb_bot vss vss}
    XD1_0         nfet_01v8         1.6   4     1  {d1_c rb_bot vss vss}
    XD1_1         nfet_01v8         1.6   4     1  {d1_c rb_bot vss vss}
    XD1_2         nfet_01v8         1.6   4     1  {d1_c rb_bot vss vss}
    XD1_3         nfet_01v8         1.6   4     1  {d1_c rb_bot vss vss}
    XD1_4         nfet_01v8         1.6   4     1  {d1_c rb_bot vss vss}
    XD2_0         nfet_01v8         1.6   4     1  {d2_c rb_top vss vss}
    XD2_1         nfet_01v8         1.6   4     1  {d2_c rb_top vss vss}
    XD2_2         nfet_01v8         1.6   4     1  {d2_c rb_top vss vss}
    XD2_3         nfet_01v8         1.6   4     1  {d2_c rb_top vss vss}
    XD2_4         nfet_01v8         1.6   4     1  {d2_c rb_top vss vss}
    XD1Sub_0      nfet_01v8         1.6   4     1  {tl_n4 rb_bot vss vss}
    XD1Sub_1      nfet_01v8         1.6   4     1  {tl_n4 rb_bot vss vss}
    XD1Sub_2      nfet_01v8         1.6   4     1  {tl_n4 rb_bot vss vss}
    XD1Sub_3      nfet_01v8         1.6   4     1  {tl_n4 rb_bot vss vss}
    XIbRef        nfet_01v8         54    4     6  {ibias_ref rb_bot vss vss}
    XIbOsc        nfet_01v8         54    4     6  {ibias_osc rb_bot vss vss}

    XD1InM0       pfet_01v8_lvt     8     8     2  {d1in_mid d1_p vddi vddi}
    XD1InC0       pfet_01v8_lvt     8     1     1  {d1_p vcp d1in_mid vddi}
    XD1TlM0       pfet_01v8_lvt     8     8     2  {d1tl_mid d1_p vddi vddi}
    XD1TlC0       pfet_01v8_lvt     8     1     1  {tl_g1 vcp d1tl_mid vddi}
    XD1SumM0      pfet_01v8_lvt     8     8     2  {d1sum_mid d1_p vddi vddi}
    XD1SumC0      pfet_01v8_lvt     8     1     1  {tl_n2 vcp d1sum_mid vddi}
    XD2InM0       pfet_01v8_lvt     8     8     2  {d2in_mid d2_p vddi vddi}
    XD2InC0       pfet_01v8_lvt     8     1     1  {d2_p vcp d2in_mid vddi}
    XD2TlM0       pfet_01v8_lvt     8     8     2  {d2tl_mid d2_p vddi vddi}
    XD2TlC0       pfet_01v8_lvt     8     1     1  {tl_g3 vcp d2tl_mid vddi}
    XD2SumM0      pfet_01v8_lvt     8     8     2  {d2sum_mid d2_p vddi vddi}
    XD2SumC0      pfet_01v8_lvt     8     1     1  {tl_n2 vcp d2sum_mid vddi}
    XD2DifM0      pfet_01v8_lvt     8     8     2  {d2dif_mid d2_p vddi vddi}
    XD2DifC0      pfet_01v8_lvt     8     1     1  {tl_n4 vcp d2dif_mid vddi}

    XM1           nfet_01v8_lvt     16    4     2  {tl_g1 tl_g1 tl_s61 vss}
    XM2           nfet_01v8_lvt     16    4     2  {tl_n2 tl_g1 tl_s23 vss}
    XM3           nfet_01v8_lvt     16    4     2  {tl_g3 tl_g3 tl_s23 vss}
    XM4           nfet_01v8_lvt     16    4     2  {tl_n4 tl_g3 tl_s45 vss}
    XM5           nfet_01v8_lvt     16    4     2  {tl_g5 tl_g5 tl_s45 vss}
    XM6           nfet_01v8_lvt     16    4     2  {m6_d tl_g5 tl_s61 vss}
    XM2o          nfet_01v8_lvt     1.5   4     1  {tl_s23 tl_n2 vss vss}
    XM4o          nfet_01v8_lvt     1.5   4     1  {tl_s45 tl_n4 vss vss}
    XM6o          nfet_01v8_lvt     20    4     2  {tl_s61 tl_s61 vss vss}
    XCc2          cap_mim_m3_1      16    16    1  {tl_n2 tl_s23}
    XCc4          cap_mim_m3_1      16    16    1  {tl_n4 tl_s45}

    XM6c          nfet_01v8_lvt     8     1     1  {out_p vcn m6_d vss}
    XD1c          nfet_01v8_lvt     8     1     1  {d1_p vcn d1_c vss}
    XD2c          nfet_01v8_lvt     8     1     1  {d2_p vcn d2_c vss}

    XLoopInM0     pfet_01v8_lvt     8     8     1  {loopin_mid out_p vddi vddi}
    XLoopInC0     pfet_01v8_lvt     8     1     1  {out_p vcp loopin_mid vddi}
    XPkM0         pfet_01v8_lvt     9     8     1  {pk_mid out_p vddi vddi}
    XPkC0         pfet_01v8_lvt     9     1     1  {peak_a vcp pk_mid vddi}
    XPkM1         pfet_01v8_lvt     9     8     1  {pk_mid out_p vddi vddi}
    XPkC1         pfet_01v8_lvt     9     1     1  {peak_a vcp pk_mid vddi}
    XPkM2         pfet_01v8_lvt     9     8     1  {pk_mid out_p vddi vddi}
    XPkC2         pfet_01v8_lvt     9     1     1  {peak_a vcp pk_mid vddi}

    XRp_0         res_high_po       0.69  38.85 1  {peak_a rp_1}
    XRp_1         res_high_po       0.69  38.85 1  {rp_1 rp_2}
    XRp_2         res_high_po       0.69  38.85 1  {rp_2 rp_3}
    XRp_3         res_high_po       0.69  38.85 1  {rp_3 rp_4}
    XRp_4         res_high_po       0.69  38.85 1  {rp_4 rp_5}
    XRp_5         res_high_po       0.69  38.85 1  {rp_5 rp_6}
    XRp_6         res_high_po       0.69  38.85 1  {rp_6 rp_7}
    XRp_7         res_high_po       0.69  38.85 1  {rp_7 rp_8}
    XRp_8         res_high_po       0.69  38.85 1  {rp_8 rp_9}
    XRp_9         res_high_po       0.69  38.85 1  {rp_9 rp_10}
    XRp_10        res_high_po       0.69  38.85 1  {rp_10 rp_11}
    XRp_11        res_high_po       0.69  38.85 1  {rp_11 rp_12}
    XRp_12        res_high_po       0.69  38.85 1  {rp_12 rp_13}
    XRp_13        res_high_po       0.69  38.85 1  {rp_13 rp_14}
    XRp_14        res_high_po       0.69  38.85 1  {rp_14 rp_15}
    XRp_15        res_high_po       0.69  38.85 1  {rp_15 rp_16}
    XRp_16        res_high_po       0.69  38.85 1  {rp_16 rp_17}
    XRp_17        res_high_po       0.69  38.85 1  {rp_17 rp_18}
    XRp_18        res_high_po       0.69  38.85 1  {rp_18 rp_19}
    XRp_19        res_high_po       0.69  38.85 1  {rp_19 peak_b}
    XMp1          nfet_01v8         20    10    2  {peak_b peak_a vss vss}
    XMp2_0        nfet_01v8         20    10    2  {mp2_d peak_b vss vss}
    XMp2_1        nfet_01v8         20    10    2  {mp2_d peak_b vss vss}
    XMp2_2        nfet_01v8         20    10    2  {mp2_d peak_b vss vss}
    XMp2_3        nfet_01v8         20    10    2  {mp2_d peak_b vss vss}
    XMp2_4        nfet_01v8         20    10    2  {mp2_d peak_b vss vss}
    XMpC0         nfet_01v8         20    1     2  {mp2_d vcn ref_p vss}
    XVcn          nfet_01v8         1     20    1  {vcn vcn vcn_low vss}
    XVcnLow       nfet_01v8_lvt     4     4     1  {vcn_low vcn_low vss vss}

    XSuDn         nfet_01v8         32    4     4  {sense peak_b sense_mid vss}
    XSuDn2        nfet_01v8         32    4     4  {sense_mid peak_b vss vss}
    XSuPre        pfet_01v8         1     0.5   1  {sense en_a vddi vddi}
    XSuCap        cap_mim_m3_1      4     4     1  {vddi sense}
    XSuUp         pfet_01v8_lvt     1     16    1  {sense out_p vddi vddi}
    XSuHold       pfet_01v8_lvt     0.84  12    1  {hold_mid replica_p vddi vddi}
    XSuHoldEn     pfet_01v8         1     0.5   1  {sense start_n hold_mid vddi}
    XSuInvP       pfet_01v8         0.84  1     1  {start_n sense vddi vddi}
    XSuInvN       nfet_01v8         0.42  1     1  {start_n sense vss vss}
    XSuBufP       pfet_01v8         0.84  1     1  {start start_n vddi vddi}
    XSuBufN       nfet_01v8         0.42  1     1  {start start_n vss vss}
    XSuBias0      pfet_01v8         1     20    1  {subias_1 start_n vddi vddi}
    XSuBias1      pfet_01v8         1     20    1  {start_bias start_n subias_1 vddi}
    XSuMn         nfet_01v8         4     4     1  {start_bias start_bias vss vss}
    XSuMnOff      nfet_01v8         0.42  1     1  {start_bias start_n vss vss}
    XSuSk         nfet_01v8         4     4     1  {follow_p start_bias vss vss}
    XSuCas        nfet_01v8         4     4     1  {vcp start_bias vss vss}
    XSuRep        pfet_01v8_lvt     6.7   2     1  {replica_p replica_p vddi vddi}
    XSuFr         pfet_01v8_lvt     16    1     2  {follow_p follow_p replica_p vddi}
    XSuFrOff      pfet_01v8         0.42  1     1  {follow_p start vddi vddi}
    XSuFol_ref_p  pfet_01v8_lvt     6.4   1     1  {vss follow_p ref_p vddi}
    XSuFol_d1_p   pfet_01v8_lvt     1     1     1  {vss follow_p d1_p vddi}
    XSuFol_d2_p   pfet_01v8_lvt     1     1     1  {vss follow_p d2_p vddi}
    XSuFol_out_p  pfet_01v8_lvt     0.42  4     1  {vss follow_p out_p vddi}
    XSuPs         pfet_01v8_lvt     1     2     1  {replica_feed replica_p vddi vddi}
    XSuPsEn       pfet_01v8         1     0.5   1  {follow_n start_n replica_feed vddi}
    XSuNf         nfet_01v8         2     1     1  {follow_n follow_n replica_n vss}
    XSuNr         nfet_01v8         10    2     1  {replica_n replica_n vss vss}
    XSuNfOff      nfet_01v8         0.42  1     1  {follow_n start_n vss vss}
    XSuFol_peak_b nfet_01v8         1.4   1     1  {vddi follow_n peak_b vss}
    XSuFol_rb_bot nfet_01v8         1     1     1  {vddi follow_n rb_bot vss}
    XSuRest0      pfet_01v8         1     20    1  {surest_1 vss vddi vddi}
    XSuRest1      pfet_01v8         1     20    1  {surest_2 vss surest_1 vddi}
    XSuRest2      pfet_01v8         1     20    1  {surest_3 vss surest_2 vddi}
    XSuRest3      pfet_01v8         1     20    1  {surest_4 vss surest_3 vddi}
    XSuRest4      pfet_01v8         1     20    1  {surest_5 vss surest_4 vddi}
    XSuRest5      pfet_01v8         1     20    1  {rest_g vss surest_5 vddi}
    XSuRestD      nfet_01v8         8     2     1  {rest_g rest_g vss vss}
    XSuRestN      nfet_01v8         0.42  4     1  {idle rest_g vss vss}
    XSuRestP      pfet_01v8_lvt     2     10    1  {idle ref_p vddi vddi}
    XSuArm        pfet_01v8         1     0.5   1  {sense idle vddi vddi}
    XSuClrEn      pfet_01v8         1     0.5   1  {clr_top en_b vddi vddi}
    XSuClr0       pfet_01v8         1     20    1  {suclr_1 start_n clr_top vddi}
    XSuClr1       pfet_01v8         1     20    1  {suclr_2 start_n suclr_1 vddi}
    XSuClr2       pfet_01v8         1     20    1  {suclr_3 start_n suclr_2 vddi}
    XSuClr3       pfet_01v8         1     20    1  {suclr_4 start_n suclr_3 vddi}
    XSuClr4       pfet_01v8         1     20    1  {suclr_5 start_n suclr_4 vddi}
    XSuClr5       pfet_01v8         1     20    1  {suclr_6 start_n suclr_5 vddi}
    XSuClr6       pfet_01v8         1     20    1  {suclr_7 start_n suclr_6 vddi}
    XSuClr7       pfet_01v8         1     20    1  {suclr_8 start_n suclr_7 vddi}
    XSuClr8       pfet_01v8         1     20    1  {suclr_9 start_n suclr_8 vddi}
    XSuClr9       pfet_01v8         1     20    1  {suclr_10 start_n suclr_9 vddi}
    XSuClr10      pfet_01v8         1     20    1  {suclr_11 start_n suclr_10 vddi}
    XSuClr11      pfet_01v8         1     20    1  {rb_top start_n suclr_11 vddi}
    XSuEn         pfet_01v8         1     0.5   1  {lift_top en_b vddi vddi}
    XSuVcn        pfet_01v8         1     4     1  {vcn start_n lift_top vddi}

    XPd_rb_bot    nfet_01v8         0.42  1     1  {rb_bot en_b vss vss}
    XPd_tl_g1     nfet_01v8         0.42  1     1  {tl_g1 en_b vss vss}
    XPd_tl_g3     nfet_01v8         0.42  1     1  {tl_g3 en_b vss vss}
    XPd_tl_g5     nfet_01v8         0.42  1     1  {tl_g5 en_b vss vss}
    XPd_tl_n2     nfet_01v8         0.42  1     1  {tl_n2 en_b vss vss}
    XPd_tl_n4     nfet_01v8         0.42  1     1  {tl_n4 en_b vss vss}
    XPd_peak_a    nfet_01v8         0.42  1     1  {peak_a en_b vss vss}
    XPd_vcn       nfet_01v8         0.42  1     1  {vcn en_b vss vss}
    XPd_vcp       nfet_01v8         0.42  1     1  {vcp en_b vss vss}
    XPd_ref_p     pfet_01v8         0.42  1     1  {ref_p en_a vddi vddi}
    XPd_d1_p      pfet_01v8         0.42  1     1  {d1_p en_a vddi vddi}
    XPd_d2_p      pfet_01v8         0.42  1     1  {d2_p en_a vddi vddi}
    XPd_out_p     pfet_01v8         0.42  1     1  {out_p en_a vddi vddi}

    DumPair       nfet_01v8         1.6   4     1  {vss vss vss vss}
    DumTl         nfet_01v8_lvt     8     4     1  {vss vss vss vss}
    DumPeak       nfet_01v8         10    10    1  {vss vss vss vss}
    DumRef        pfet_01v8_lvt     10    10    1  {vddi vddi vddi vddi}
    DumMir        pfet_01v8_lvt     4     8     1  {vddi vddi vddi vddi}
    DumRes        res_high_po       0.69  38.85 1  {vss vss}
}

# Drawn as two fingers about a shared drain, which halves the junction of the drain net. The peaking output's
# drain junction leaks enough at 125 C to turn I_PTAT up, and XMp1 keeps the same shape as its mirror.
set two_fingers {XMp1 XMp2_0 XMp2_1 XMp2_2 XMp2_3 XMp2_4 XMpC0}

# Floor plan, bottom to top
# Matched rows are common-centroid. A Dum entry may repeat, every other name is placed once.
set rows {
    resistors {DumRes XRp_0 XRb_0 XRp_1 XRp_2 XRb_1 XRp_3 XRp_4 XRb_2 XRp_5 XRb_3 XRp_6 XRp_7 XRb_4 XRp_8 XRp_9
               XRb_5 XRb_6 XRb_7 XRp_10 XRp_11 XRb_8 XRp_12 XRp_13 XRb_9 XRp_14 XRb_10 XRp_15 XRp_16 XRb_11 XRp_17
               XRp_18 XRb_12 XRp_19 DumRes XCc2 XCc4}
    pair      {DumPair XD1Sub_0 XD2_0 XD1Sub_1 XD1_0 XD1_1 XD2_1 XD1_2 DumPair XD2_2 XD1_3 XD2_3 XD2_4 XD1Sub_2
               XD1_4 XD1Sub_3 DumPair}
    sinks     {XIbRefa XIbOsca XIbRefb XIbOscb XIbRefc XIbOscc XMba XMbb XVcpNa XMbc XVcpNb XMbd XMbe
               XIbOscd XIbRefd XIbOsce XIbRefe XIbOscf XIbReff}
    peaking   {DumPeak XMp2_0a XMp2_1a XMp2_2a XMp1a XMp2_3a XMp2_4a DumPeak}
    peaking2  {DumPeak XMp2_4b XMp2_3b XMp1b XMp2_2b XMp2_1b XMp2_0b DumPeak}
    loop      {DumTl XM1a XM2a XM3a XM4a XM5a XM6a XM6b XM5b XM4b XM3b XM2b XM1b DumTl
               XM2o XM4o XM6oa XM6ob XM6c XD1c XD2c XMpC0a XMpC0b XVcnLow XVcn}
    reference {DumRef XRefRbM0 XRefInM0 XOutM0 XOutM1 XRefTlM0 XOutM2 XVcnM0 XOutM3 XOutM4 XRefInM1 XRefRbM1 DumRef}
    refcasc   {XRefRbC0 XRefInC0 XOutC0 XOutC1 XRefTlC0 XOutC2 XVcnC0 XOutC3 XOutC4 XRefInC1 XRefRbC1 XVcp}
    mirrors   {DumMir XD2DifM0a XD1SumM0a XD2SumM0a XD1TlM0a XD2TlM0a XD1InM0a XD2InM0a XD2InM0b XD1InM0b XD2TlM0b
               XD1TlM0b XD2SumM0b XD1SumM0b XD2DifM0b DumMir}
    mircasc   {XD1InC0 XD1TlC0 XD1SumC0 XD2InC0 XD2TlC0 XD2SumC0 XD2DifC0 XLoopInC0 XPkC0 XPkC1 XPkC2
               XPkM0 XPkM1 XLoopInM0 XPkM2}
    startn    {XEnN XSuBufN XSuMnOff XSuNfOff XSuMn XSuSk XSuCas XSuNf XSuNr XSuFol_peak_b XSuFol_rb_bot XSuRestD XSuRestN}
    sense     {XSuCap XSuArm XSuPre XSuUp XSuHoldEn XSuInvP XSuInvN XSuDna XSuDnb XSuDnc XSuDnd XSuDn2a XSuDn2b XSuDn2c
               XSuDn2d}
    startp    {XPd_rb_bot XPd_tl_g1 XPd_tl_g3 XPd_tl_g5 XPd_tl_n2 XPd_tl_n4 XPd_peak_a XPd_vcn XPd_vcp XPd_ref_p
               XPd_d1_p XPd_d2_p XPd_out_p XEnP XHdr
               XSuBufP XSuFrOff XSuPsEn XSuClrEn XSuEn XSuRep XSuFra XSuFrb XSuFol_ref_p
               XSuFol_d1_p XSuFol_d2_p XSuFol_out_p XSuPs XSuVcn XSuHold XSuRestP}
    stack1    {XSuBias0 XSuBias1 XSuClr0 XSuClr1 XSuClr2 XSuClr3 XSuClr4}
    stack2    {XSuClr5 XSuClr6 XSuClr7 XSuClr8 XSuClr9 XSuClr10 XSuClr11}
    stack3    {XSuRest0 XSuRest1 XSuRest2 XSuRest3 XSuRest4 XSuRest5}
}

set ports {vdd vss en_a iptat ibias_ref ibias_osc}

# Grid
# Every row has a channel of metal3 tracks under it, one track a net. Device pins drop to their track on metal2
# (metal4 from a MIM), and nets that meet in more than one channel are joined by metal4 spines at the right.
set device_gap 1.4
set track_pitch 0.8
set track_width 0.34
set stub_width 0.2
set spine_pitch 0.8
set spine_width 0.4
set channel_margin 0.8
set mim_clearance 1.0

# Drawing helpers, in um
proc snap5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Metal1 pads run along the pin: vertical on source, drain and guard ring, horizontal on a gate contact.
proc via1 {x y along} {
    if {$along eq "x"} {centred metal1 $x $y 0.32 0.26} else {centred metal1 $x $y 0.26 0.32}
    centred metal2 $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred metal2 $x $y 0.28 0.37
    centred metal3 $x $y 0.33 0.33
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred metal3 $x $y 0.38 0.32
    centred metal4 $x $y 0.4 0.4
    centred via3 $x $y 0.32 0.32
}

# Kit cells
proc kit_cell {model width length fingers} {
    switch $model {
        res_high_po {
            set cell [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} [format %.2f $width]]
            return [list sky130::sky130_fd_pr__res_high_po_$cell l $length]
        }
        cap_mim_m3_1 {
            return [list sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $length]
        }
        default {
            return [list sky130::sky130_fd_pr__$model w [expr {$width / $fingers}] l $length nf $fingers viagl 100]
        }
    }
}

# Pins of a placed cell centred on x y: net, x, y, stub layer, and the way the stub leaves.
# The offsets are those of the kit's cells: diffusion contacts 0.145 um beyond the gate, the gate contact
# 0.275 um (nfet) or 0.32 um (pfet) beyond the diffusion, the guard ring 0.57 um beyond the contacts, the
# middle of a resistor head 1 um beyond half the length, and the MIM's plates as drawn by cap_mim_m3_1.
proc pins {model width length fingers nets x y flip} {
    switch $model {
        res_high_po {
            lassign $nets bottom top
            if {$flip} {lassign $nets top bottom}
            set head [expr {$length / 2.0 + 1.0}]
            return [list [list $bottom $x [expr {$y - $head}] m1 down] [list $top $x [expr {$y + $head}] m1 up]]
        }
        cap_mim_m3_1 {
            lassign $nets top bottom
            set plate_y [expr {$y - $length / 2.0 + 0.4}]
            return [list [list $top [expr {$x - 0.73}] $plate_y m4 down] \
                [list $bottom [expr {$x + $width / 2.0 + 0.67}] $plate_y m4 down]]
        }
        default {
            lassign $nets drain gate source body
            set gate_offset [expr {[string match p* $model] ? 0.32 : 0.275}]
            if {$fingers == 2} {
                # source, gate, drain, gate, source, with the drain contact in the middle
                set contact [expr {$length + 0.29}]
                set finger [expr {$length / 2.0 + 0.145}]
                set gate_y [expr {$y - $width / 4.0 - $gate_offset}]
                return [list [list $source [expr {$x - $contact}] $y m1 down] \
                    [list $source [expr {$x + $contact}] $y m1 down] \
                    [list $drain $x $y m1 down] \
                    [list $gate [expr {$x - $finger}] $gate_y m1g down] \
                    [list $gate [expr {$x + $finger}] $gate_y m1g down] \
                    [list $body [expr {$x - $contact - 0.57}] $y m1 down]]
            }
            set contact [expr {$length / 2.0 + 0.145}]
            return [list [list $source [expr {$x - $contact}] $y m1 down] \
                [list $drain [expr {$x + $contact}] $y m1 down] \
                [list $gate $x [expr {$y - $width / 2.0 - $gate_offset}] m1g down] \
                [list $body [expr {$x - $contact - 0.57}] $y m1 down]]
        }
    }
}

# Odd segments of a resistor chain are drawn upside down, so both ends of an inner node share a channel.
proc flipped {instance model} {
    return [expr {$model eq "res_high_po" && [regexp {_(\d+)$} $instance -> index] && $index % 2 == 1}]
}

# Table lookup, with pieces
set table [dict create]
foreach {name model width length pieces nets} $devices {
    set fingers [expr {$name in $two_fingers ? 2 : 1}]
    if {$pieces == 1} {
        dict set table $name [list $model $width $length $fingers $nets]
    } else {
        for {set piece 0} {$piece < $pieces} {incr piece} {
            set letter [string index abcdefghijklmnop $piece]
            dict set table $name$letter [list $model [expr {double($width) / $pieces}] $length $fingers $nets]
        }
    }
}

load thermo_core -force
units microns
snap internal
drc off

# Place rows and collect pins
set placed [dict create]
set tracks [dict create]
set channels {}
set row_y 0.0
set right_edge 0.0
foreach {row names} $rows {
    set row_pins {}
    set x 0.0
    set row_height 0.0
    set cells {}
    set dummy_count 0
    foreach name $names {
        if {![dict exists $table $name]} {error "$name of row $row is not in the device table"}
        if {[string match Dum* $name]} {
            set instance ${name}_[incr dummy_count]
        } else {
            if {[dict exists $placed $name]} {error "$name is placed twice"}
            set instance $name
        }
        dict set placed $instance 1
        lassign [dict get $table $name] model width length fingers nets
        # a copy made on top of an equal cell is refused, so every cell starts at its own spot below the layout
        box [expr {-20 * [dict size $placed]}]um -2000um [expr {-20 * [dict size $placed]}]um -2000um
        set generator [kit_cell $model $width $length $fingers]
        magic::gencell [lindex $generator 0] $instance {*}[lrange $generator 1 end]
        select cell $instance
        lassign [box values] llx lly urx ury
        lappend cells [list $instance $model $width $length $fingers $nets [expr {$urx - $llx}] [expr {$ury - $lly}]]
        set row_height [expr {max($row_height, $ury - $lly)}]
        select clear
    }

    # nets of the channels under and over the row
    set below {}
    set above {}
    foreach cell $cells {
        lassign $cell instance model width length fingers nets cell_width cell_height
        foreach pin [pins $model $width $length $fingers $nets 0 0 [flipped $instance $model]] {
            if {[lindex $pin 4] eq "down"} {lappend below [lindex $pin 0]} else {lappend above [lindex $pin 0]}
        }
    }
    set below [lsort -unique $below]
    set above [lsort -unique $above]

    # a MIM's bottom plate keeps 1.34 um from other metal3 (capm.11)
    set clearance 0.0
    foreach cell $cells {
        if {[lindex $cell 1] eq "cap_mim_m3_1"} {set clearance $mim_clearance}
    }
    set base [expr {$row_y + 2 * $channel_margin + [llength $below] * $track_pitch + $clearance}]
    dict set tracks $row down {}
    set track_y [expr {$row_y + $channel_margin + $track_pitch / 2.0}]
    foreach net $below {
        dict set tracks $row down $net $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }

    foreach cell $cells {
        lassign $cell instance model width length fingers nets cell_width cell_height
        set cx [expr {$x + $cell_width / 2.0}]
        set cy [expr {$base + $cell_height / 2.0}]
        select cell $instance
        move to [snap5 $x]um [snap5 $base]um
        select clear
        foreach pin [pins $model $width $length $fingers $nets $cx $cy [flipped $instance $model]] {
            lappend row_pins [list $row {*}$pin]
        }
        set x [expr {$x + $cell_width + $device_gap}]
    }
    set right_edge [expr {max($right_edge, $x)}]
    set top [expr {$base + $row_height + $clearance}]

    dict set tracks $row up {}
    set track_y [expr {$top + $channel_margin + $track_pitch / 2.0}]
    foreach net $above {
        dict set tracks $row up $net $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }
    if {[llength $above] > 0} {
        set row_y [expr {$top + 2 * $channel_margin + [llength $above] * $track_pitch}]
    } else {
        set row_y $top
    }
    lappend channels {*}$row_pins
}

foreach name [dict keys $table] {
    if {![string match Dum* $name] && ![dict exists $placed $name]} {error "$name is in no row"}
}

# Stubs from pins to tracks
set track_ends [dict create]
foreach pin $channels {
    lassign $pin row net x y layer way
    set track_y [dict get $tracks $row $way $net]
    set half [expr {$::stub_width / 2.0}]
    switch $layer {
        m1 {via1 $x $y y}
        m1g {via1 $x $y x}
    }
    if {$layer eq "m4"} {
        rect metal4 [expr {$x - 0.2}] [expr {min($y, $track_y)}] [expr {$x + 0.2}] [expr {max($y, $track_y)}]
        via3 $x $track_y
    } else {
        rect metal2 [expr {$x - $half}] [expr {min($y, $track_y)}] [expr {$x + $half}] [expr {max($y, $track_y)}]
        via2 $x $track_y
    }
    dict lappend track_ends [list $row $way $net] $x
}

# Spines for nets in more than one channel, and for ports
set channel_count [dict create]
dict for {key xs} $track_ends {
    dict incr channel_count [lindex $key 2]
}
set spine_x [dict create]
set spine_next [expr {$right_edge + 2.0}]
foreach net [lsort [dict keys $channel_count]] {
    if {[dict get $channel_count $net] > 1 || $net in $ports} {
        dict set spine_x $net $spine_next
        set spine_next [expr {$spine_next + $spine_pitch}]
    }
}

# Tracks
set spine_span [dict create]
dict for {key xs} $track_ends {
    lassign $key row way net
    set track_y [dict get $tracks $row $way $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set right [expr {$sx + 0.25}]
        via3 $sx $track_y
        dict lappend spine_span $net $track_y
    }
    centred metal3 [expr {($left + $right) / 2.0}] $track_y [expr {$right - $left}] $::track_width
}

dict for {net ys} $spine_span {
    set sx [dict get $spine_x $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$net in $ports} {set high [expr {$row_y + 1.0}]}
    rect metal4 [expr {$sx - $spine_width / 2.0}] $low [expr {$sx + $spine_width / 2.0}] $high
}

# Net names: ports at the top of their spine, every other net on its first track
set port_index 0
foreach net $ports {
    set sx [dict get $spine_x $net]
    box [snap5 [expr {$sx - 0.2}]]um [snap5 [expr {$row_y + 0.6}]]um [snap5 [expr {$sx + 0.2}]]um [snap5 [expr {$row_y + 1.0}]]um
    label $net c metal4
    port make [incr port_index]
}
set labelled $ports
dict for {key xs} $track_ends {
    lassign $key row way net
    if {$net in $labelled} continue
    lappend labelled $net
    set track_y [dict get $tracks $row $way $net]
    set lx [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
    box [snap5 [expr {$lx - 0.05}]]um [snap5 [expr {$track_y - 0.1}]]um [snap5 [expr {$lx + 0.05}]]um [snap5 [expr {$track_y + 0.1}]]um
    label $net c metal3
}

select top cell
lassign [box values] llx lly urx ury
puts [format "thermo_core: %d cells, %.1f x %.1f um" [dict size $placed] [expr {$urx - $llx}] [expr {$ury - $lly}]]

file mkdir build/layout
gds write build/layout/thermo_core.gds
quit -noprompt
