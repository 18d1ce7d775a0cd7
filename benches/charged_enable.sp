* relax_osc enabled with its ramp capacitor at vdd and vth settling after en_a
* A leaky capacitor can be charged when en_a rises, and vth can come up late, so the comparator is high
* from the first instant. The oscillator must still reset the capacitor and run.
.option klu trtol=1
.ic v(iosc)={vdd}
Vdd vdd 0 {vdd}
Ren vdd en_a 1k
Vth vth_src 0 pwl(0 0 2u 0 4u 0.5)
Rth vth_src vth 10k
Iosc vdd iosc 0.25u
Ibias ibias 0 0.25u
xosc vdd 0 en_a vth iosc ibias osc relax_osc
xload osc 0 0 vdd vdd osc_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(osc) v(iosc)
tran 10n 25u
let half = @Vdd[dc] / 2
let edges_v = v(osc) gt half
let n = length(edges_v)
let rising = edges_v[1,n-1] - edges_v[0,n-2]
let edges = 0
let k = 0
let t = time
while k < n - 1
  if rising[k] gt 0.5
    if t[k] gt 5e-6
      let edges = edges + 1
    end
  end
  let k = k + 1
end
echo "edges = $&edges"
.endc
.end
