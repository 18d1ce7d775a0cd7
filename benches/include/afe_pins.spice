* bench pins: trim words at mid codes (gain 64, offset 32) and vth, each behind its source impedance
Vtrim_hi trim_hi 0 {vdd}
Rtg6 trim_hi tg6 1k
Rto5 trim_hi to5 1k
Rtg0 tg0 0 1k
Rtg1 tg1 0 1k
Rtg2 tg2 0 1k
Rtg3 tg3 0 1k
Rtg4 tg4 0 1k
Rtg5 tg5 0 1k
Rto0 to0 0 1k
Rto1 to1 0 1k
Rto2 to2 0 1k
Rto3 to3 0 1k
Rto4 to4 0 1k
Vth vth_src 0 0.5
Rth vth_src vth 10k
