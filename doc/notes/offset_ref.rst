Sizing of offset_ref
====================

I_OFF = V_TH / R_off, with R_off two res_high_po segments of w = 0.35 and l = 880 um. The kit's sheet
resistance gives about 1.76 MOhm, so about 285 nA at 27 C. R_off is the body of R_b, so the subtracted current's zero T0 depends on process only
through η. One millivolt of OTA offset moves T0 by about 0.3 C, so the input pair is long (L = 8) and its
offset change from 1.6 to 1.95 V must stay under 1 mV, which the supply bench prints at every corner.

The OTA runs from ibias, a copy of I_REF of about 0.25 uA, into a pfet_01v8_lvt pair with its well on the
source, because a standard pfet at ss and -40 C needs V_SG near 1.0 V and leaves the tail no headroom at
1.6 V. The dominant pole is the 7 um by 7 um MIM capacitor (about 0.1 pF) on the OTA output, against the
follower's gate. The follower is a wide nfet_01v8_lvt (W = 200, 20 fingers) so that its gate stays inside the
OTA's output range at 125 C. The stability bench opens the loop at the follower's feedback gate, biased
from the core, and gives 75.5, 73.7 and 79.7 degrees of phase margin at tt, ss_cold and ff_hot
(``signoff sim`` on the schematic).
