Design failures of relax_osc
============================

Each was met in block runs of the oscillator on an ideal charge current, at the corner named.

Slow comparator
   The first cut had t_d of 26 ns, because each comparator stage had a gain of about 13 on a 1 uA tail. The
   tail is now 3.75 uA with smaller loads, and the second stage is sized to trip a few millivolts early so that
   it cancels part of its own delay.

Input pair in triode at ff_hot
   The lvt input pair (V_SG of 0.05 to 0.2 V there) went into triode against a 0.47 V NMOS mirror, and the
   oscillator misfired. The mirror loads are now nfet_01v8_lvt and the pair has L = 0.5 um.

Drooping gated rail
   A W = 4, L = 1 header let the kit cells' rail droop by 170 mV. The header is now W = 20, L = 0.5 with a
   14 × 14 um MIM decoupling capacitor, and the droop is 30 to 40 mV.

Charge injection of the reset switch
   Without a dummy, the switch left the ramp 1.5 to 2 mV below 0 V and added 4 to 8 ns to t_d. A half-size
   dummy driven one inverter later cancels it. A slower turn-off and a quarter-size dummy did not.

Power-down leakage of the pulse-set device
   The power-down current was 212 nA at ff_hot, because the pulse-set PMOS (L = 0.15) leaks 0.2 uA at
   V_GS = 0. It now has L = 0.25 and its source on the gated rail.

Pulse node without regeneration
   At ff_hot the set and keeper currents of the pulse node balanced, and the node sat at mid level with
   pulses from 0.06 to 2.8 ns. The keeper now switches on through pulse_n, so the node latches.

ibias pin too low at ss_cold
   A pfet_01v8 bias diode needs 1.13 V of V_SG there, which put the ibias pin at 0.47 V, below what the core's
   output leg needs. The diode and its mirror legs are now pfet_01v8_lvt, on their own rail behind a
   pfet_01v8_hvt switch, because the lvt legs leaked 73 nA in power-down on the main rail.

Supply shift of the dead time at ff_hot
   The second-stage device's drain followed vdd, and t_d moved by 2 to 4 ns from 1.6 to 1.95 V at low
   currents. A cascode on a fixed bias brought the shift to 0.07 to 0.58 ns.

Extra pulses after enable
   The comparator output floated low in power-down, which gave a burst of 2 to 4 extra pulses at enable. It is
   now held high, with a switch in its load that opens in power-down. One extra pulse remains at ff_hot when the
   capacitor starts charged.

Timer current gated between pulses
   Gating the timer current off between pulses was tried to save 0.5 uA. It gave pulses of 6 to 30 ns, or
   0.6 ns longer ones, so the timer runs continuously.

Early trip at ff and 125 C
   The second stage ran at a quarter of the first-stage load's current density, so it tripped before the
   input pair balanced. At ff and 125 C the first stage's gain falls to about 5, and the trip moved 11 mV below
   vth. The effective ramp swing (ramp slope times period) was 0.4999 V at -40 and 27 C but 0.4892 V at 125 C,
   on an ideal charge current, which is about 2.3 C of the 4.98 C that the trim bench read high at 125 C at
   ff_hot. The second-stage device is now W = 0.55 um, at the load's density, so the stage trips at balance
   whatever the first stage's gain.

Ramp not emptied at 125 C
   The reset pulse shortens to about 2.4 ns at ff and 125 C, and the W = 2 um switch left the ramp 0.5 to
   1.1 mV above 0 V there against 1.4 to 1.8 mV below it in the cold. The switch is now W = 4 um with a
   W = 2 um dummy, and the ramp starts 3.0 to 3.5 mV below 0 V at every temperature at ff_hot.

   With both changes the swing on an ideal current stays within 0.5014 to 0.5036 V at ff_hot, 0.5043 to
   0.5071 V at tt and 0.5056 to 0.5101 V at ss_cold over -40 to 125 C. The price is a longer dead time, about
   13 ns more at ff_hot and 27 C.

Open items
   At ss_cold and 0.75 uA t_d is 11.7 ns, over the 10 ns budget, and the early trip no longer offsets any of
   it. The swing at ff_hot still falls by about 1 mV from 100 to 125 C in the front end, which is 0.5 C at
   125 C after trim.

   The ramp node itself leaks little. In a running front end at ff_hot and mid codes, averaged over the ramp
   between resets, the reset switch takes 0.07 nA at 100 C and 0.19 nA at 125 C, the dummy's junctions 0.01 and
   0.05 nA and the power-down hold 0.01 and 0.03 nA, against an I_OSC of 800 and 895 nA. That is 0.03 % at
   125 C, so the ramp node does not cause the hot-end upturn of I_OSC (``doc/notes/curvature.rst``).

Sizing
   The ramp is a cap_mim_m3_1 of 22.2 um by 22.2 um, 1 pF with the model's 0.15 um edge bias, so
   f = 1 / (C · V_TH / I_OSC + t_d) runs near 0.5 MHz at 0.25 uA and 1.5 MHz at 0.75 uA. The comparator's
   tail is 15 units (W = 0.5, L = 2) of the bias diode, about 3.75 uA, into an lvt input pair (W = 2, L = 0.5)
   with its well on the tail, and its second stage runs at the first stage's load current density. The
   one-shot's timer and keeper are units of the same bias, so the dead time follows the core's current and
   not the supply, and it must stay under 10 ns with under 1 ns of change from 1.6 to 1.95 V at ff_hot.
